# ============================================================================
# test_blocks_sims.py  known answers for the block-run measurements
# ============================================================================

import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks_sims  # noqa: E402
import measure  # noqa: E402

BlockError = blocks_sims.BlockError
UNIT = 62.5e-12


def raw_file(path, names, rows):
    """Binary ngspice raw file of real vectors."""
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(blob + np.asarray(rows, dtype="<f8").tobytes())


# ----------------------------------------------------------------------------
# Runs and files
# ----------------------------------------------------------------------------

def test_log_without_completion_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nNo. of Data Rows : 100\n")
    with pytest.raises(BlockError, match="no completion line"):
        blocks_sims.check_log(log)


def test_log_with_error_or_abort_fails(tmp_path):
    log = tmp_path / "run.log"
    for line in ["Error: no such vector v(ck0)",
                 "doAnalyses: TRAN:  Timestep too small; initial timepoint",
                 "run simulation(s) aborted"]:
        log.write_text(f"{line}\n{blocks_sims.FINISHED}\n")
        with pytest.raises(BlockError):
            blocks_sims.check_log(log)


def test_log_missing_or_nonzero_exit_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks_sims.check_log(tmp_path / "absent.log")
    log = tmp_path / "run.log"
    log.write_text(f"{blocks_sims.FINISHED}\n")
    assert blocks_sims.FINISHED in blocks_sims.check_log(log)
    with pytest.raises(BlockError, match="exit 1"):
        blocks_sims.check_log(log, 1)


def bare_bench(folder):
    bench = blocks_sims.Bench.__new__(blocks_sims.Bench)
    bench.workdir = Path(folder)
    bench.vdd = 0.7
    return bench


def test_missing_or_garbled_raw_fails(tmp_path):
    bench = bare_bench(tmp_path)
    with pytest.raises(BlockError):
        blocks_sims.waves_of(bench, "absent")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: 2\nValues:\n0 1\n")
    with pytest.raises(BlockError):
        blocks_sims.waves_of(bench, "garbled")
    raw_file(tmp_path / "short.raw", ["time", "v(ck0)"], [[0.0, 0.0], [1e-12, 0.7]])
    blob = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-8])
    with pytest.raises(BlockError):
        blocks_sims.waves_of(bench, "short")


def test_missing_vector_fails():
    with pytest.raises(BlockError, match="no vector ck3"):
        blocks_sims.vector({"time": np.zeros(2), "v(ck0)": np.zeros(2)}, "ck3")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(BlockError, match="missing input"):
        blocks_sims.Bench(tmp_path, tmp_path / "header.sp", tmp_path / "cells.spice",
                          tmp_path / "run", 0.7)


def test_table_reads_and_rejects_garbage(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" v-sweep i(vh_off) i(vh_bit0)\n 0.28 1e-4 1.1e-4\n 0.34 0.9e-4 1.0e-4\n")
    table = blocks_sims.read_table(good, ["i(vh_off)", "i(vh_bit0)"])
    assert table["i(vh_bit0)"].tolist() == [1.1e-4, 1.0e-4]
    with pytest.raises(BlockError, match="missing"):
        blocks_sims.read_table(good, ["i(vh_bit1)"])
    bad = tmp_path / "bad.dat"
    bad.write_text(" v-sweep i(vh_off)\n 0.28 nan\n")
    with pytest.raises(BlockError):
        blocks_sims.read_table(bad, ["i(vh_off)"])
    bad.write_text(" v-sweep i(vh_off)\n 0.28 1e-4 7\n")
    with pytest.raises(BlockError):
        blocks_sims.read_table(bad, ["i(vh_off)"])
    bad.write_text(" v-sweep i(vh_off)\n 0.28 abc\n")
    with pytest.raises(BlockError):
        blocks_sims.read_table(bad, ["i(vh_off)"])
    with pytest.raises(BlockError):
        blocks_sims.read_table(tmp_path / "absent.dat", ["i(vh_off)"])


