# ============================================================================
# test_ring_noise.py  known answers for the ring and DAC noise
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks_sims  # noqa: E402
import ring_noise  # noqa: E402

NoiseError = ring_noise.NoiseError
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
PERIOD = 273e-12


def bare_bench(folder, includes):
    bench = blocks_sims.Bench.__new__(blocks_sims.Bench)
    bench.workdir = Path(folder)
    bench.vdd = 0.7
    bench.cpu = {}
    bench.includes = lambda: list(includes)
    return bench


# ----------------------------------------------------------------------------
# Held-bias noise through ngspice
# ----------------------------------------------------------------------------

def test_resistors_give_four_kt_over_r(tmp_path):
    bench = bare_bench(tmp_path, [".temp 25"])
    groups = {"a": ("x", [("R1", ["x", "0"], "10k")]),
              "b": ("y", [("R2", ["y", "z"], "20k"), ("R3", ["z", "0"], "1k")])}
    samples = {"a": {"x": [0.1, 0.2]}, "b": {"y": [0.3, 0.1], "z": [0.05, 0.0]}}
    found = ring_noise.held_noise(bench, "noise_resistors", groups, samples)
    four_kt = 4 * BOLTZMANN * 298.15
    assert found["a"] == pytest.approx([four_kt / 10e3] * 2, rel=0.1)
    assert found["b"] == pytest.approx([four_kt / 20e3] * 2, rel=0.1)
    assert "noise_resistors" in bench.cpu


def test_held_noise_needs_every_voltage():
    groups = {"a": ("x", [("R1", ["x", "y"], "10k")])}
    with pytest.raises(NoiseError, match="no voltage for y"):
        ring_noise.held_noise_lines(groups, {"a": {"x": [0.1]}})
    with pytest.raises(NoiseError, match="finite"):
        ring_noise.held_noise_lines(groups, {"a": {"x": [0.1, 0.2], "y": [0.0, np.nan]}})


def test_held_noise_output_missing_or_garbled_fails():
    groups = {"a": None, "b": None}
    good = "held_noise a 0 1.0E-12\nheld_noise b 0 2.0E-12\nheld_noise a 1 3.0E-12\n" \
           "held_noise b 1 4.0E-12\n"
    found = ring_noise.read_held_noise(good, groups, 2)
    assert found["b"] == pytest.approx([4e-24, 16e-24])
    with pytest.raises(NoiseError, match="missing"):
        ring_noise.read_held_noise(good.replace("held_noise b 1 4.0E-12\n", ""), groups, 2)
    with pytest.raises(NoiseError, match="does not parse"):
        ring_noise.read_held_noise(good.replace("4.0E-12", "nan-ish"), groups, 2)
    with pytest.raises(NoiseError, match="names no sample"):
        ring_noise.read_held_noise(good + "held_noise c 0 1e-12\n", groups, 2)
    with pytest.raises(NoiseError, match="missing"):
        ring_noise.read_held_noise("", groups, 2)


# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------

SWEEP = np.logspace(3, 10, 71)


def test_dac_spectrum_one_plateau():
    found = ring_noise.reference_and_floor(SWEEP, 8e-22 / (1 + (SWEEP / 80e6) ** 2))
    assert found.level == pytest.approx(8e-22, rel=1e-3)
    assert found.corner == pytest.approx(80e6, rel=1e-3)
    assert found.floor == 0.0 and found.floor_corner == math.inf


@pytest.mark.parametrize("reference, floor", [((1e-20, 300e3), (4e-23, 3e9)),
                                              ((2e-21, 1e6), (2e-22, 500e6))])
def test_dac_spectrum_two_plateaus(reference, floor):
    power = reference[0] / (1 + (SWEEP / reference[1]) ** 2) \
        + floor[0] / (1 + (SWEEP / floor[1]) ** 2)
    found = ring_noise.reference_and_floor(SWEEP, power)
    assert found.level == pytest.approx(reference[0], rel=0.1)
    assert found.corner == pytest.approx(reference[1], rel=0.1)
    assert found.floor == pytest.approx(floor[0], rel=0.1)
    assert found.floor_corner == pytest.approx(floor[1], rel=0.1)


def test_dac_spectrum_floor_that_never_falls():
    flicker = 1e-17 / SWEEP
    found = ring_noise.reference_and_floor(SWEEP, flicker + 1e-20 / (1 + (SWEEP / 1e6) ** 2)
                                           + 3e-23)
    assert found.level == pytest.approx(1e-20, rel=0.1)
    assert found.corner == pytest.approx(1e6, rel=0.1)
    assert found.floor == pytest.approx(3e-23, rel=0.1)
    assert found.floor_corner == math.inf

    # a tenfold floor is ten times the density, the reference unmoved
    louder = ring_noise.reference_and_floor(SWEEP, flicker + 1e-20 / (1 + (SWEEP / 1e6) ** 2)
                                            + 3e-22)
    assert louder.floor == pytest.approx(10 * found.floor, rel=0.02)
    assert louder.corner == pytest.approx(found.corner, rel=0.02)


def test_dac_spectrum_parts_of_flicker_reference_and_floor():
    frequency, power = ring_noise.read_spectrum(CASES / "ring_noise_dac_spectrum.dat")
    found = ring_noise.reference_and_floor(frequency, power)

    # the file holds flicker, a 70 MHz first-order white term and a floor
    assert math.sqrt(found.level) == pytest.approx(2.8e-11, rel=0.01)
    assert found.corner == pytest.approx(70e6, rel=0.02)
    assert math.sqrt(found.floor) == pytest.approx(5.6e-12, rel=0.01)
    assert found.floor_corner == math.inf


def test_dac_spectrum_of_the_tt_run():
    # ring_dac's .noise run of the blocks bench at tt, before the reference's redesign
    frequency, power = ring_noise.read_spectrum(CASES / "ring_noise_dac_tt.dat")
    found = ring_noise.reference_and_floor(frequency, power)
    plateau = power[np.argmin(np.abs(frequency - 2e6))]
    assert found.level + found.floor == pytest.approx(plateau, rel=0.01)
    assert math.sqrt(found.floor) == pytest.approx(math.sqrt(power[frequency > 1e9].min()),
                                                   rel=0.02)
    assert 75e6 < found.corner < 82e6
    assert found.error < 0.1


