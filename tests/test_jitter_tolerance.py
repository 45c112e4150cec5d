# ============================================================================
# test_jitter_tolerance.py  SJ amplitude search and its tracking runs
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_runs  # noqa: E402
import tracking  # noqa: E402
import jitter_tolerance as jtol  # noqa: E402
import train  # noqa: E402
from model import eye, params  # noqa: E402


def rising(amplitude, crossing_uipp):
    """log10 BER rising 60 decades a UIpp, -12 at crossing_uipp, within -40 and 0."""
    return min(max(-12.0 + 60.0 * (amplitude - crossing_uipp), -40.0), 0.0)


def linear(crossing_uipp):
    calls = []

    def evaluate(amplitude):
        calls.append(amplitude)
        return rising(amplitude, crossing_uipp)

    return evaluate, calls


# ----------------------------------------------------------------------------
# Search on typed-in BER curves
# ----------------------------------------------------------------------------

def test_bracket_then_bisection_of_a_known_crossing():
    # 0.1, 0.4, 1.6; then 3 between 0.1 and 0.4; then 2 between 0.4^(3/4) / 10^(1/4) and 0.4
    evaluate, calls = linear(0.3)
    found = jtol.search(evaluate)
    assert found["tolerance_uipp"] == pytest.approx(0.1 * 4 ** 0.75)
    assert found["missed_uipp"] == pytest.approx(0.1 * 4 ** (0.75 + 0.25 / 3))
    assert found["runs"] == len(calls) == 8
    assert not found["beyond_bracket"]


@pytest.mark.parametrize("crossing", [0.15, 0.3, 0.6, 1.2])
def test_tolerance_lies_within_one_step_below_the_crossing(crossing):
    found = jtol.search(linear(crossing)[0])
    assert found["tolerance_uipp"] <= crossing < found["missed_uipp"]
    assert found["missed_uipp"] / found["tolerance_uipp"] < 1.15


@pytest.mark.parametrize("bracket", [(0.1, 0.4, 1.6), (1.6, 0.4, 0.1)])
def test_a_pass_above_a_miss_is_not_taken(bracket):
    ber = {0.1: -20.0, 0.4: -5.0, 1.6: -13.0}

    def evaluate(amplitude):
        return ber.get(round(amplitude, 6), -20.0 if amplitude < 0.4 else -5.0)

    found = jtol.search(evaluate, bracket=bracket, refine=())
    assert found["tolerance_uipp"] == pytest.approx(0.1)
    assert found["missed_uipp"] == pytest.approx(0.4)


def test_crossing_in_both_orders():
    points = {0.4: -13.0, 0.1: -20.0, 0.8: -11.0, 1.6: -12.5}
    assert jtol.crossing(points) == (0.4, 0.8)
    assert jtol.crossing(dict(reversed(list(points.items())))) == (0.4, 0.8)
    assert jtol.crossing({0.1: -11.0, 0.4: -13.0}) == (None, 0.1)
    assert jtol.crossing({0.1: -13.0, 0.4: -12.0}) == (0.4, None)


def test_no_amplitude_met_bounds_the_tolerance():
    calls = []

    def evaluate(amplitude):
        calls.append(amplitude)
        return -3.0

    with pytest.raises(jtol.NoAmplitudeMet) as raised:
        jtol.search(evaluate)
    assert raised.value.upper_bound_uipp == pytest.approx(0.1)
    assert len(calls) == 3


def test_a_miss_without_sj_ends_the_search_before_any_run():
    evaluate, calls = linear(0.3)
    with pytest.raises(jtol.NoAmplitudeMet) as raised:
        jtol.search(evaluate, known={0.0: -1.4})
    assert raised.value.upper_bound_uipp == 0.0
    assert calls == []


def test_every_amplitude_met_is_flagged():
    found = jtol.search(linear(5.0)[0])
    assert found["tolerance_uipp"] == pytest.approx(1.6)
    assert found["beyond_bracket"] and found["missed_uipp"] is None and found["runs"] == 3


def test_crossing_below_the_bracket_steps_down_from_it():
    evaluate, calls = linear(0.05)
    found = jtol.search(evaluate, known={0.0: -40.0})
    assert calls[3:6] == pytest.approx([0.1 / 64, 0.1 / 16, 0.1 / 4])
    assert found["tolerance_uipp"] <= 0.05 < found["missed_uipp"]
    assert found["tolerance_uipp"] > 0.035