def test_temperature_from_environment_or_header(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.665\n.temp 125\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert blocks_sims.temperature(header) == 125.0
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert blocks_sims.temperature(header) == -40.0
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(BlockError):
        blocks_sims.temperature(header)


def test_cpu_groups_add_up_and_catch_strays():
    cpu = {"frontend": 6.0, "slicer_coarse": 2.0, "slicer_fine": 3.0, "ring_alone": 12.0,
           "ring_shape_b0_f0": 7.0, "ring_shape_b15_f1023": 8.0, "ring_names": 1.0,
           "ring_loaded": 60.0, "dac_b0": 0.3, "dac_b1": 0.2, "demux_names": 1.0, "demux": 90.0}
    figures = blocks_sims.cpu_figures(cpu)
    assert figures["cpu_slicer_s"] == pytest.approx(5.0)
    assert figures["cpu_ring_shapes_s"] == pytest.approx(15.0)
    assert figures["cpu_ring_loaded_s"] == pytest.approx(61.0)
    assert figures["cpu_dac_s"] == pytest.approx(0.5)
    assert figures["cpu_demux_s"] == pytest.approx(91.0)
    assert figures["cpu_blocks_s"] == pytest.approx(sum(cpu.values()))
    with pytest.raises(BlockError):
        blocks_sims.cpu_figures({"frontend": 1.0, "other": 2.0})


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_digital_pwl_ramps_centred_on_changes():
    points = blocks_sims.digital_pwl([(100e-12, 1), (300e-12, 1), (400e-12, 0)], 0, 20e-12)
    times, levels = zip(*points)
    assert times == pytest.approx([0.0, 90e-12, 110e-12, 390e-12, 410e-12], abs=1e-18)
    assert levels == (0, 0, 1, 1, 0)
    with pytest.raises(BlockError):
        blocks_sims.digital_pwl([(100e-12, 1), (110e-12, 0)], 0, 20e-12)


def test_kit_inverter_sources_hold_the_complement():
    bench = bare_bench(".")
    lines = bench.static_drivers({"band3": 1, "fine0": 0})
    assert "vin_band3 in_band3 0 dc 0" in lines
    assert "vin_fine0 in_fine0 0 dc 0.7" in lines
    assert "xinv_band3 0 vdd_dig in_band3 band3 INVx1_ASAP7_75t_R" in lines
    lines = bench.pwl_driver("ck", [(100e-12, 1)], 0, count=2)
    assert lines[0].startswith("vpw_ck pin_ck 0 pwl(0.00000e+00 0.7000")
    assert lines[0].endswith("1.10000e-10 0.0000)")
    assert len([line for line in lines if line.startswith("xdrv_ck_")]) == 2


def test_code_levels_bit_order():
    levels = blocks_sims.code_levels(0b1000, 0b1000000001)
    assert [levels[f"band{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert levels["fine0"] == 1 and levels["fine9"] == 1 and levels["fine4"] == 0
    assert levels["ring_en"] == 1


def test_nearest_within_tolerance():
    found = blocks_sims.nearest([1.0, 2.0, 3.1], [2.05, 3.0], 0.2, "test")
    assert found.tolist() == [2.0, 3.1]
    with pytest.raises(BlockError):
        blocks_sims.nearest([1.0, 2.0], [2.5], 0.2, "test")


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def pole_zero(freq, zero, poles):
    s = 2j * np.pi * np.asarray(freq)
    response = 1 + s / (2 * np.pi * zero) if zero else np.ones_like(s)
    for pole in poles:
        response = response / (1 + s / (2 * np.pi * pole))
    return 0.8 * response


def test_boost_of_pole_zero_responses():
    freq = np.logspace(6, 11, 201)
    flat = pole_zero(freq, None, [40e9])
    peaking = pole_zero(freq, 1e9, [10e9, 20e9])
    frontend = {"frequency_hz": freq.tolist(),
                "transfer": {"0": np.column_stack([flat.real, flat.imag]).tolist(),
                             "15": np.column_stack([peaking.real, peaking.imag]).tolist()}}
    figures = blocks_sims.boost_figures(frontend)
    expected_flat = 20 * np.log10(abs(pole_zero(8e9, None, [40e9]) / pole_zero(10e6, None, [40e9])))
    expected_peak = 20 * np.log10(abs(pole_zero(8e9, 1e9, [10e9, 20e9])
                                      / pole_zero(10e6, 1e9, [10e9, 20e9])))
    assert figures["boost_code0_db"] == pytest.approx(expected_flat, abs=0.01)
    assert figures["boost_code15_db"] == pytest.approx(expected_peak, abs=0.05)


def test_boost_needs_both_codes_and_the_band():
    freq = np.logspace(6, 9, 61)
    flat = np.column_stack([np.ones(61), np.zeros(61)]).tolist()
    with pytest.raises(BlockError):
        blocks_sims.boost_figures({"frequency_hz": freq.tolist(),
                                   "transfer": {"0": flat, "15": flat}})


# ----------------------------------------------------------------------------
# Slicer
# ----------------------------------------------------------------------------

def test_sampling_instant_from_a_decision_table():
    offsets = np.array([-20, -10, 0, 5, 10, 20]) * 1e-12
    decisions = [1, 1, 1, 0, 0, 0]
    instant, low, high = blocks_sims.sampling_instant(offsets, decisions)
    assert instant == pytest.approx(2.5e-12)
    assert (low, high) == (0.0, 5e-12)
    order = [3, 0, 5, 2, 4, 1]
    again = blocks_sims.sampling_instant(offsets[order], np.array(decisions)[order])
    assert again[0] == pytest.approx(2.5e-12)


def test_sampling_instant_one_stray_decision():
    offsets = np.arange(8) * 1e-12
    instant, low, high = blocks_sims.sampling_instant(offsets, [1, 1, 0, 1, 0, 0, 0, 0])
    assert instant == pytest.approx(2.5e-12)
    assert (low, high) == (pytest.approx(1e-12), pytest.approx(4e-12))
    with pytest.raises(BlockError):
        blocks_sims.sampling_instant(offsets, [1, 0, 1, 0, 1, 0, 0, 0])


def test_sampling_instant_needs_both_decisions():
    with pytest.raises(BlockError):
        blocks_sims.sampling_instant([0.0, 1e-12, 2e-12], [1, 1, 1])
    with pytest.raises(BlockError):
        blocks_sims.sampling_instant([0.0, 1e-12], [1, 0, 0])


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

def ring_waves(f_rest, slope, kick, tau, stop=5e-9, step=0.25e-12):
    """ck0, vbp and vring of a ring whose frequency follows a relaxing vbp kick."""
    time_axis = np.arange(0, stop, step)
    rest = 0.49
    bias = rest + kick * np.exp(-time_axis / tau)
    bias[0] = rest
    frequency = f_rest + slope * (bias - rest)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)])
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    vring = 0.29 + 2.0 * (bias - rest)
    return {"time": time_axis, "v(ck0)": clock, "v(xck.xdac.vbp)": bias, "v(xck.vring)": vring}