def test_dac_spectrum_without_plateau_or_fall_fails():
    with pytest.raises(NoiseError, match="does not fall"):
        ring_noise.reference_and_floor(SWEEP, 1e-22 * np.ones_like(SWEEP))
    with pytest.raises(NoiseError, match="plateau"):
        ring_noise.reference_and_floor(SWEEP, 1e-10 / SWEEP ** 1.5)
    with pytest.raises(NoiseError, match="no low-pass and floor"):
        ring_noise.reference_and_floor(SWEEP, 8e-22 / (1 + (SWEEP / 80e6) ** 4))


@pytest.mark.parametrize("change", [
    lambda frequency, power: (frequency, power * (1 + 0.6 * np.sin(np.arange(71)) ** 2)),
    lambda frequency, power: (frequency, np.where(frequency > 1e8, np.nan, power)),
    lambda frequency, power: (frequency, -power),
    lambda frequency, power: (frequency[::-1], power),
    lambda frequency, power: (frequency[:5], power[:5]),
    lambda frequency, power: (frequency, power[:-1]),
])
def test_dac_spectrum_garbled_fails(change):
    frequency, power = change(SWEEP, 8e-22 / (1 + (SWEEP / 80e6) ** 2) + 3e-23)
    with pytest.raises(NoiseError):
        ring_noise.reference_and_floor(frequency, power)


def test_dac_spectrum_missing_or_garbled_fails(tmp_path):
    with pytest.raises(blocks_sims.BlockError):
        ring_noise.read_spectrum(CASES / "ring_noise_dac_garbled.dat")
    with pytest.raises(blocks_sims.BlockError):
        ring_noise.read_spectrum(tmp_path / "absent.dat")


def test_dac_kappa_known_answer():
    # 3.1e-11 A/sqrt(Hz) on 118.5 uA with f near I^0.9 is near 1.7e-7 sqrt(s)
    kappa = ring_noise.dac_kappa(3.1e-11 ** 2, 118.5e-6, 0.9)
    assert kappa == pytest.approx(1.665e-7, rel=0.01)
    assert ring_noise.dac_kappa(3.1e-11 ** 2, 118.5e-6, 1.8) == pytest.approx(2 * kappa)
    with pytest.raises(NoiseError):
        ring_noise.dac_kappa(3.1e-11 ** 2, -118.5e-6, 0.9)


def test_operating_current_read_once():
    assert ring_noise.operating_current("x\ni(vmeter) = 1.053524e-04\n") == 1.053524e-4
    with pytest.raises(NoiseError, match="0 meter currents"):
        ring_noise.operating_current("no current here\n")
    with pytest.raises(NoiseError, match="does not parse"):
        ring_noise.operating_current("i(vmeter) = 1.05e-04x\n")
    with pytest.raises(NoiseError, match="does not flow"):
        ring_noise.operating_current("i(vmeter) = -1.0e-04\n")


# ----------------------------------------------------------------------------
# Phase noise and figure of merit
# ----------------------------------------------------------------------------

def test_phase_noise_and_figure_of_merit():
    # 1.7e-7 sqrt(s) at 4 GHz is near -64 dBc/Hz at 1 MHz
    assert ring_noise.phase_noise_dbc(4e9, 1.7e-7) == pytest.approx(-63.4, abs=0.1)
    assert ring_noise.ps_per_rtns(1.7e-7) == pytest.approx(5.376, rel=1e-3)

    # 3.0e-8 sqrt(s) on 34 uW sits at the 165 dB floor, whatever the frequency
    for frequency in (3.6e9, 4.4e9):
        assert ring_noise.figure_of_merit(frequency, 3.0e-8, 34e-6) == pytest.approx(165.1, abs=0.1)
    assert ring_noise.figure_of_merit(4e9, 6.0e-8, 34e-6) == pytest.approx(159.1, abs=0.1)
    with pytest.raises(NoiseError):
        ring_noise.figure_of_merit(4e9, 3.0e-8, 0.0)


WHITE_DAC = [(1.5081e-7, math.inf)]


def test_dac_noise_at_one_megahertz():
    # a reference past its corner counts by 1 / (1 + (1 MHz / f_c)^2), a white floor whole
    assert ring_noise.kappa_at_offset(3e-8, []) == 3e-8
    assert ring_noise.kappa_at_offset(0.0, [(1e-7, 1e6)]) == pytest.approx(1e-7 / math.sqrt(2))
    assert ring_noise.kappa_at_offset(0.0, [(1e-7, 250e3)]) == pytest.approx(1e-7 / math.sqrt(17))
    assert ring_noise.kappa_at_offset(3e-8, [(1e-7, 250e3), (4e-8, math.inf)]) == \
        pytest.approx(math.sqrt(3e-8 ** 2 + 1e-7 ** 2 / 17 + 4e-8 ** 2))
    assert ring_noise.kappa_at_offset(0.0, [(4e-8, 2e6)], offset=4e6) == \
        pytest.approx(4e-8 / math.sqrt(5))
    for part in ((-1e-8, 1e6), (1e-8, 0.0), (1e-8, float("nan"))):
        with pytest.raises(NoiseError):
            ring_noise.kappa_at_offset(3e-8, [part])

    # the figure takes both parts at 1 MHz
    figures = ring_noise.phase_noise_figures(3e-8, [(1e-7, 250e3), (4e-8, math.inf)], 1e-4,
                                             0.7, 0.3)
    assert figures["total_l1mhz_dbc"] == pytest.approx(ring_noise.phase_noise_dbc(
        4e9, math.sqrt(3e-8 ** 2 + 1e-7 ** 2 / 17 + 4e-8 ** 2)))
    louder = ring_noise.phase_noise_figures(3e-8, [(1e-7, 250e3), (8e-8, math.inf)], 1e-4,
                                            0.7, 0.3)
    assert louder["total_l1mhz_dbc"] > figures["total_l1mhz_dbc"] + 2.0
    assert louder["ring_fom_db"] == figures["ring_fom_db"]


