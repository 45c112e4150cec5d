# ============================================================================
# test_train.py  training harness helpers and logic bench checks
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import harness  # noqa: E402
import logic  # noqa: E402
import train  # noqa: E402


def linear_params():
    band = np.arange(16)[:, None]
    fine = np.arange(1024)[None, :]
    table = 4e9 * (1 + 0.04 * (band - 8)) * (1 + 0.0002 * (fine - 256))
    return {"ring": {"frequency_hz": table.tolist(), "tau_s": 2e-9, "dac_step_pct": 0.021}}


# ----------------------------------------------------------------------------
# Ring table shaping
# ----------------------------------------------------------------------------

def test_local_step_of_linear_table():
    table = harness.ring_table(linear_params())
    assert harness.local_step_pct(table) == pytest.approx(0.02, rel=1e-6)


@pytest.mark.parametrize("step", [0.015, 0.025])
def test_fine_step_scaled_about_search_code(step):
    params = linear_params()
    scaled = harness.ring_table(harness.scale_fine_step(params, step))
    original = harness.ring_table(params)
    assert harness.local_step_pct(scaled) == pytest.approx(step, rel=1e-3)
    assert np.allclose(scaled[:, 256], original[:, 256])
    assert np.all(np.diff(scaled, axis=1) > 0)
    span = scaled[8, 1023] / scaled[8, 0]
    assert (span > original[8, 1023] / original[8, 0]) == (step > 0.02)
    assert params["ring"]["frequency_hz"][8][0] == original[8, 0]


def test_band_gap_raises_upper_bands_only():
    params = linear_params()
    table = harness.ring_table(params)
    scale = 4e9 / table[8, 1015]
    opened = harness.ring_table(harness.open_band_gap(params, scale, {"band": 9, "ratio": 1.002}))
    assert np.array_equal(opened[:9], table[:9])
    assert scale * opened[9, 256] == pytest.approx(1.002 * 4e9)
    assert opened[15, 0] / opened[9, 0] == pytest.approx(table[15, 0] / table[9, 0])
    with pytest.raises(harness.HarnessError):
        harness.open_band_gap(params, scale, {"band": 9, "ratio": 0.5})


def test_ring_scale_anchors():
    table = harness.ring_table(linear_params())
    above = harness.ring_scale_for(table, harness.START_ANCHOR["above"])
    below = harness.ring_scale_for(table, harness.START_ANCHOR["below"])
    assert above * table[8, 256] == pytest.approx(4.4e9)
    assert below * table[8, 256] == pytest.approx(3.6e9)
    top = harness.ring_scale_for(table, {"band": None, "fine": None, "ratio": 0.7})
    assert top * table.max() == pytest.approx(2.8e9)
    assert top * table[15, 1023] == pytest.approx(2.8e9)


def test_garbled_ring_table_fails():
    params = linear_params()
    params["ring"]["frequency_hz"] = params["ring"]["frequency_hz"][:15]
    with pytest.raises(harness.HarnessError):
        harness.ring_table(params)
    params = linear_params()
    params["ring"]["frequency_hz"][3][7] = -1.0
    with pytest.raises(harness.HarnessError):
        harness.ring_table(params)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.load_params(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"ring\": ")
    with pytest.raises(ValueError):
        harness.load_params(garbled)


# ----------------------------------------------------------------------------
# Words and logic values
# ----------------------------------------------------------------------------

def test_word_bit_order():
    bits = np.zeros(16, dtype=np.int8)
    bits[0] = 1
    bits[3] = 1
    assert harness.word_int(bits) == 0b1001
    assert harness.word_int(0x1_8001) == 0x8001


def test_unknown_bits_counted():
    assert harness.unknown_bits("01XZ0x1z") == 4
    assert harness.as_int("1010") == 10
    assert harness.as_int("10X0") is None


# ----------------------------------------------------------------------------
# Window figures
# ----------------------------------------------------------------------------

def cycles(ring_hz, count, phase):
    period = 4 / ring_hz
    times = (np.arange(count) * period * 1e12).astype(np.int64)
    return times, np.full(count, period), phase, np.full(count, 300)