def test_ring_trend_takes_the_frequency_at_rest_bias():
    waves = ring_waves(4e9, -1e14, -1e-3, 2.5e-9)
    run = blocks_sims.ring_trend(waves, 0.7, 1e-9)
    assert run["frequency"] == pytest.approx(4e9, rel=2e-4)
    assert run["vring"] == pytest.approx(0.29, abs=2e-5)
    assert run["slopes"][0] == pytest.approx(-1e14, rel=0.05)
    assert run["tau"] == pytest.approx(2.5e-9, rel=0.1)


def test_ring_trend_with_given_slopes():
    waves = ring_waves(3.9e9, -50e9, 2e-5, 2.5e-9, stop=2e-9)
    run = blocks_sims.ring_trend(waves, 0.7, 0.4e-9, (-50e9, 2.0))
    assert run["frequency"] == pytest.approx(3.9e9, rel=2e-4)
    assert run["vring"] == pytest.approx(0.29, abs=1e-6)


def test_at_rest_bias_known_line():
    deviation = np.array([-3e-4, -2e-4, -1e-4])
    intercept, slope = blocks_sims.at_rest_bias(deviation, 4e9 - 1e14 * deviation)
    assert intercept == pytest.approx(4e9)
    assert slope == pytest.approx(-1e14)
    with pytest.raises(BlockError):
        blocks_sims.at_rest_bias(np.zeros(4), np.ones(4))
    with pytest.raises(BlockError):
        blocks_sims.at_rest_bias(deviation[:2], np.ones(2))


def test_longer_stop_for_a_slow_ring():
    slow = 0.2e-9 + 0.43e-9 * np.arange(7)          # five edges after 1 ns
    assert blocks_sims.longer_stop(slow) == pytest.approx(1e-9 + 7 * 0.43e-9)
    fast = 0.2e-9 + 0.25e-9 * np.arange(12)         # eight edges after 1 ns
    assert blocks_sims.longer_stop(fast) is None
    assert blocks_sims.longer_stop([0.2e-9, 1.5e-9]) is None
    assert blocks_sims.longer_stop([]) is None


def test_phase_errors_of_known_offsets():
    period = 250e-12
    shifts = np.array([0.0, 1.0, -0.5, 0.0, 2.0, 0.0, -1.5, 0.5]) * 1e-12
    starts = 1e-9 + period * np.arange(6)
    edges = [starts + phase * period / 8 + shifts[phase] for phase in range(8)]
    errors = blocks_sims.phase_errors(edges)
    assert errors == pytest.approx(shifts - shifts.mean(), abs=1e-15)
    edges[3] = edges[3][:-2]
    with pytest.raises(BlockError):
        blocks_sims.phase_errors(edges)


