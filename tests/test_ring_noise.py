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

def test_dac_spectrum_white_level_and_three_db_corner():
    frequency, power = ring_noise.read_spectrum(CASES / "ring_noise_dac_spectrum.dat")
    white, corner = ring_noise.white_and_corner(frequency, power)

    # the file holds flicker, a 70 MHz first-order white term and a floor
    fine = np.logspace(5, 9, 400001)
    total = 2.2e-18 / fine + 2.8e-11 ** 2 / (1 + (fine / 70e6) ** 2) + 5.6e-12 ** 2
    slope = np.gradient(np.log(total), np.log(fine))
    plateau = total[np.argmin(np.abs(slope[fine < 3e7]))]
    assert white == pytest.approx(plateau, rel=0.01)
    assert corner == pytest.approx(fine[np.argmax(total <= plateau / 2)], rel=0.03)
    assert 70e6 < corner < 85e6


def test_dac_spectrum_missing_or_garbled_fails(tmp_path):
    with pytest.raises(blocks_sims.BlockError):
        ring_noise.read_spectrum(CASES / "ring_noise_dac_garbled.dat")
    with pytest.raises(blocks_sims.BlockError):
        ring_noise.read_spectrum(tmp_path / "absent.dat")


def test_dac_spectrum_without_plateau_or_fall_fails():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(NoiseError, match="low-pass"):
        ring_noise.white_and_corner(frequency, 1e-22 * np.ones_like(frequency))
    with pytest.raises(NoiseError, match="plateau"):
        ring_noise.white_and_corner(frequency, 1e-10 / frequency ** 1.5)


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


def test_walk_kappa_of_a_synthetic_random_walk():
    generator = np.random.default_rng(20_240_611)
    walk = random_walk(3e-8, 2000, 4, 0.3e-12, generator)
    assert ring_noise.walk_kappa(walk, PERIOD) == pytest.approx(3e-8, rel=0.1)
    walk = random_walk(6e-8, 2000, 4, 0.3e-12, generator)
    assert ring_noise.walk_kappa(walk, PERIOD) == pytest.approx(6e-8, rel=0.1)


def test_walk_with_too_few_edges_fails():
    generator = np.random.default_rng(1)
    with pytest.raises(NoiseError, match="64 cycles or more"):
        ring_noise.walk_kappa(random_walk(3e-8, 40, 4, 0.0, generator), PERIOD)
    edges = {"p1 rise": PERIOD * np.arange(30)}
    with pytest.raises(NoiseError, match="fewer than 100"):
        ring_noise.cycle_edges(edges, 0.0, 100, PERIOD)
    edges = {"p1 rise": np.delete(PERIOD * np.arange(120), 50)}
    with pytest.raises(NoiseError, match="missing or doubled"):
        ring_noise.cycle_edges(edges, 0.0, 100, PERIOD)


def test_walk_without_growth_fails():
    with pytest.raises(NoiseError, match="does not grow"):
        ring_noise.walk_kappa(np.zeros((2, 100)), PERIOD)
    with pytest.raises(NoiseError, match="finite"):
        ring_noise.walk_kappa(np.full((2, 100), np.nan), PERIOD)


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