def test_figures_at_four_gigahertz_on_the_supply_power():
    # the tt noise record: 5.477e-8 sqrt(s) at 3.662 GHz, 105.392 uA at 0.2825 V from 0.7 V
    figures = ring_noise.phase_noise_figures(5.477e-8, WHITE_DAC, 105.392e-6, 0.7, 0.28246)
    assert figures["ring_noise_f0_ghz"] == 4.0
    assert figures["ring_l1mhz_dbc"] == pytest.approx(-73.19, abs=0.01)
    assert figures["ring_power_uw"] == pytest.approx(73.77, abs=0.01)
    assert figures["ring_core_power_uw"] == pytest.approx(29.77, abs=0.01)
    assert figures["ring_fom_db"] == pytest.approx(156.55, abs=0.01)
    assert figures["total_l1mhz_dbc"] == pytest.approx(
        ring_noise.phase_noise_dbc(4e9, math.hypot(5.477e-8, 1.5081e-7)))

    # carrier moves L alone
    half = ring_noise.phase_noise_figures(5.477e-8, WHITE_DAC, 105.392e-6, 0.7, 0.28246, 2e9)
    assert figures["ring_l1mhz_dbc"] - half["ring_l1mhz_dbc"] == pytest.approx(6.0206, abs=1e-4)
    assert half["ring_fom_db"] == pytest.approx(figures["ring_fom_db"])

    # supply power sets the figure of merit
    double = ring_noise.phase_noise_figures(5.477e-8, WHITE_DAC, 2 * 105.392e-6, 0.7, 0.28246)
    assert figures["ring_fom_db"] - double["ring_fom_db"] == pytest.approx(3.0103, abs=1e-4)
    lower = ring_noise.phase_noise_figures(5.477e-8, WHITE_DAC, 105.392e-6, 0.7, 0.14)
    assert lower["ring_fom_db"] == figures["ring_fom_db"]
    assert lower["ring_core_power_uw"] == pytest.approx(figures["ring_core_power_uw"] / 2.0176,
                                                        rel=1e-3)


def test_figures_need_a_current_and_vring_below_the_supply():
    for current, vdd, vring in ((0.0, 0.7, 0.28), (-1e-4, 0.7, 0.28), (1e-4, 0.7, 0.7),
                                (1e-4, 0.7, 0.0), (1e-4, 0.28, 0.7)):
        with pytest.raises(NoiseError):
            ring_noise.phase_noise_figures(3e-8, [(1e-7, 80e6)], current, vdd, vring)


def test_ring_figures_missing_or_garbled_fail():
    figures = {"ring_current_exponent": 0.81, "ring_current_exponent_local": 1.02,
               "ring_tau_ns": 2.4}
    assert ring_noise.positive_figure(figures, ring_noise.LOCAL_EXPONENT, "x") == 1.02
    with pytest.raises(NoiseError, match="no ring_current_exponent_local"):
        ring_noise.positive_figure({"ring_current_exponent": 0.81},
                                   ring_noise.LOCAL_EXPONENT, "x")
    for garbled in ("fast", None, float("nan"), float("inf"), 0.0, -1.02):
        with pytest.raises(NoiseError):
            ring_noise.positive_figure({"ring_current_exponent_local": garbled},
                                       ring_noise.LOCAL_EXPONENT, "x")


def test_noise_runs_refuse_the_global_exponent(tmp_path):
    bench = bare_bench(tmp_path, [])
    with pytest.raises(NoiseError, match="ring_current_exponent_local"):
        ring_noise.measure_noise(bench, {"ring_current_exponent": 0.81, "ring_tau_ns": 2.4})
    with pytest.raises(NoiseError, match="ring_tau_ns"):
        ring_noise.measure_noise(bench, {"ring_current_exponent_local": 1.02})
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def test_injection_source_carries_the_charge():
    line = ring_noise.injection_source("xck.p1", [1e-10, 3e-10], 0.03e-15)
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, amps = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(amps, times) == pytest.approx(2 * 0.03e-15, rel=1e-6)
    assert line.startswith("iinject 0 xck.p1 ")
    quiet = ring_noise.injection_source("xck.p1", [1e-10, 3e-10], 0.0)
    quiet_values = [float(word) for word in quiet[quiet.index("(") + 1:-1].split()]
    assert quiet_values[0::2] == pytest.approx(times.tolist())
    assert not any(quiet_values[1::2])


def edges_with_steps(steps, windows, count=40):
    """Reference and shifted edges of 16 kinds, each step applied before its window."""
    reference = {(kind, True): PERIOD * (np.arange(count) + kind / 16) for kind in range(16)}
    starts = [first for first, _ in windows[1:]]
    injected = {}
    for kind, times in reference.items():
        shift = np.zeros_like(times)
        for start, step in zip(starts, steps):
            shift += np.where(times >= start - 0.4 * PERIOD, step, 0.0)
        injected[kind] = times + shift
    return reference, injected


def test_window_shifts_give_each_injection_its_own_step():
    starts, windows, stop = ring_noise.schedule(PERIOD, instants=4)
    assert len(windows) == 5 and stop > windows[-1][1]
    steps = [2e-15, -1e-15, 0.0, 3e-15]
    reference, injected = edges_with_steps(steps, windows)
    shifts = ring_noise.window_shifts(reference, injected, windows, PERIOD)
    assert shifts[0] == pytest.approx(0.0, abs=1e-20)
    found = ring_noise.sensitivities(shifts, 0.5e-16)
    assert found == pytest.approx(np.array(steps) / 0.5e-16, abs=1e-6)