def test_dac_currents_by_superposition():
    off = [100e-6, 200e-6]
    increments = [[(1 << bit) * 30e-9 for bit in range(10)],
                  [(1 << bit) * 60e-9 for bit in range(10)]]
    currents = blocks_sims.dac_currents(off, increments)
    assert currents.shape == (2, 1024)
    assert currents[0, 0] == pytest.approx(100e-6)
    assert currents[0, 5] == pytest.approx(100e-6 + 5 * 30e-9)
    assert currents[1, 1023] == pytest.approx(200e-6 + 1023 * 60e-9)
    with pytest.raises(BlockError):
        blocks_sims.dac_currents(off, increments[:1])


def test_two_level_sweep_lands_on_both_levels():
    # a span whose step, rounded to 1 uV, once overshot the high level
    for low, high in [(0.223289, 0.298008), (0.25, 0.33), (0.2, 0.200002)]:
        words = blocks_sims.two_level_sweep(low, high).split()
        assert words[:2] == ["dc", "vlevel"]
        start, stop, step = (float(word) for word in words[2:])
        assert (start, stop) == (low, high)
        points = [start + index * step for index in range(3) if start + index * step <= stop]
        assert len(points) == 2
        assert points[1] == pytest.approx(high, abs=2e-9)
    with pytest.raises(BlockError):
        blocks_sims.two_level_sweep(0.3, 0.3)
    with pytest.raises(BlockError):
        blocks_sims.two_level_sweep(0.3, 0.25)


def table_with_dnl(low_extra, high_extra):
    """Ring frequency of one band, proportional to a DAC current with two heavy bits."""
    lsb = 25e-9
    increments = [(1 << bit) * lsb for bit in range(10)]
    increments[1] += low_extra * lsb        # steps 1 -> 2 and every 4 codes after
    increments[9] += high_extra * lsb       # step 511 -> 512
    currents = blocks_sims.dac_currents([100e-6], [increments])
    return 4e9 * currents / 100e-6


def test_largest_step_taken_in_both_orders():
    low_first, _ = blocks_sims.largest_step_pct(table_with_dnl(1.0, 0.5))
    high_first, _ = blocks_sims.largest_step_pct(table_with_dnl(0.5, 3.0))
    assert low_first == pytest.approx(100 * 2.0 * 25e-9 / (100e-6 + 25e-9), rel=1e-9)
    assert high_first == pytest.approx(100 * 3.5 * 25e-9 / (100e-6 + 511.5 * 25e-9), rel=1e-9)
    assert high_first > low_first


def test_largest_step_over_bands_and_least_step_sign():
    table = np.vstack([table_with_dnl(0.0, 0.0), table_with_dnl(0.0, -2.0)])
    step, least = blocks_sims.largest_step_pct(table)
    assert step == pytest.approx(100 * 25e-9 / 100e-6, rel=1e-9)
    assert least < 0


def test_band_step_least_known_answer_and_either_order():
    # bands 4.0, 4.4, 4.62 GHz: steps 10 % and 5 %, the least taken in both orders
    rising = np.array([[4.0e9, 4.1e9], [4.4e9, 4.5e9], [4.62e9, 4.7e9]])
    assert blocks_sims.band_step_least_pct(rising) == pytest.approx(5.0, rel=1e-9)
    # steps 5 % and then 10 %
    reordered = np.array([[4.0e9, 4.1e9], [4.2e9, 4.3e9], [4.62e9, 4.7e9]])
    assert blocks_sims.band_step_least_pct(reordered) == pytest.approx(5.0, rel=1e-9)


def test_band_step_least_is_negative_for_a_falling_band():
    # band bits swapped: band 1 slower than band 0
    swapped = np.array([[4.4e9, 4.5e9], [4.0e9, 4.1e9], [4.8e9, 4.9e9]])
    assert blocks_sims.band_step_least_pct(swapped) == pytest.approx(100 * (4.0 / 4.4 - 1))


@pytest.mark.parametrize("table", [np.array([[4e9, 4.1e9]]), np.array([[4e9], [np.nan]]),
                                   np.array([[0.0, 1.0], [4e9, 4.1e9]]), np.zeros(3)])
def test_band_step_least_fails_on_a_garbled_table(table):
    with pytest.raises(BlockError):
        blocks_sims.band_step_least_pct(table)