def test_known_points_below_the_bracket_replace_it():
    evaluate, calls = linear(0.03)
    found = jtol.search(evaluate, known={0.0: -40.0, 0.05: -5.0})
    assert calls[:3] == pytest.approx([0.05 / 64, 0.05 / 16, 0.05 / 4])
    assert len(calls) == 5
    assert found["tolerance_uipp"] <= 0.03 < found["missed_uipp"]


@pytest.mark.parametrize("bad", [float("nan"), None, 0.5, "low", True])
def test_garbled_estimate_fails(bad):
    with pytest.raises(jtol.JitterToleranceError):
        jtol.search(lambda amplitude: bad)


def test_bracket_must_be_positive():
    with pytest.raises(ValueError):
        jtol.search(linear(0.3)[0], bracket=(0.0, 0.4))


# ----------------------------------------------------------------------------
# Tracking run figures
# ----------------------------------------------------------------------------

CYCLES = 4000


def write_run(folder, amplitude_uipp, clock_ui=0.0, measure_from="lock", keys=None):
    """A run whose clock is clock_ui (a value or one per cycle), SJ of amplitude_uipp at 20 MHz."""
    folder.mkdir(parents=True, exist_ok=True)
    time_ps = 1000 * np.arange(CYCLES + 100)
    sj = amplitude_uipp / 2 * np.sin(2 * np.pi * 20e6 * 1e-12 * time_ps)
    arrays = {"time_ps": time_ps, "period_s": np.full(time_ps.size, 1e-9),
              "phase_ui": clock_ui + sj, "sj_ui": sj, "fine": np.zeros(time_ps.size)}
    np.savez(folder / train.CYCLES_FILE, **{key: arrays[key] for key in keys or arrays})
    return {"measure_from": measure_from, "measure_start_ps": 100_000, "lock_us": 10.0,
            "peak": 6}


@pytest.fixture(scope="module")
def synthetic():
    return params.synthetic()


def test_held_clock_gives_the_sj_as_phase_error(tmp_path, synthetic):
    # 0.4 UIpp of SJ against a clock held still is 0.2 UI peak
    figures = jtol.run_figures(synthetic, write_run(tmp_path, 0.4), tmp_path, 0.4)
    assert figures["phase_error_peak_ui"] == pytest.approx(0.2, abs=1e-3)
    assert figures["phase_error_rms_ui"] == pytest.approx(0.2 / math.sqrt(2), abs=1e-3)
    assert figures["clock_phase_pp_ui"] == pytest.approx(0.0, abs=1e-9)
    assert figures["updates"] == CYCLES // 2
    assert figures["ber_sj_fitted_uipp"] == pytest.approx(0.4, rel=1e-6)
    assert figures["ber_phase_error_rms_ui"] < 1e-6


def test_clock_that_follows_the_sj_leaves_its_share_and_the_noise(tmp_path, synthetic):
    # the clock follows 0.4 UIpp with a lag, leaving 0.4 * 2 sin(0.3) UIpp
    # at the SJ's frequency, and walks 0.02 UI rms with rho 0.9 besides
    time_s = 1e-9 * np.arange(CYCLES + 100)
    angle = 2 * np.pi * 20e6 * time_s
    walk = np.zeros(time_s.size)
    drawn = np.random.default_rng(5).standard_normal(time_s.size)
    for index in range(1, time_s.size):
        walk[index] = 0.9 * walk[index - 1] + math.sqrt(1 - 0.81) * 0.02 * drawn[index]
    clock = -0.2 * np.sin(angle - 0.6) + walk
    run = write_run(tmp_path, 0.4, clock_ui=clock)
    figures = jtol.run_figures(synthetic, run, tmp_path, 0.4)
    assert figures["ber_sj_fitted_uipp"] == pytest.approx(0.8 * math.sin(0.3), abs=0.01)
    assert figures["ber_phase_error_rms_ui"] == pytest.approx(0.02, rel=0.1)
    assert figures["ber_independent_samples"] == pytest.approx(CYCLES * 0.1 / 1.9, rel=0.35)


def test_sj_that_is_no_sinusoid_fails(tmp_path, synthetic):
    run = write_run(tmp_path, 0.4)
    with np.load(tmp_path / train.CYCLES_FILE) as cycles:
        arrays = dict(cycles)
    arrays["sj_ui"] = np.clip(2 * arrays["sj_ui"], -0.2, 0.2)
    np.savez(tmp_path / train.CYCLES_FILE, **arrays)
    with pytest.raises(jtol.JitterToleranceError, match="not a sinusoid"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)