def test_window_with_too_few_edges_fails():
    _, windows, _ = ring_noise.schedule(PERIOD, instants=2)
    reference = {("a", True): PERIOD * np.arange(3)}
    with pytest.raises(NoiseError, match="fewer than"):
        ring_noise.window_shifts(reference, reference, windows, PERIOD)
    reference, _ = edges_with_steps([], windows)
    moved = {kind: times + PERIOD / 2 for kind, times in reference.items()}
    with pytest.raises(NoiseError, match="quarter period"):
        ring_noise.window_shifts(reference, moved, windows, PERIOD)


def test_injection_phases_after_the_rising_edge():
    rising = PERIOD * np.arange(10)
    phases = ring_noise.injection_phases([0.25 * PERIOD, 3.75 * PERIOD], rising, PERIOD)
    assert phases == pytest.approx([0.25, 0.75])
    with pytest.raises(NoiseError):
        ring_noise.injection_phases([-1e-12], rising, PERIOD)


def test_cycle_kappa_constant_and_cyclostationary():
    grid = np.arange(64) / 64
    phases = np.arange(16) / 16

    # constant sensitivity and density on eight nodes
    kappa = ring_noise.cycle_kappa(phases, 1e3 * np.ones(16), grid, 2e-23 * np.ones((8, 64)))
    assert kappa == pytest.approx(math.sqrt(8 * 1e6 * 2e-23 / 2), rel=1e-9)

    # noise where the ring is sensitive counts, noise elsewhere does not
    sensitive = np.where(phases < 0.5, 1e3, 0.0)
    early = np.where((grid >= 0.1) & (grid < 0.4), 4e-23, 0.0)
    late = np.where((grid >= 0.6) & (grid < 0.9), 4e-23, 0.0)
    assert ring_noise.cycle_kappa(phases, sensitive, grid, [early]) > \
        2 * ring_noise.cycle_kappa(phases, sensitive, grid, [late])
    stationary_early = ring_noise.stationary_kappa(phases, sensitive, grid, [early])
    stationary_late = ring_noise.stationary_kappa(phases, sensitive, grid, [late])
    assert stationary_early == pytest.approx(stationary_late)
    assert ring_noise.cycle_kappa(phases, sensitive, grid, [early]) > stationary_early


def test_held_sources_weight_each_harmonic_by_sinc_squared():
    phases = np.arange(16) / 16
    grid = np.arange(64) / 64
    densities = 2e-23 * np.ones((8, 64))
    sensitivity = 1e3 * np.cos(2 * np.pi * phases) - 500.0
    white = ring_noise.stationary_kappa(phases, sensitivity, grid, densities)
    assert ring_noise.held_source_kappa(phases, sensitivity, densities.mean(axis=1), 4e9, 0.0) \
        == pytest.approx(white, rel=1e-6)

    # a hold of half a period leaves the mean whole and the first harmonic at sinc(0.5)^2
    held = ring_noise.held_source_kappa(phases, sensitivity, densities.mean(axis=1), 4e9, 125e-12)
    interpolated = ring_noise.periodic_interpolation(phases, sensitivity, grid)
    mean, swing = interpolated.mean(), np.mean((interpolated - interpolated.mean()) ** 2)
    expected = math.sqrt((mean ** 2 + swing * (2 / np.pi) ** 2) * 8 * 2e-23 / 2)
    assert held == pytest.approx(expected, rel=0.02)
    assert held < white


def test_vring_carried_as_a_node_of_its_own():
    grid = np.arange(64) / 64
    phases = np.arange(16) / 16
    sensitivity = 1e3 * np.ones(16)
    ground = 2e-23 * np.ones((8, 64))
    supply = 1e-23 * np.ones((8, 64))

    # PMOS noise circulating through vring
    kappa, through, stages, own = ring_noise.split_kappa(phases, sensitivity, grid, ground,
                                                         supply, 1e3)
    assert kappa == pytest.approx(math.sqrt(8 * 1e6 * 2e-23 / 2), rel=1e-9)
    assert through == 0.0
    assert stages == pytest.approx(math.sqrt(8 * 1e6 * 3e-23 / 2), rel=1e-9)
    assert own == pytest.approx(math.sqrt(8 * 1e6 * 1e-23 / 2), rel=1e-9)

    # vring of opposite sign
    kappa, through, stages, own = ring_noise.split_kappa(phases, sensitivity, grid, ground,
                                                         supply, -1e3)
    assert kappa == pytest.approx(math.sqrt(8 * (1e6 * 2e-23 + 4e6 * 1e-23) / 2), rel=1e-9)
    assert through == pytest.approx(math.sqrt(8 * 4e6 * 1e-23 / 2), rel=1e-9)
    assert own == pytest.approx(math.sqrt(8 * 1e6 * 1e-23 / 2), rel=1e-9)

    # vring insensitive
    kappa, through, stages, _ = ring_noise.split_kappa(phases, sensitivity, grid, ground, supply,
                                                       0.0)
    assert kappa == pytest.approx(stages)
    assert through == pytest.approx(math.sqrt(8 * 1e6 * 1e-23 / 2), rel=1e-9)


def test_vring_densities_must_match_and_sensitivity_be_finite():
    grid = np.arange(64) / 64
    phases = np.arange(16) / 16
    with pytest.raises(NoiseError, match="one shape"):
        ring_noise.split_kappa(phases, np.ones(16), grid, np.ones((8, 64)), np.ones((7, 64)), 1.0)
    with pytest.raises(NoiseError, match="not finite"):
        ring_noise.split_kappa(phases, np.ones(16), grid, np.ones((8, 64)), np.ones((8, 64)),
                               float("nan"))


def test_held_sources_from_vring_shift_only_the_mean():
    phases = np.arange(16) / 16
    sensitivity = 1e3 * np.cos(2 * np.pi * phases) - 500.0
    plain = ring_noise.held_source_kappa(phases, sensitivity, [1e-23] * 8, 4e9, 10e-12)
    shifted = ring_noise.held_source_kappa(phases, sensitivity, [1e-23] * 8, 4e9, 10e-12, -500.0)
    swing = plain ** 2 - (500.0 ** 2) * 8 * 1e-23 / 2
    assert shifted ** 2 == pytest.approx(swing, rel=1e-6)
    assert ring_noise.stationary_kappa(phases, sensitivity, np.arange(64) / 64,
                                       1e-23 * np.ones((8, 64)), -500.0) ** 2 == \
        pytest.approx(ring_noise.stationary_kappa(phases, sensitivity + 500.0,
                                                  np.arange(64) / 64,
                                                  1e-23 * np.ones((8, 64))) ** 2)