def test_operating_current_meets_the_load_line():
    # DAC: I = I0 - g V (two levels); ring: V = a I
    levels = (0.25, 0.35)
    start, conductance, resistance = 100e-6, 1e-4, 3000.0
    currents = np.array([start - conductance * levels[0], start - conductance * levels[1]])
    amps = blocks_sims.operating_current(currents, levels, lambda current: resistance * current)
    assert amps == pytest.approx(start / (1 + conductance * resistance), rel=1e-12)


def test_ring_curves_reproduce_power_laws():
    points = [{"current": amps, "vring": 0.05 * amps ** 0.2, "frequency": 5e12 * amps ** 0.9}
              for amps in (70e-6, 90e-6, 120e-6, 170e-6)]
    voltage_of, frequency_of = blocks_sims.ring_curves(points)
    assert voltage_of(100e-6) == pytest.approx(0.05 * 100e-6 ** 0.2, rel=1e-9)
    assert frequency_of(100e-6) == pytest.approx(5e12 * 100e-6 ** 0.9, rel=1e-9)
    with pytest.raises(BlockError):
        blocks_sims.ring_curves(points[:2])


def test_at_level_interpolates_in_vring():
    values = np.array([[1.0, 3.0], [2.0, 2.0]])
    assert blocks_sims.at_level(values, (0.2, 0.4), 0.3) == pytest.approx([2.0, 2.0])
    assert blocks_sims.at_level(values, (0.2, 0.4), 0.45) == pytest.approx([3.5, 2.0])


def exponent_runs(alpha, slope=0.0):
    """Two runs 32 codes apart in band 3 on f = k I^alpha, the DAC's current falling with vring."""
    levels = (0.28, 0.29)
    fine = np.arange(1024)
    currents = np.zeros((16, 1024, 2))
    for index, level in enumerate(levels):
        currents[3, :, index] = 100e-6 * (1 + 3e-4 * fine) * (1 - slope * (level - 0.28))
    runs = []
    for code, vring in ((240, 0.2832), (272, 0.2851)):
        amps = blocks_sims.at_level(currents[3, code], levels, vring)
        runs.append({"band": 3, "fine": code, "vring": vring, "frequency": 4e13 * amps ** alpha})
    return runs, currents, levels


def test_local_exponent_known_answer_in_either_order():
    for alpha in (0.9, 1.2):
        runs, currents, levels = exponent_runs(alpha, slope=2.0)
        assert blocks_sims.local_exponent(*runs, currents, levels) == pytest.approx(alpha,
                                                                                    rel=1e-9)
        assert blocks_sims.local_exponent(*runs[::-1], currents, levels) == pytest.approx(
            alpha, rel=1e-9)


def test_local_exponent_takes_each_run_at_its_own_vring():
    # with the current read at one vring for both runs the exponent is off
    runs, currents, levels = exponent_runs(0.9, slope=5.0)
    same = [dict(run, vring=0.284) for run in runs]
    assert abs(blocks_sims.local_exponent(*same, currents, levels) - 0.9) > 0.01


def test_local_exponent_fails_on_garbled_runs():
    runs, currents, levels = exponent_runs(0.9)
    with pytest.raises(BlockError):
        blocks_sims.local_exponent(runs[0], dict(runs[1], band=4), currents, levels)
    with pytest.raises(BlockError):
        blocks_sims.local_exponent(runs[0], dict(runs[1], fine=240, vring=0.2832), currents,
                                   levels)
    with pytest.raises(BlockError):
        blocks_sims.local_exponent(runs[0], dict(runs[1], frequency=-1.0), currents, levels)
    with pytest.raises(BlockError):
        blocks_sims.local_exponent(runs[0], dict(runs[1], frequency=float("nan")), currents,
                                   levels)


def test_code_start_leaves_the_switched_legs_out():
    state = ["v(xck.p1)=0.1", "v(xck.xdac.vbp)=0.49", "v(xck.xdac.rf4)=0.7",
             "v(xck.xdac.fineb4)=0.7", "v(xck.xdac.rf8)=0.29", "v(xck.xdac.fineb8)=0",
             "v(xck.xdac.rf0)=0.7"]
    # 256 to 272 sets bit 4 alone
    assert blocks_sims.code_start(state, 256, 272) == [
        "v(xck.p1)=0.1", "v(xck.xdac.vbp)=0.49", "v(xck.xdac.rf8)=0.29",
        "v(xck.xdac.fineb8)=0", "v(xck.xdac.rf0)=0.7"]
    # 256 to 240 clears bit 8 and sets bits 4 to 7
    assert blocks_sims.code_start(state, 256, 240) == [
        "v(xck.p1)=0.1", "v(xck.xdac.vbp)=0.49", "v(xck.xdac.rf0)=0.7"]
    assert blocks_sims.code_start(state, 256, 256) == state