def test_frequency_error_sign_and_size():
    tx = 16e9 * (1 + 300e-6)
    times, periods, _, fines = cycles(tx / 4 * 1.001, 4000, None)
    figures = harness.window_figures(times, periods, np.zeros(4000), fines, tx, int(times[-1]))
    assert figures["freq_offset_pct"] == pytest.approx(0.1, rel=1e-6)
    assert figures["freq_error_pct"] == pytest.approx(0.1, rel=1e-6)
    times, periods, _, fines = cycles(tx / 4 / 1.002, 4000, None)
    figures = harness.window_figures(times, periods, np.zeros(4000), fines, tx, int(times[-1]))
    assert figures["freq_offset_pct"] == pytest.approx(-0.2 / 1.002, rel=1e-4)
    assert figures["freq_error_pct"] > 0


def test_window_keeps_last_two_microseconds():
    tx = 16e9
    times, periods, _, fines = cycles(4e9, 6000, None)
    periods = periods.copy()
    periods[:3000] *= 1.01                    # early cycles off frequency
    figures = harness.window_figures(times, periods, np.zeros(6000), fines, tx, int(times[-1]))
    assert figures["window_cycles"] == pytest.approx(2000, abs=2)
    assert figures["freq_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dither_unwraps_phase():
    count = 3000
    phase = 0.49 + 0.016 * np.sin(np.arange(count) / 5.0)
    phase = (phase + 0.5) % 1.0 - 0.5         # wraps at +-0.5 UI
    times, periods, _, fines = cycles(4e9, count, None)
    figures = harness.window_figures(times, periods, phase, fines, 16e9, int(times[-1]))
    assert figures["dither_uipp"] == pytest.approx(0.032, abs=1e-3)


def test_empty_window_is_not_a_number():
    figures = harness.window_figures([], [], [], [], 16e9, 10_000_000)
    assert math.isnan(figures["freq_error_pct"]) and math.isnan(figures["dither_uipp"])


# ----------------------------------------------------------------------------
# Training summary
# ----------------------------------------------------------------------------

def test_summary_marks_missing_lock_as_inf():
    result = {"lock_us": None, "freq_error_pct": float("nan"), "band": 7}
    figures = train.summary(result)
    assert figures["lock_us"] == math.inf and figures["freq_error_pct"] == math.inf
    assert max(figures["lock_us"], 12.0) == math.inf
    assert max(12.0, figures["lock_us"]) == math.inf


def test_train_rejects_unknown_start(tmp_path):
    with pytest.raises(ValueError):
        train.train(None, tmp_path, start="sideways")


def test_case_sj_reaches_the_model():
    model, _ = harness.make_model({"model": {"sj_uipp": 0.4, "sj_hz": 4e6}})
    assert model.sj == pytest.approx(0.2 * model.unit)
    assert model.sj_hz == 4e6
    model, _ = harness.make_model({"model": {}})
    assert model.sj == 0.0


@pytest.mark.parametrize("sj", [{"sj_uipp": -0.1}, {"sj_uipp": math.nan}, {"sj_uipp": 0.2, "sj_hz": 0.0}])
def test_train_rejects_a_bad_sj(tmp_path, sj):
    with pytest.raises(ValueError):
        train.train(None, tmp_path, **sj)


def test_params_dict_written_for_the_case(tmp_path):
    path = train.params_file({"ring": {}}, tmp_path)
    assert json.loads(Path(path).read_text()) == {"ring": {}}
    assert train.params_file(None, tmp_path) is None


# ----------------------------------------------------------------------------
# Logic bench checks
# ----------------------------------------------------------------------------

def locked_result(lock_us, freq=0.001, locked=1, fail=0, phase=-0.05):
    return {"releases_us": [0.1], "resets_us": [0.0], "lock_rises_us": [0.1 + lock_us],
            "lock_falls_us": [], "fail_rises_us": [], "data_starts_us": [],
            "locked": locked, "train_fail": fail, "freq_error_pct": freq,
            "unknown_code_cycles": 0, "dither_uipp": 0.02, "phase_ui": phase}


def test_lock_case_budget_and_row():
    assert not logic.judge("lock_above", locked_result(25.0)).failed
    assert logic.judge("lock_above", locked_result(33.0)).failed == ["lock_budget"]
    assert "lock_time" in logic.judge("lock_below", locked_result(41.0)).failed
    assert logic.judge("lock_above", locked_result(25.0, freq=0.06)).failed == ["frequency"]
    assert "locked_at_end" in logic.judge("ppm_minus", locked_result(20.0, locked=0)).failed


@pytest.mark.parametrize("phase", [0.3, -0.3, float("nan")])
def test_lock_case_data_instants_off_the_eye_fail(phase):
    assert logic.judge("lock_above", locked_result(20.0, phase=phase)).failed == ["phase_in_eye"]


def test_dither_limit():
    result = locked_result(20.0)
    result["dither_uipp"] = 0.031
    assert not logic.judge("dither", result).failed
    result["dither_uipp"] = 0.033
    assert logic.judge("dither", result).failed == ["dither"]
    result["dither_uipp"] = float("nan")
    assert logic.judge("dither", result).failed == ["dither"]


def test_idle_case_rejects_lock_before_data():
    result = locked_result(12.0)
    result["data_starts_us"] = [20.1]
    assert "no_lock_while_idle" in logic.judge("idle_then_data", result).failed
    result = locked_result(30.0)
    result["data_starts_us"] = [20.1]
    checks = logic.judge("idle_then_data", result)
    assert not checks.failed
    assert checks.figures["lock_us"] == pytest.approx(10.0)


def test_unreachable_needs_failure_code():
    result = locked_result(0.0)
    result.update(lock_rises_us=[], locked=0, train_fail=1, fail_code=3, train_fail_us=14.0,
                  rtl_parameters={"BIAS_CYCLES": 500, "FREQ_TIMEOUT": 7000})
    checks = logic.judge("unreachable", result)
    assert not checks.failed
    assert checks.figures["train_fail_limit_us"] == pytest.approx(15.1)
    result["train_fail_us"] = 15.5
    assert logic.judge("unreachable", result).failed == ["fail_time"]
    result.update(train_fail_us=14.0, rtl_parameters={})
    assert logic.judge("unreachable", result).failed == ["fail_time"]
    result["rtl_parameters"] = {"BIAS_CYCLES": 500, "FREQ_TIMEOUT": 7000}
    result["fail_code"] = 0
    assert logic.judge("unreachable", result).failed == ["fail_code"]
    result.update(fail_code=2, lock_rises_us=[5.0])
    assert logic.judge("unreachable", result).failed == ["never_locked"]


def test_lock_loss_fails_a_lock_case():
    result = locked_result(20.0)
    result["lock_falls_us"] = [21.5]
    checks = logic.judge("lock_above", result)
    assert checks.failed == ["no_lock_loss"]
    assert checks.figures["first_loss_us"] == pytest.approx(21.4)


def test_reset_in_run_counts_the_second_lock():
    result = locked_result(14.0)
    result.update(resets_us=[0.0, 19.1], releases_us=[0.1, 19.2], ring_starts=2,
                  lock_rises_us=[14.1, 33.2], lock_falls_us=[19.1])
    checks = logic.judge("reset_in_run", result)
    assert not checks.failed
    assert checks.figures["lock_us"] == pytest.approx(14.0)
    result["lock_falls_us"] = [16.0, 19.1]
    assert logic.judge("reset_in_run", result).failed == ["no_lock_loss_before_reset"]
    result.update(lock_falls_us=[19.1], lock_rises_us=[14.1])
    assert "lock_time" in logic.judge("reset_in_run", result).failed


def test_channel_end_code():
    result = locked_result(20.0)
    result.update(peak=15, flag_end=1, flag_timeout=0)
    assert not logic.judge("channel_long", result).failed
    assert "end_code" in logic.judge("channel_short", result).failed
    result.update(peak=0, flag_timeout=1)
    assert logic.judge("channel_short", result).failed == ["flag_timeout_clear"]


def test_reset_unknown_counts_both_clock_cases():
    clean = {"unknown_after_release": 0, "unknown_during_reset": 0}
    dirty = {"unknown_after_release": 3, "unknown_during_reset": 0}
    assert not logic.judge("reset_unknown", {"held": clean, "running": clean}).failed
    assert logic.judge("reset_unknown", {"held": clean, "running": dirty}).failed
    assert logic.judge("reset_unknown", {"held": dirty, "running": clean}).failed


def test_unknown_case_is_an_error():
    with pytest.raises(harness.HarnessError):
        logic.judge("sideways", locked_result(10.0))


def test_figure_text():
    assert harness.figure_text(None) == "nan"
    assert harness.figure_text(True) == "1"
    assert harness.figure_text(np.int64(15)) == "15"
    assert harness.figure_text(math.inf) == "inf"
    assert harness.figure_text(0.0123456789) == "0.0123457"