def test_vring_schedule_reads_five_time_constants_later():
    starts, before, readings, stop = ring_noise.vring_schedule(0.1e-9, PERIOD, 2.4e-9)
    centres = starts + ring_noise.PULSE_EDGE + ring_noise.PULSE_FLAT / 2
    assert centres == pytest.approx(0.1e-9 + PERIOD * np.array([1.25, 1.75]))
    assert before == pytest.approx((0.1e-9, 0.1e-9 + PERIOD))
    assert len(readings) == 2 and len(readings[0]) == ring_noise.SLOW_TAUS == 5
    assert readings[1][-1][0] == pytest.approx(centres[1] + 12e-9)
    assert readings[0][0] == pytest.approx((centres[0] + 2.4e-9, centres[0] + 2.4e-9 + PERIOD))
    assert stop > readings[1][-1][1]
    for first, period, tau in ((0.0, 0.0, 2.4e-9), (0.0, PERIOD, 0.0), (-1e-12, PERIOD, 2.4e-9)):
        with pytest.raises(NoiseError):
            ring_noise.vring_schedule(first, period, tau)


def settling_edges(centre, total, tau, count=120):
    """Edges of 16 kinds, shifted by total (1 - exp(-(t - centre) / tau)) after centre."""
    reference = {(kind, True): PERIOD * (np.arange(count) + kind / 16) for kind in range(16)}
    injected = {}
    for kind, times in reference.items():
        after = np.clip(times - centre, 0.0, None)
        injected[kind] = times + total * (1 - np.exp(-after / tau))
    return reference, injected


def test_vring_sensitivity_from_the_settled_shift():
    tau = 2.4e-9
    starts, before, readings, _ = ring_noise.vring_schedule(0.0, PERIOD, tau)
    centre = starts[0] + ring_noise.PULSE_EDGE + ring_noise.PULSE_FLAT / 2
    reference, injected = settling_edges(centre, -3.8e-12, tau, count=60)
    sensitivity, settled = ring_noise.vring_sensitivity(reference, injected, before, readings[0],
                                                        PERIOD, 0.5e-15)
    assert sensitivity == pytest.approx(-3.8e-12 / 0.5e-15, rel=0.02)
    assert settled[-1] == 1.0
    assert settled[0] == pytest.approx(1 - math.exp(-1), abs=0.05)
    assert np.all(np.diff(settled) > 0)

    # no shift or no charge
    with pytest.raises(NoiseError, match="where they were"):
        ring_noise.vring_sensitivity(reference, reference, before, readings[0], PERIOD, 0.5e-15)
    with pytest.raises(NoiseError, match="not positive"):
        ring_noise.vring_sensitivity(reference, injected, before, readings[0], PERIOD, -0.5e-15)


def test_injection_source_with_a_charge_per_pulse():
    line = ring_noise.injection_source("xck.vring", [1e-10, 3e-10], [0.0, 0.5e-15])
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, amps = np.array(values[0::2]), np.array(values[1::2])
    first = times < 2e-10
    assert not np.any(amps[first])
    assert np.trapezoid(amps, times) == pytest.approx(0.5e-15, rel=1e-6)
    assert line.startswith("iinject 0 xck.vring ")
    with pytest.raises(ValueError):
        ring_noise.injection_source("xck.vring", [1e-10, 3e-10], [0.5e-15] * 3)


def test_linearity_ratio_in_both_orders():
    small = np.array([1.0, -2.0, 3.0])
    assert ring_noise.linearity(small, 1.1 * small) == pytest.approx(1.1)
    assert ring_noise.linearity(1.1 * small, small) == pytest.approx(1 / 1.1)
    with pytest.raises(NoiseError):
        ring_noise.linearity(small, small[:2])


# ----------------------------------------------------------------------------
# Ring netlist
# ----------------------------------------------------------------------------

CELL = """.subckt ring_cell inp inn outp outn en enb vring vss
NMP outp inp vring vring pmos_lvt l=20n nfin=64 m=1
NMN outp inp foot vss nmos_lvt l=20n nfin=64 m=1
NNN outn inn foot vss nmos_lvt l=20n nfin=64 m=1
NFORCE outp enb vss vss nmos_lvt l=20n nfin=12 m=1
NFOOT foot en vss vss nmos_lvt l=20n nfin=128 m=1
CW1 foot vss {wire_cap} m=1
.ends
"""
CLOCKING = """.subckt clocking ring_en ck0 vdd vss
xs1 n2 p2 p1 n1 ring_en enb vring vss ring_cell
xs2 n1 p1 n2 p2 vdd
+ vss vring vss ring_cell
xb0 n1 ck0 vdd vss clk_buf
.ends clocking
"""


def test_ring_devices_named_as_in_the_run():
    devices = ring_noise.ring_devices(CELL, CLOCKING, "xck ring_en ck0 vdd_rx 0 clocking")
    assert sorted(devices) == ["xck.n1", "xck.n2", "xck.p1", "xck.p2"]
    names = {name: nets for name, nets, _ in devices["xck.p1"]}
    assert names["NMP_xs1"] == ["xck.p1", "xck.n2", "xck.vring", "xck.vring"]
    assert names["NMN_xs1"] == ["xck.p1", "xck.n2", "xck.xs1.foot", "0"]
    assert names["NFORCE_xs1"] == ["xck.p1", "xck.enb", "0", "0"]
    assert {name: nets for name, nets, _ in devices["xck.n2"]}["NFORCE_xs2"] == \
        ["xck.n2", "0", "0", "0"]
    assert len(devices["xck.n1"]) == 1
    assert ring_noise.device_signature(devices["xck.p1"]) != \
        ring_noise.device_signature(devices["xck.n1"])