def band_rows(*bands):
    """Ring table with one linear fine range a band, from (lowest, step) pairs."""
    return np.array([low + step * np.arange(1024) for low, step in bands])


def test_code_for_frequency_takes_the_band_nearest_mid_scale():
    # 3.6 GHz at code 512 of the first band and code 100 of the second
    table = band_rows((3.088e9, 1e6), (3.5e9, 1e6))
    assert blocks_sims.code_for_frequency(table, 3.6e9) == (0, 512)
    # at code 857 of the first band and code 500 of the second
    table = band_rows((3.0e9, 0.7e6), (3.3e9, 0.6e6))
    assert blocks_sims.code_for_frequency(table, 3.6e9) == (1, 500)


def test_code_for_frequency_nearest_code():
    table = band_rows((4.0e9, 1e6))
    assert blocks_sims.code_for_frequency(table, 4.4e9) == (0, 400)
    assert blocks_sims.code_for_frequency(table, 4.4004e9) == (0, 400)
    assert blocks_sims.code_for_frequency(table, 4.4006e9) == (0, 401)


def test_code_for_frequency_out_of_reach_or_garbled_fails():
    table = band_rows((3.0e9, 0.5e6), (3.4e9, 0.8e6))
    with pytest.raises(BlockError, match="no band reaches 4.4 GHz"):
        blocks_sims.code_for_frequency(table, 4.4e9)
    with pytest.raises(BlockError, match="no band reaches 2.9 GHz"):
        blocks_sims.code_for_frequency(table, 2.9e9)
    table[1, 7] = np.nan
    with pytest.raises(BlockError):
        blocks_sims.code_for_frequency(table, 3.6e9)
    with pytest.raises(BlockError):
        blocks_sims.code_for_frequency(table[0], 3.2e9)


def reach_case(order):
    """3.6 and 4.4 GHz at code 512 of two bands; 100 uA at 4 GHz, in proportion."""
    table = band_rows((3.088e9, 1e6), (3.888e9, 1e6))[list(order)]
    return table, table / 4e9 * 100e-6


def test_reach_figures_known_answer():
    table, amps = reach_case((0, 1))
    figures = blocks_sims.reach_figures(table, amps, lambda current: 2500.0 * current, 0.665)
    assert (figures["ring_band_3g6"], figures["ring_fine_3g6"]) == (0, 512)
    assert (figures["ring_band_4g4"], figures["ring_fine_4g4"]) == (1, 512)
    assert figures["ring_vring_3g6_v"] == pytest.approx(0.225, rel=1e-9)
    assert figures["ring_vring_4g4_v"] == pytest.approx(0.275, rel=1e-9)
    assert figures["ring_headroom_mv"] == pytest.approx(390.0, rel=1e-9)


def test_reach_headroom_from_the_highest_vring_in_both_orders():
    table, amps = reach_case((1, 0))
    rising = blocks_sims.reach_figures(table, amps, lambda current: 2500.0 * current, 0.7)
    assert (rising["ring_band_3g6"], rising["ring_band_4g4"]) == (1, 0)
    assert rising["ring_headroom_mv"] == pytest.approx(425.0, rel=1e-9)
    falling = blocks_sims.reach_figures(table, amps, lambda current: 0.5 - 2500.0 * current, 0.7)
    assert falling["ring_vring_3g6_v"] == pytest.approx(0.275, rel=1e-9)
    assert falling["ring_headroom_mv"] == pytest.approx(425.0, rel=1e-9)


def test_reach_figures_fail_out_of_reach_or_without_supply_room():
    table, amps = reach_case((0, 1))
    with pytest.raises(BlockError, match="no band reaches"):
        blocks_sims.reach_figures(table, amps, lambda current: 2500.0 * current, 0.7,
                                  {"5g": 5e9})
    with pytest.raises(BlockError, match="outside"):
        blocks_sims.reach_figures(table, amps, lambda current: 2500.0 * current, 0.25)
    with pytest.raises(BlockError):
        blocks_sims.reach_figures(table, amps, lambda current: 2500.0 * current, 0.7, {})


# ----------------------------------------------------------------------------
# Demux
# ----------------------------------------------------------------------------