def test_estimate_carries_the_sj_through_the_density(tmp_path, synthetic):
    # the fitted sinusoid gives the statistical eye's own SJ term
    pulse, centre = loop_runs.code_eye(synthetic, 6)
    point = (np.zeros(1), np.ones(1))
    analytic = eye.ber_log10(pulse, loop_runs.NOISE_MV, loop_runs.RJ_UI, 0.6, centre=centre,
                             phase_error=point)
    figures = jtol.run_figures(synthetic, write_run(tmp_path, 0.6), tmp_path, 0.6)
    assert figures["ber_log10"] == pytest.approx(analytic, abs=0.3)
    assert -16 < analytic < -9
    half = jtol.run_figures(synthetic, write_run(tmp_path / "half", 0.3), tmp_path / "half", 0.3)
    assert half["ber_log10"] < analytic - 10


def test_run_without_lock_fails(tmp_path, synthetic):
    run = write_run(tmp_path, 0.4, measure_from="tracking")
    with pytest.raises(jtol.JitterToleranceError, match="did not lock"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)
    run = write_run(tmp_path, 0.4)
    run["lock_us"] = math.inf
    with pytest.raises(jtol.JitterToleranceError, match="did not lock"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)


def test_missing_or_garbled_cycles_fail(tmp_path, synthetic):
    run = write_run(tmp_path, 0.4)
    (tmp_path / train.CYCLES_FILE).unlink()
    with pytest.raises(jtol.JitterToleranceError, match="left no"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)
    (tmp_path / train.CYCLES_FILE).write_text("not an archive")
    with pytest.raises(jtol.JitterToleranceError, match="can't be read"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)
    run = write_run(tmp_path, 0.4, keys=("time_ps", "phase_ui"))
    with pytest.raises(jtol.JitterToleranceError, match="can't be read"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)


def test_run_without_the_sj_asked_for_fails(tmp_path, synthetic):
    run = write_run(tmp_path, 0.2)
    with pytest.raises(jtol.JitterToleranceError, match="carried"):
        jtol.run_figures(synthetic, run, tmp_path, 0.4)


# ----------------------------------------------------------------------------
# Measurement and the tracking bench's figures
# ----------------------------------------------------------------------------

def stub_points(monkeypatch, crossing):
    def point(params, folder, amplitude, frequency_hz, updates=jtol.UPDATES):
        return {"amplitude_uipp": amplitude, "ber_log10": rising(amplitude, crossing)}

    monkeypatch.setattr(jtol, "tracking_point", point)


def test_tracking_figure_of_a_crossing(tmp_path, monkeypatch):
    stub_points(monkeypatch, 0.3)
    figures = tracking.jtol_figures(None, tmp_path, -30.0)
    assert figures["jtol_20mhz_uipp"] == pytest.approx(0.1 * 4 ** 0.75)
    assert figures["jtol_20mhz_met"] == 1 and figures["jtol_20mhz_runs"] == 8
    kept = json.loads((tmp_path / tracking.JTOL_FILE).read_text())
    assert len(kept["runs_figures"]) == 8 and kept["frequency_mhz"] == 20


def test_tracking_figure_when_nothing_meets(tmp_path, monkeypatch):
    stub_points(monkeypatch, 0.3)
    figures = tracking.jtol_figures(None, tmp_path, -1.4)
    assert figures["jtol_20mhz_uipp"] == 0.0
    assert figures["jtol_20mhz_met"] == 0 and figures["jtol_20mhz_runs"] == 0


def test_tracking_figure_fails_on_a_broken_run(tmp_path, monkeypatch):
    def point(params, folder, amplitude, frequency_hz, updates=jtol.UPDATES):
        raise jtol.JitterToleranceError("the run did not lock")

    monkeypatch.setattr(jtol, "tracking_point", point)
    with pytest.raises(ValueError, match="did not lock"):
        tracking.jtol_figures(None, tmp_path, -30.0)


def test_command_fails_on_a_missing_parameter_file(tmp_path):
    assert jtol.main([str(tmp_path / "absent.json"), "--out", str(tmp_path / "out"),
                      "--run", "make jtol"]) == 1