def test_device_noise_split_by_return_path(monkeypatch):
    devices = ring_noise.ring_devices(CELL, CLOCKING, "xck ring_en ck0 vdd_rx 0 clocking")
    nodes = list(devices)
    time_axis = np.linspace(0, 5 * PERIOD, 2001)
    waves = {"time": time_axis}
    nets = {net for found in devices.values() for _, device_nets, _ in found
            for net in device_nets} - {"0"}
    for index, net in enumerate(sorted(nets)):
        waves[f"v({net})"] = 0.15 + 0.15 * np.sin(2 * np.pi * time_axis / PERIOD + index)
    seen = {}

    def held(bench, name, groups, samples):
        seen.update(groups)
        return {group: np.full(ring_noise.CYCLE_SAMPLES, 1e-24 if group[0] == "g" else 3e-24)
                for group in groups}

    monkeypatch.setattr(ring_noise, "held_noise", held)
    split = ring_noise.device_noise(None, waves, devices, {node: 0.15 for node in nodes})
    assert sorted(split) == sorted(nodes)
    ground, supply = split["xck.p1"]
    assert np.all(ground == 1e-24) and np.all(supply == 3e-24)
    for group, (node, members) in seen.items():
        assert all(ring_noise.on_vring(nets) == (group[0] == "v") for _, nets, _ in members)
    assert sorted(name for name, _, _ in seen["v0"][1]) == ["NMP_xs1"]

    # node without PMOS devices
    devices["xck.n1"] = [device for device in devices["xck.n1"]
                         if not ring_noise.on_vring(device[1])]
    split = ring_noise.device_noise(None, waves, devices, {node: 0.15 for node in nodes})
    assert not np.any(split["xck.n1"][1]) and np.all(split["xck.n1"][0] == 1e-24)


def test_ring_devices_fail_on_a_short_instance_or_no_cell():
    with pytest.raises(NoiseError, match="nets for"):
        ring_noise.ring_devices(CELL, CLOCKING, "xck ring_en ck0 0 clocking")
    with pytest.raises(NoiseError, match="no complete .subckt ring_cell"):
        ring_noise.ring_devices(CELL.replace(".ends", ""), CLOCKING,
                                "xck ring_en ck0 vdd_rx 0 clocking")


# ----------------------------------------------------------------------------
# Walk from edge times
# ----------------------------------------------------------------------------

def random_walk(kappa, cycles, seeds, white, generator):
    steps = kappa * math.sqrt(PERIOD) * generator.standard_normal((seeds, cycles))
    return np.cumsum(steps, axis=1) + white * generator.standard_normal((seeds, cycles))


def slow_walk(kappa, tau_cycles, cycles, seeds, generator):
    """A walk whose frequency noise has a first-order memory of tau_cycles."""
    decay = math.exp(-1 / tau_cycles)
    drive = generator.standard_normal((seeds, cycles))
    frequency = np.zeros((seeds, cycles))
    for index in range(1, cycles):
        frequency[:, index] = decay * frequency[:, index - 1] + drive[:, index]
    return np.cumsum(kappa * math.sqrt(PERIOD) * (1 - decay) * frequency, axis=1)


def test_walk_memory_spans_five_time_constants():
    assert ring_noise.walk_memory(2.4024e-9, 2.7304e-10) == 44
    assert ring_noise.walk_memory(1.2e-9, 2.7304e-10) == 22
    assert ring_noise.walk_memory(2.4e-9, 2.4e-10, taus=1) == 10
    for tau, period in ((0.0, PERIOD), (2.4e-9, 0.0), (float("nan"), PERIOD), (2.4e-9, -PERIOD)):
        with pytest.raises(NoiseError):
            ring_noise.walk_memory(tau, period)


def test_walk_kappa_of_a_synthetic_random_walk():
    generator = np.random.default_rng(20_240_611)
    walk = random_walk(3e-8, 2000, 4, 0.3e-12, generator)
    assert ring_noise.walk_kappa(walk, PERIOD, 8) == pytest.approx(3e-8, rel=0.1)
    walk = random_walk(6e-8, 2000, 4, 0.3e-12, generator)
    assert ring_noise.walk_kappa(walk, PERIOD, 8) == pytest.approx(6e-8, rel=0.1)
    assert ring_noise.walk_kappa(walk, PERIOD, 44) == pytest.approx(6e-8, rel=0.1)


def test_walk_takes_in_the_slow_path_only_with_a_long_memory():
    # 8 lags hold 62 % of a memory of 8.8 cycles, 44 lags all but 1 %
    generator = np.random.default_rng(7)
    fast = random_walk(3e-8, 4000, 8, 0.1e-12, generator)
    slow = slow_walk(6e-8, 8.8, 4000, 8, generator)
    total = math.hypot(3e-8, 6e-8)
    long = ring_noise.walk_kappa(fast + slow, PERIOD, 44)
    short = ring_noise.walk_kappa(fast + slow, PERIOD, 8)
    assert long == pytest.approx(total, rel=0.1)
    assert short == pytest.approx(0.834 * total, rel=0.06)
    assert short < 0.9 * long


def test_walk_error_matches_the_spread_of_seeds():
    generator = np.random.default_rng(11)
    estimates, errors = [], []
    for _ in range(60):
        walk = random_walk(6e-8, 728, 3, 0.0, generator)
        estimates.append(ring_noise.walk_kappa(walk, PERIOD, 44))
        errors.append(ring_noise.walk_error(walk, PERIOD, 44))
    spread = np.std(estimates) / np.mean(estimates)
    assert np.mean(estimates) == pytest.approx(6e-8, rel=0.05)
    assert np.mean(errors) == pytest.approx(spread, rel=0.3)

    # white changes: (4M + 2) gamma_0^2 / N, and four times the seeds halve it
    walk = random_walk(6e-8, 4000, 8, 0.0, generator)
    scale = 1 / (1 - 89 / 3999)
    white = 0.5 * scale * math.sqrt(178 / (8 * 3999))
    assert ring_noise.walk_error(walk, PERIOD, 44) == pytest.approx(white, rel=0.12)
    assert ring_noise.walk_error(walk[:2], PERIOD, 44) == \
        pytest.approx(2 * ring_noise.walk_error(walk, PERIOD, 44), rel=0.25)