def test_demux_stimulus_flips_every_sixteen_but_the_marker():
    data, edge = blocks_sims.demux_stimulus(80)
    for stream in (data, edge):
        flips = stream[16:] != stream[:-16]
        for index in range(64):
            marked = index in blocks_sims.MARKER or index + 16 in blocks_sims.MARKER
            assert flips[index] == (not marked)
    assert not np.array_equal(data, edge)


def edge_wave(times, levels, vdd=0.7, step=1e-12, ramp=20e-12, stop=3e-9):
    time_axis = np.arange(0, stop, step)
    points_t, points_v = [0.0], [vdd * levels[0]]
    for at, level in zip(times, levels[1:]):
        points_t += [at, at + ramp]
        points_v += [points_v[-1], vdd * level]
    points_t.append(stop)
    points_v.append(points_v[-1])
    return time_axis, np.interp(time_axis, points_t, points_v)


def test_transitions_start_and_end():
    time_axis, value = edge_wave([1e-9, 2e-9], [0, 1, 0])
    found = blocks_sims.transitions(time_axis, value, 0.7)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1e-9 + 2e-12, abs=1e-14)
    assert found[0][1] == pytest.approx(1e-9 + 18e-12, abs=1e-14)
    assert found[1][0] == pytest.approx(2e-9 + 2e-12, abs=1e-14)


def test_setup_hold_worst_in_both_orders():
    clock = np.array([0.6, 1.6, 2.6, 3.6]) * 1e-9
    early = [(1.9e-9, 1.92e-9)]          # hold 300 ps, setup 680 ps
    late = [(2.2e-9, 2.25e-9)]           # hold 600 ps, setup 350 ps
    setup, hold = blocks_sims.setup_hold(clock, {"a": early, "b": late}, 1.6e-9, 3.6e-9)
    assert setup == pytest.approx(350e-12)
    assert hold == pytest.approx(300e-12)
    setup, hold = blocks_sims.setup_hold(clock, {"a": late, "b": early}, 1.6e-9, 3.6e-9)
    assert (setup, hold) == (pytest.approx(350e-12), pytest.approx(300e-12))
    with pytest.raises(BlockError, match="does not toggle"):
        blocks_sims.setup_hold(clock, {"a": early, "b": [(0.9e-9, 0.95e-9)]}, 1.6e-9, 3.6e-9)


def test_demux_latency_counts_clock_edges():
    clock = 0.61e-9 + 1e-9 * np.arange(6)
    samples = 0.8e-9 + UNIT * np.arange(64)
    # word k read at clock[k + 2] holds sent bits 16k .. 16k+15
    counts = blocks_sims.demux_latency(samples, clock, clock[2:5], 0)
    newest_after = samples[15] > clock[1]
    assert counts[0] == 1
    assert counts[15] == (0 if newest_after else 1)
    assert np.all(np.diff(counts) <= 0)
    # read one clk1g cycle later, every bit counts one edge more
    later = blocks_sims.demux_latency(samples, clock, clock[3:5], 0)
    assert np.array_equal(later, counts + 1)


def test_demux_latency_rejects_drifting_words():
    clock = np.array([0.6, 1.6, 2.6, 3.0, 4.6]) * 1e-9
    samples = 0.8e-9 + UNIT * np.arange(64)
    with pytest.raises(BlockError):
        blocks_sims.demux_latency(samples, clock, clock[2:5], 0)



def test_supply_power_of_a_known_current():
    time_axis = np.linspace(0.0, 1e-9, 101)
    waves = {"time": time_axis, "i(vrx)": np.where(time_axis < 0.5e-9, -1e-3, -3e-3)}
    assert blocks_sims.supply_power(waves, 0.7, 0.0, 1e-9) == pytest.approx(0.7 * 2e-3, rel=1e-2)
    assert blocks_sims.supply_power(waves, 0.7, 0.6e-9, 1e-9) == pytest.approx(2.1e-3, rel=1e-6)


def test_supply_power_must_be_drawn():
    waves = {"time": np.linspace(0.0, 1e-9, 11), "i(vrx)": np.full(11, 1e-3)}
    with pytest.raises(blocks_sims.BlockError):
        blocks_sims.supply_power(waves, 0.7, 0.0, 1e-9)
    with pytest.raises(blocks_sims.BlockError):
        blocks_sims.supply_power({"time": waves["time"]}, 0.7, 0.0, 1e-9)