def test_walk_with_too_few_edges_fails():
    generator = np.random.default_rng(1)
    with pytest.raises(NoiseError, match="64 cycles or more"):
        ring_noise.walk_kappa(random_walk(3e-8, 40, 4, 0.0, generator), PERIOD, 4)
    with pytest.raises(NoiseError, match="352 cycles or more"):
        ring_noise.walk_kappa(random_walk(3e-8, 351, 4, 0.0, generator), PERIOD, 44)
    for memory in (0, 4.5, True, None):
        with pytest.raises(NoiseError, match="whole number"):
            ring_noise.walk_kappa(random_walk(3e-8, 400, 4, 0.0, generator), PERIOD, memory)
    edges = {"p1 rise": PERIOD * np.arange(30)}
    with pytest.raises(NoiseError, match="fewer than 100"):
        ring_noise.cycle_edges(edges, 0.0, 100, PERIOD)
    edges = {"p1 rise": np.delete(PERIOD * np.arange(120), 50)}
    with pytest.raises(NoiseError, match="missing or doubled"):
        ring_noise.cycle_edges(edges, 0.0, 100, PERIOD)


def test_walk_without_growth_fails():
    with pytest.raises(NoiseError, match="does not grow"):
        ring_noise.walk_kappa(np.zeros((2, 100)), PERIOD, 8)
    with pytest.raises(NoiseError, match="does not grow"):
        ring_noise.walk_error(np.zeros((2, 100)), PERIOD, 8)
    with pytest.raises(NoiseError, match="finite"):
        ring_noise.walk_kappa(np.full((2, 100), np.nan), PERIOD, 8)
    assert ring_noise.walk_kappa(np.zeros((2, 100)), PERIOD, 8, quiet=True) == 0.0


# ----------------------------------------------------------------------------
# Cross-check deck
# ----------------------------------------------------------------------------

def test_trrandom_sigma_from_density():
    lines = ring_noise.noise_sources(["xck.p1", "xck.n1"], {"xck.p1": 2e-24, "xck.n1": 8e-24})
    sigma = [float(line.split("trrandom(")[1].split()[3]) for line in lines]
    assert sigma[0] == pytest.approx(math.sqrt(2e-24 / (2 * ring_noise.RANDOM_STEP)))
    assert sigma[1] == pytest.approx(2 * sigma[0])
    assert lines[0].startswith("inoise0 0 xck.p1 ")
    quiet = ring_noise.noise_sources(["xck.p1"], {"xck.p1": 2e-24}, 0.0)[0]
    assert float(quiet.split("trrandom(")[1].split()[3]) == 0.0


def test_cross_deck_seeds_before_the_header():
    reference = ["* blocks noise_reference", ".include /run/header.spice", "xck a b clocking",
                 "iinject 0 xck.p1 pwl(0 0 1e-10 0)", ".ic v(xck.p1)=0.1",
                 ".tran 1p 5e-9 0 2p", ".control", "run", ".endc", ".end"]
    deck = ring_noise.cross_deck(reference, 3, ["inoise0 0 xck.p1 dc 0"], 2e-7, "seed3.raw",
                                 ["xck.p1"])
    assert deck[1] == ".option seed=3" and deck[2].startswith(".include")
    assert not any(line.startswith("iinject") for line in deck)
    assert ".ic v(xck.p1)=0.1" in deck and "inoise0 0 xck.p1 dc 0" in deck
    assert [line for line in deck if line.startswith(".tran")] == [".tran 1p 2.00000e-07 0 2p"]
    with pytest.raises(NoiseError):
        ring_noise.cross_deck(reference[:1] + reference[2:], 3, [], 2e-7, "x.raw", [])


def noise_record(**changes):
    record = {
        "nodes": ["xck.p1", "xck.n1"],
        "ground_densities_a2_per_hz": {"xck.p1": 2e-23, "xck.n1": 2e-23},
        "vring_densities_a2_per_hz": {"xck.p1": 1e-23, "xck.n1": 0.0},
        "phases": (np.arange(16) / 16).tolist(), "sensitivity_small_s_per_c": [1e3] * 16,
        "vring": {"mean_s_per_c": -1e3}, "ring_frequency_hz": 1 / PERIOD, "period_s": PERIOD,
        "tau_s": 2.4e-9, "ring_kappa_s": 3e-8, "ring_kappa_stages_s": 2.9e-8,
        "ring_kappa_stationary_s": 3.1e-8, "figures": {"ring_fom_db": 157.0},
    }
    record.update(changes)
    return record


def test_split_sources_from_ground_and_vring():
    inputs = ring_noise.record_inputs(noise_record())
    lines = ring_noise.split_sources(inputs)
    assert len(lines) == 3
    ground = [line for line in lines if line.startswith("inoise0 ")][0]
    vring = [line for line in lines if line.startswith("inoise_vring")]
    assert ground.split()[1:3] == ["0", "xck.p1"]
    assert len(vring) == 1 and vring[0].split()[:3] == ["inoise_vring0", "xck.vring", "xck.p1"]
    sigma = [float(line.split("trrandom(")[1].split()[3]) for line in (ground, vring[0])]
    assert sigma[0] == pytest.approx(math.sqrt(2) * sigma[1])
    quiet = ring_noise.split_sources(inputs, 0.0)
    assert all(float(line.split("trrandom(")[1].split()[3]) == 0 for line in quiet)


def test_held_prediction_carries_vring():
    inputs = ring_noise.record_inputs(noise_record())

    # unheld, constant sensitivity: ground 4e-23 at 1e3, vring 1e-23 at 1e3 - (-1e3)
    expected = math.sqrt((1e6 * 4e-23 + 4e6 * 1e-23) / 2)
    assert ring_noise.held_prediction(inputs, hold=0.0) == pytest.approx(expected, rel=1e-9)
    flipped = ring_noise.record_inputs(noise_record(vring={"mean_s_per_c": 1e3}))
    assert ring_noise.held_prediction(flipped, hold=0.0) == \
        pytest.approx(math.sqrt(1e6 * 4e-23 / 2), rel=1e-9)


def test_record_without_vring_or_garbled_fails():
    old = noise_record()
    del old["vring"]
    with pytest.raises(NoiseError, match="lacks an entry"):
        ring_noise.record_inputs(old)
    old = noise_record()
    del old["tau_s"]
    with pytest.raises(NoiseError, match="lacks an entry"):
        ring_noise.record_inputs(old)
    with pytest.raises(NoiseError, match="lacks an entry"):
        ring_noise.record_inputs(noise_record(ground_densities_a2_per_hz={"xck.p1": "loud",
                                                                          "xck.n1": 1e-23}))
    with pytest.raises(NoiseError, match="none negative"):
        ring_noise.record_inputs(noise_record(vring_densities_a2_per_hz={"xck.p1": -1e-23,
                                                                         "xck.n1": 0.0}))
    with pytest.raises(NoiseError, match="differ in number"):
        ring_noise.record_inputs(noise_record(phases=[0.0, 0.5]))
    with pytest.raises(NoiseError, match="not usable"):
        ring_noise.record_inputs(noise_record(tau_s=0.0))


def ring_waves(offsets, stop, samples=48):
    """Two ring nodes, opposite in phase, their edges moved by offsets (one a cycle)."""
    time_axis = np.arange(0, stop, PERIOD / samples)
    moved = time_axis - np.interp(time_axis, PERIOD * np.arange(len(offsets)), offsets)
    phase = 2 * np.pi * (moved / PERIOD - 0.3)
    return {"time": time_axis, "v(xck.p1)": 0.15 + 0.15 * np.sin(phase),
            "v(xck.n1)": 0.15 - 0.15 * np.sin(phase)}


def test_cross_analysis_sums_five_time_constants():
    generator = np.random.default_rng(3)
    stop = 420 * PERIOD
    cycles = int(stop / PERIOD) + 1
    record = noise_record(tau_s=4 * PERIOD)
    results = {"noiseless": (ring_waves(np.zeros(cycles), stop), 60.0)}
    for seed in (1, 2, 3, 4):
        walk = np.cumsum(2e-8 * math.sqrt(PERIOD) * generator.standard_normal(cycles))
        results[f"seeded_{seed}"] = (ring_waves(walk, stop), 90.0)
    result = ring_noise.cross_analysis(record, results, (1, 2, 3, 4), stop)
    assert result["memory_cycles"] == 20
    assert result["measured_s"] == pytest.approx(2e-8, rel=3 * result["measured_error"])
    assert 0.05 < result["measured_error"] < 0.2
    assert result["numerical_kappa_s"] < 0.01 * result["measured_s"]
    assert result["ratio"] == pytest.approx(result["measured_s"]
                                            / ring_noise.held_prediction(
                                                ring_noise.record_inputs(record)))
    assert sum(result["cpu_s"].values()) == 420.0
    del record["tau_s"]
    with pytest.raises(NoiseError, match="lacks an entry"):
        ring_noise.cross_analysis(record, results, (1, 2, 3, 4), stop)


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def cross_result():
    figures = {"vring_window_ns": 12.0, "vring_isf_ps_per_fc": -7.06, "vring_isf_spread_pct": 0.1,
               "ring_kappa_vring_share_pct": 27.0,
               "ring_noise_f0_ghz": 4.0, "ring_l1mhz_dbc": -73.19, "ring_fom_db": 156.55,
               "ring_power_uw": 73.77, "ring_core_power_uw": 29.77, "dac_kappa_ps_rtns": 5.9,
               "dac_kappa_exponent_local": 1.0, "dac_corner_mhz": 82.0,
               "dac_floor_kappa_ps_rtns": 0.95, "dac_floor_pa_rthz": 5.56}
    return {"measured_s": 6e-8, "measured_error": 0.105, "per_seed_s": [5.5e-8, 6.5e-8],
            "predicted_held_s": 6.1e-8, "predicted_stationary_s": 6.2e-8,
            "cyclostationary_s": 5.5e-8, "stages_s": 5.6e-8, "ratio": 0.98,
            "numerical_rms_s": 1.3e-13, "numerical_kappa_s": 3e-9, "cycles": 728,
            "period_s": PERIOD, "memory_cycles": 44, "tau_s": 2.4e-9, "seeds": [1, 2],
            "stop_s": 2e-7, "cpu_s": {"noiseless": 8000.0, "seeded_1": 8000.0},
            "nodes": ["xck.p1"] * 8, "figures": figures, "agree": True, "precise": True}


def test_document_names_its_run_and_its_memory():
    text = ring_noise.document(cross_result(), "benches/ring_noise.py, the second step of "
                               "`make ring-noise`,", "abc1234")
    flat = " ".join(text.split())
    assert "generated by benches/ring_noise.py, the second step of `make ring-noise`, at " \
        "revision abc1234" in flat
    assert "lags up to 44 cycles, 5 slow time constants, over 728 cycles a seed" in flat
    assert "whole response" not in flat and "/tmp" not in flat
    assert "at 4.0 GHz as -73.2 dBc/Hz and a figure of merit of 156.6 dB on the 73.8 µW" in flat
    assert "(29.8 µW in the core at vring)" in flat
    assert "standard error of their κ is 10.5 %" in flat
    assert "The devices on vring give 27 % of κ²" in flat
    assert "κ would be 1.77 ps/√ns" in flat
    assert "corner at 82 MHz, and its floor's 0.95 ps/√ns (5.56 pA/√Hz)" in flat
    with pytest.raises(KeyError):
        ring_noise.document({**cross_result(), "figures": {}}, "make ring-noise", "abc1234")