def test_tracking_code_takes_the_band_search_rule():
    # bands 3.0 to 4.5 GHz at the search's fine code: the search keeps the
    # highest band at or below 4 GHz, band 10, though band 11 lies nearer
    bands = 3.0e9 + 0.1e9 * np.arange(16)
    table = np.outer(bands, 1 + (np.arange(1024) - 256) * 2e-4)
    band, fine = blocks_sims.tracking_code(table)
    assert band == 10
    assert table[10, fine] == pytest.approx(4e9, rel=2e-4)
    assert blocks_sims.tracking_code(table, 4.06e9)[0] == 10
    assert blocks_sims.tracking_code(table, 4.1e9)[0] == 11
    assert blocks_sims.tracking_code(table, 2.9e9)[0] == 0
    assert blocks_sims.tracking_code(table, 9e9)[0] == 15


def test_tracking_code_refuses_a_garbled_table():
    with pytest.raises(blocks_sims.BlockError):
        blocks_sims.tracking_code(np.ones((3, 100)))
    with pytest.raises(blocks_sims.BlockError):
        blocks_sims.tracking_code(np.full((3, 1024), np.nan))


# ----------------------------------------------------------------------------
# Band steps from the ring alone and the DAC's currents
# ----------------------------------------------------------------------------

def synthetic_band_runs(monkeypatch, band_amps, exponent=0.8):
    """Ring runs with f = k I^exponent and vring = 0.3 (I / 50 uA)^0.2, and DAC
    currents that do not move with vring: band b draws band_amps[b] at fine 0."""
    def frequency(amps):
        return 4e9 * (amps / 50e-6) ** exponent

    def vring(amps):
        return 0.3 * (amps / 50e-6) ** 0.2

    def current(band, fine):
        return band_amps[band] * (1 + fine / 2048)

    def ring_alone(bench, name, band, fine, stop):
        amps = current(band, fine)
        return {"band": band, "fine": fine, "frequency": frequency(amps), "vring": vring(amps),
                "tau": 50e-9, "power": 1e-4}

    def dac_run(bench, levels, code):
        off = np.array([[band_amps[band]] * 2 for band in range(16)])
        increments = np.array([[[band_amps[band] * (1 << bit) / 2048] * 2 for bit in range(10)]
                               for band in range(16)])
        return off, increments, {"minus": 1.0, "nominal": 1.0, "plus": 1.0}

    monkeypatch.setattr(blocks_sims, "ring_alone", ring_alone)
    monkeypatch.setattr(blocks_sims, "dac_run", dac_run)


def test_band_figures_known_answer(monkeypatch):
    band_amps = [20e-6 * 1.1 ** band for band in range(16)]
    band_amps[7] = band_amps[6] * 1.05
    band_amps[8:] = [band_amps[7] * 1.1 ** (band - 7) for band in range(8, 16)]
    synthetic_band_runs(monkeypatch, band_amps)
    figures = blocks_sims.band_figures(None)
    assert figures["band_step_least_pct"] == pytest.approx(100 * (1.05 ** 0.8 - 1), rel=1e-6)
    assert figures["band_step_most_pct"] == pytest.approx(100 * (1.1 ** 0.8 - 1), rel=1e-6)


def test_band_figures_negative_for_swapped_bands(monkeypatch):
    band_amps = [20e-6 * 1.1 ** band for band in range(16)]
    band_amps[3], band_amps[4] = band_amps[4], band_amps[3]
    synthetic_band_runs(monkeypatch, band_amps)
    figures = blocks_sims.band_figures(None)
    assert figures["band_step_least_pct"] == pytest.approx(100 * (1.1 ** -0.8 - 1), rel=1e-6)


def test_reach_without_the_side_runs(monkeypatch):
    band_amps = [20e-6 * 1.1 ** band for band in range(16)]
    synthetic_band_runs(monkeypatch, band_amps)
    loaded_runs = []

    def ring_loaded(bench, start, input_cm, name="ring_loaded", fine=None):
        loaded_runs.append(name)
        return {"frequency": 0.99 * start["frequency"], "phase_error_s": np.zeros(8)}

    monkeypatch.setattr(blocks_sims, "ring_loaded", ring_loaded)
    bench = SimpleNamespace(vdd=0.7)
    ring, figures, _ = blocks_sims.ring_runs(bench, 0.4, with_sides=False)
    assert loaded_runs == ["ring_loaded"]
    assert "ring_current_exponent_local" not in figures
    assert "current_exponent_local" not in ring
    assert figures["ring_min_ghz"] == pytest.approx(0.99 * 4 * (20 / 50) ** 0.8, rel=1e-6)
