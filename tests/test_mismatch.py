# ============================================================================
# test_mismatch.py  known answers for the offset and resolve measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402

MismatchError = mismatch.MismatchError
MV = 1e-3


# ----------------------------------------------------------------------------
# Flip point
# ----------------------------------------------------------------------------

def test_flip_point_brackets_the_threshold():
    levels = np.arange(-10, 11, 2) * MV
    decisions = (levels > 3.1 * MV).astype(int)
    estimate, low, high = mismatch.flip_point(levels, decisions)
    assert low == pytest.approx(2 * MV)
    assert high == pytest.approx(4 * MV)
    assert estimate == pytest.approx(3 * MV)


def test_flip_point_negative_threshold_and_any_order():
    levels = np.arange(-10, 11, 2) * MV
    decisions = (levels > -6.5 * MV).astype(int)
    order = np.random.default_rng(3).permutation(len(levels))
    estimate, low, high = mismatch.flip_point(levels[order], decisions[order])
    assert (estimate, low, high) == pytest.approx((-7 * MV, -8 * MV, -6 * MV))


def test_flip_point_takes_one_stray_decision():
    levels = np.arange(0, 10) * MV
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
    estimate, low, high = mismatch.flip_point(levels, decisions)
    assert low <= 4 * MV <= high
    assert 3 * MV <= estimate <= 5 * MV


@pytest.mark.parametrize("decisions", [
    [1, 1, 1, 1, 0, 0, 0, 0],          # flips the wrong way
    [0, 0, 0, 0, 0, 0, 0, 0],          # never flips
    [1, 1, 1, 1, 1, 1, 1, 1],
    [0, 1, 0, 1, 0, 1, 0, 1],          # no single flip
])
def test_flip_point_rejects_decisions_without_one_rising_flip(decisions):
    with pytest.raises(MismatchError):
        mismatch.flip_point(np.arange(8) * MV, decisions)


@pytest.mark.parametrize("levels, decisions", [
    ([0, 1, np.nan, 3], [0, 0, 1, 1]),
    ([0, 1, 2, 3], [0, 0, 2, 1]),
    ([0, 1, 2, 3], [0, 0, 1]),
    ([0], [0]),
])
def test_flip_point_rejects_garbled_samples(levels, decisions):
    with pytest.raises(MismatchError):
        mismatch.flip_point(np.asarray(levels, dtype=float) * MV, decisions)


# ----------------------------------------------------------------------------
# Resolve time
# ----------------------------------------------------------------------------

def output_wave(edges_and_levels, start=0.0, ramp=10e-12, stop=1e-9, step=0.5e-12):
    """SR output that moves to each level with a linear ramp centred at each time."""
    time_axis = np.arange(0, stop, step)
    points_t, points_v = [0.0], [start]
    for at, level in edges_and_levels:
        points_t += [at - ramp / 2, at + ramp / 2]
        points_v += [points_v[-1], level]
    points_t.append(stop)
    points_v.append(points_v[-1])
    return time_axis, np.interp(time_axis, points_t, points_v)


def test_resolve_time_from_edge_to_half_swing():
    time_axis, output = output_wave([(130e-12, 0.7), (420e-12, 0.0)])
    assert mismatch.resolve_time(time_axis, output, 100e-12, True, 0.35) == \
        pytest.approx(30e-12, abs=0.2e-12)
    assert mismatch.resolve_time(time_axis, output, 350e-12, False, 0.35) == \
        pytest.approx(70e-12, abs=0.2e-12)


def test_resolve_time_ignores_crossings_before_the_edge():
    time_axis, output = output_wave([(130e-12, 0.7), (200e-12, 0.0), (290e-12, 0.7)])
    assert mismatch.resolve_time(time_axis, output, 250e-12, True, 0.35) == \
        pytest.approx(40e-12, abs=0.2e-12)


def test_resolve_time_fails_on_the_wrong_direction_or_a_late_output():
    time_axis, output = output_wave([(130e-12, 0.7)])
    with pytest.raises(MismatchError):
        mismatch.resolve_time(time_axis, output, 100e-12, False, 0.35)
    with pytest.raises(MismatchError):
        mismatch.resolve_time(time_axis, output, 100e-12, True, 0.35, limit=20e-12)
    flat = np.zeros_like(time_axis)
    with pytest.raises(MismatchError):
        mismatch.resolve_time(time_axis, flat, 100e-12, True, 0.35)


# ----------------------------------------------------------------------------
# Offset figures
# ----------------------------------------------------------------------------

def test_offset_figures_pool_and_split_the_shares():
    # Seed 1 flips at +3 mV on every slicer, all of it the CTLE's: its output
    # sits at -3 mV with no input. Seed 2 flips at -4 mV with a clean CTLE.
    totals = np.array([[3.0] * 8, [-4.0] * 8]) * MV
    figures = mismatch.offset_figures(totals, np.array([-3.0, 0.0]) * MV)
    assert figures["offset_sigma_mv"] == pytest.approx(np.sqrt(12.5))
    assert figures["offset_ctle_sigma_mv"] == pytest.approx(np.sqrt(4.5))
    assert figures["offset_slicer_sigma_mv"] == pytest.approx(np.sqrt(8.0))
    assert figures["offset_worst_mv"] == pytest.approx(4.0)
    assert figures["offset_mean_mv"] == pytest.approx(-0.5)


def test_offset_sigma_is_about_zero_not_the_mean():
    totals = np.full((3, 8), 5.0) * MV
    figures = mismatch.offset_figures(totals, np.zeros(3))
    assert figures["offset_sigma_mv"] == pytest.approx(5.0)
    assert figures["offset_slicer_sigma_mv"] == pytest.approx(5.0)
    assert figures["offset_ctle_sigma_mv"] == pytest.approx(0.0)


def test_offset_worst_in_either_order_and_sign():
    low = np.zeros((2, 8))
    low[0, 2] = -9 * MV
    low[1, 5] = 7 * MV
    for totals in (low, low[::-1], -low):
        figures = mismatch.offset_figures(totals, np.zeros(2))
        assert figures["offset_worst_mv"] == pytest.approx(9.0)


@pytest.mark.parametrize("totals, ctle", [
    (np.zeros((2, 8)), np.zeros(3)),
    (np.zeros((2, 7)), np.zeros(2)),
    (np.full((2, 8), np.nan), np.zeros(2)),
    (np.zeros((0, 8)), np.zeros(0)),
])
def test_offset_figures_reject_a_bad_table(totals, ctle):
    with pytest.raises(MismatchError):
        mismatch.offset_figures(totals, ctle)


# ----------------------------------------------------------------------------
# Netlist and draws
# ----------------------------------------------------------------------------

LIBRARY = """
* two levels
.subckt inner a b vss
N1 a b vss vss nmos_lvt l=20n nfin=4
Np a b
+ vss vss pmos_lvt l=20n nfin=16 m=1
C1 a vss 1f
.ends
.subckt outer a b vss
x1 a b vss inner
N7 b a vss vss nmos_rvt l=20n NFIN=2
.ends outer
"""


def test_transistors_are_named_as_ngspice_flattens_them():
    library = mismatch.subcircuits([LIBRARY])
    found = mismatch.transistors(["xtop p q 0 outer", "N9 p q 0 0 nmos_lvt nfin=1"], library)
    assert sorted(found) == [("n.xtop.n7", 2), ("n.xtop.x1.n1", 4), ("n.xtop.x1.np", 16),
                             ("n9", 1)]


@pytest.mark.parametrize("line", ["xtop p q 0 missing", "N9 p q 0 0 nmos_lvt l=20n",
                                  "M1 p q 0 0 nmos_lvt nfin=2"])
def test_transistors_reject_unknown_cells_and_devices(line):
    with pytest.raises(MismatchError):
        mismatch.transistors([line], mismatch.subcircuits([LIBRARY]))


def test_draws_scale_with_fins_and_keep_per_device():
    devices = [("n.a", 1), ("n.b", 4)]
    values = np.array([mismatch.draws(devices, seed) for seed in range(1, 4001)])
    assert np.std(values[:, 0]) == pytest.approx(20 * MV, rel=0.05)
    assert np.std(values[:, 1]) == pytest.approx(10 * MV, rel=0.05)
    assert abs(np.corrcoef(values.T)[0, 1]) < 0.05
    again = mismatch.draws([("n.z", 8), ("n.b", 4)], 7)
    assert again[1] == mismatch.draws(devices, 7)[1]
    assert mismatch.draws(devices, 7)[1] != mismatch.draws(devices, 8)[1]


LISTING = """
 Vsource: Independent voltage source
     device                    vg                    vd
  delvtrand             ?????????             ?????????

 bsimcmg_va: A simulator independent device loaded with OSDI
     device       n.xdrv_ck7_3.n1                    n2
      model              pmos_rvt              nmos_lvt
  delvtrand            -0.0127868                  0.05
"""


def test_shown_draws_read_the_device_listing():
    shown = mismatch.shown_draws(LISTING)
    assert shown == {"n.xdrv_ck7_3.n1": -0.0127868, "n2": 0.05}
    mismatch.check_draws(shown, [("n.xdrv_ck7_3.n1", 3), ("n2", 1)], [-0.0127868, 0.05])


@pytest.mark.parametrize("devices, values", [
    ([("n.xdrv_ck7_3.n1", 3), ("n2", 1)], [-0.0127868, -0.05]),     # wrong sign
    ([("n.xdrv_ck7_3.n1", 3)], [-0.0127868]),                      # one too many
    ([("n.xdrv_ck7_3.n1", 3), ("n2", 1), ("n3", 1)], [0, 0.05, 0]),  # one missing
])
def test_check_draws_rejects_a_deck_that_lacks_its_draws(devices, values):
    with pytest.raises(MismatchError):
        mismatch.check_draws(mismatch.shown_draws(LISTING), devices, values)


def test_shown_draws_reject_a_garbled_listing():
    garbled = LISTING.replace("0.05\n", "\n")
    with pytest.raises(MismatchError):
        mismatch.shown_draws(garbled)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck_lines(stop, vdd=0.7):
    deck = object.__new__(mismatch.Deck)
    deck.vdd = vdd
    return deck.circuit(stop)


def clock_points(lines, phase):
    """Times and levels of one clock driver's input, from its behavioural source."""
    found = [line for line in lines if line.startswith(f"bpw_ck{phase} ")]
    assert len(found) == 1
    inside = found[0].split("v=pwl(time,", 1)[1]
    assert inside.endswith(")")
    values = [float(word) for word in inside[:-1].split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


def test_clock_drivers_see_inverted_ramps_centred_on_each_edge():
    stop = 6 * mismatch.PERIOD
    lines = deck_lines(stop)
    ramp, half = mismatch.CLOCK_RAMP, mismatch.PERIOD / 2
    for phase in range(8):
        times, levels = clock_points(lines, phase)
        assert np.all(np.diff(times) > 0) and times[-1] >= stop
        edges = mismatch.nominal_edges(phase, stop)
        assert len(edges) >= 5
        for edge in edges:
            around = np.array([-ramp, 0, ramp]) / 2
            assert np.interp(edge + around, times, levels) == pytest.approx([0.7, 0.35, 0.0])
            assert np.interp(edge + half + around, times, levels) == \
                pytest.approx([0.0, 0.35, 0.7])


def test_a_phase_without_an_edge_holds_its_clock_low():
    times, levels = clock_points(deck_lines(mismatch.PERIOD), 7)
    assert len(times) == 2 and times[-1] == pytest.approx(mismatch.PERIOD)
    assert levels == pytest.approx([0.7, 0.7])


def test_only_the_input_sets_breakpoints_and_codes_tie_to_their_rails():
    lines = deck_lines(4 * mismatch.PERIOD)
    assert [line.split()[0] for line in lines if "pwl(" in line and "pwl(time" not in line] \
        == ["vsp", "vsn"]
    ties = {words[1]: words[2] for words in (line.split() for line in lines)
            if words[0].startswith("rtie_")}
    assert ties == {"ctle_peak0": "vdd_dig", "ctle_peak1": "0", "ctle_peak2": "vdd_dig",
                    "ctle_peak3": "0", "ctle_gain0": "0", "ctle_gain1": "vdd_dig",
                    "ctle_gain2": "0", "ctle_en": "vdd_dig"}
    kit = [line.split()[0] for line in lines if mismatch.KIT_INVERTER in line]
    assert sorted(kit) == [f"xdrv_ck{phase}_0" for phase in range(8)]


# ----------------------------------------------------------------------------
# Logs and input schedules
# ----------------------------------------------------------------------------

def test_logged_reads_one_number_per_seed():
    text = "mismatch_gain 1 0.4832\nmismatch_gain 2 4.9E-01\n"
    assert mismatch.logged(text, "mismatch_gain", 2) == pytest.approx(0.49)
    for bad in ("", "mismatch_gain 2 nan\n", "mismatch_gain 2 x\n",
                "mismatch_gain 2 1\nmismatch_gain 2 1\n"):
        with pytest.raises(MismatchError):
            mismatch.logged(bad, "mismatch_gain", 2)


def test_check_log_needs_completion_and_no_error(tmp_path):
    log, errors = tmp_path / "run.log", tmp_path / "run.err"
    log.write_text(f"done\n{mismatch.FINISHED}\n")
    errors.write_text("Note: Starting dynamic gmin stepping\n")
    mismatch.check_log(log, errors)
    for text in ("Error: no such device or model name n.x1.n1",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-10"):
        errors.write_text(text + "\n")
        with pytest.raises(MismatchError):
            mismatch.check_log(log, errors)
    errors.write_text("")
    log.write_text("done\n")
    with pytest.raises(MismatchError):
        mismatch.check_log(log, errors)
    with pytest.raises(MismatchError):
        mismatch.check_log(tmp_path / "none.log", errors)


def test_pwl_legs_carry_opposite_halves_scaled_to_the_pads():
    lines = mismatch.pwl_alters([(0.0, 0.0), (1e-10, 0.01)], gain=0.5, divider=0.5)
    assert lines[0].startswith("alter @vsp[pwl]") and lines[1].startswith("alter @vsn[pwl]")
    assert lines[0].split()[-2] == "0.0200000"
    assert lines[1].split()[-2] == "-0.0200000"
    with pytest.raises(MismatchError):
        mismatch.pwl_alters([(1e-12, 0.0), (1e-10, 0.01)], 0.5, 0.5)


def test_ramp_reaches_its_end_and_holds_it_for_every_phase():
    for step, first, last in ((0.0025, -0.01, 0.01), (-0.0025, 0.01, -0.01)):
        points, end = mismatch.ramp(-0.01, 0.01, step)
        times = np.array([at for at, _ in points])
        levels = np.array([level for _, level in points])
        assert np.interp(mismatch.RAMP_START, times, levels) == pytest.approx(first)
        finish = mismatch.RAMP_START + 8 * mismatch.PERIOD
        assert np.interp(finish, times, levels) == pytest.approx(last)
        assert np.interp(finish + mismatch.PERIOD, times, levels) == pytest.approx(last)
        assert end - mismatch.READ_AT >= finish + mismatch.PERIOD
        assert np.interp(mismatch.RAMP_START + 2 * mismatch.PERIOD, times, levels) == \
            pytest.approx(first + 2 * step)
    with pytest.raises(MismatchError):
        mismatch.ramp(0.01, -0.01, 0.0025)


def test_sweep_falls_coarse_then_climbs_fine_about_the_centre():
    centre = 2 * MV
    points, end, turn = mismatch.sweep(centre)
    times = np.array([at for at, _ in points])
    levels = np.array([level for _, level in points])
    start = mismatch.RAMP_START + mismatch.TOP_HOLD
    fall = turn - mismatch.PERIOD
    top = np.interp(start, times, levels)
    bottom = np.interp(turn, times, levels)
    assert top == pytest.approx(centre + mismatch.COARSE_SPAN)
    assert bottom == pytest.approx(centre - mismatch.COARSE_SPAN)
    assert np.interp(fall, times, levels) == pytest.approx(bottom)
    assert np.interp(mismatch.RAMP_START, times, levels) == pytest.approx(top)
    coarse_slope = (top - bottom) / (fall - start) * mismatch.PERIOD
    assert coarse_slope == pytest.approx(mismatch.COARSE_STEP)
    finish = end - mismatch.READ_AT - 5e-12
    assert np.interp(finish, times, levels) >= centre + mismatch.FINE_TOP - 1e-12
    fine_slope = (np.interp(finish, times, levels) - bottom) / (finish - turn) * mismatch.PERIOD
    assert fine_slope == pytest.approx(mismatch.FINE_STEP)


def test_window_flip_takes_only_its_window_and_a_settled_input():
    edges = mismatch.RAMP_START + np.arange(10) * mismatch.PERIOD
    levels = np.concatenate([np.linspace(15, -12, 4), np.linspace(-15, 12, 6)]) * MV
    decisions = (levels > 2.5 * MV).astype(int)
    samples = (edges, decisions, levels)
    turn = edges[4]
    coarse = mismatch.window_flip(samples, 0.0, turn, mismatch.RAMP_START)
    fine = mismatch.window_flip(samples, turn, edges[-1] + 1e-12, turn)
    assert coarse[1:] == pytest.approx((-3 * MV, 6 * MV))
    assert fine[1:] == pytest.approx((1.2 * MV, 6.6 * MV))
    assert mismatch.window_flip(samples, turn, edges[6], turn) is None
    # a flip that comes before the input settles counts as none
    assert mismatch.window_flip(samples, 0.0, turn, edges[3]) is None
    assert mismatch.window_flip(samples, turn, edges[-1] + 1e-12, edges[8] + 1e-12) is None
    # strict, neither sample of the flip may come before then
    assert mismatch.window_flip(samples, turn, edges[-1] + 1e-12, edges[8], strict=True) is None
    assert mismatch.window_flip(samples, turn, edges[-1] + 1e-12, edges[7], strict=True)[1:] \
        == pytest.approx((1.2 * MV, 6.6 * MV))


def test_agree_needs_the_fine_bracket_to_touch_the_coarse_one():
    coarse = (0.0, -5 * MV, 5 * MV)
    assert mismatch.agree(coarse, (4.5 * MV, 4 * MV, 5.5 * MV))
    assert mismatch.agree(coarse, (6.5 * MV, 5.8 * MV, 7.2 * MV))
    assert not mismatch.agree(coarse, (7 * MV, 6.2 * MV, 7.8 * MV))
    assert not mismatch.agree(coarse, (-7 * MV, -7.8 * MV, -6.2 * MV))


def levels_at(points, times):
    return np.interp(times, [at for at, _ in points], [level for _, level in points])


def test_resolve_schedule_puts_each_slicer_10_mv_either_side_of_its_offset():
    offsets = np.array([-2.8, -4.6, -4.3, 6.0, -3.8, 2.5, -1.3, -3.0]) * MV
    points, end, measured = mismatch.resolve_schedule(offsets)
    assert sorted((phase, rising) for phase, _, rising in measured) == \
        sorted((phase, rising) for phase in range(8) for rising in (False, True))
    for phase, edge, rising in measured:
        level = levels_at(points, edge)
        assert level == pytest.approx(offsets[phase] + (10 if rising else -10) * MV)
        # the level holds from well before the edge until after it
        before = levels_at(points, edge - mismatch.SETTLE_SHORT)
        after = levels_at(points, edge + mismatch.HOLD)
        assert before == pytest.approx(level) and after == pytest.approx(level)
        assert np.min(np.abs(mismatch.nominal_edges(phase, end) - edge)) < 1e-15
    assert end > max(edge for _, edge, _ in measured) + mismatch.READ_AT


def test_resolve_schedule_starts_each_slicer_from_one():
    # Before its falling level each slicer last sampled a level above its own offset.
    rng = np.random.default_rng(5)
    for _ in range(20):
        offsets = rng.normal(0, 6, 8) * MV
        points, end, measured = mismatch.resolve_schedule(offsets)
        for phase, edge, rising in measured:
            seen = levels_at(points, edge - mismatch.PERIOD)
            assert levels_at(points, edge - mismatch.PERIOD + 25e-12) == pytest.approx(seen)
            if rising:
                assert seen < offsets[phase] - mismatch.RESET_MARGIN
            else:
                assert seen > offsets[phase] + mismatch.RESET_MARGIN - 1e-12


def test_resolve_schedule_rejects_a_bad_offset_list():
    with pytest.raises(MismatchError):
        mismatch.resolve_schedule(np.zeros(7))
    with pytest.raises(MismatchError):
        mismatch.resolve_schedule(np.array([0, 0, 0, np.nan, 0, 0, 0, 0]))


# ----------------------------------------------------------------------------
# Resolve figures
# ----------------------------------------------------------------------------

def resolve_table(worst=None, seeds=(1, 2)):
    found = [(seed, phase, rising, 30e-12) for seed in seeds for phase in range(8)
             for rising in (False, True)]
    if worst:
        found = [(seed, phase, rising, worst[(seed, phase, rising)]
                  if (seed, phase, rising) in worst else seconds)
                 for seed, phase, rising, seconds in found]
    return found


def test_resolve_figures_pick_the_worst_of_either_sign_in_either_order():
    found = resolve_table({(2, 5, True): 41e-12, (1, 3, False): 37e-12})
    for table in (found, found[::-1]):
        figures = mismatch.resolve_figures(table)
        assert figures["resolve_ps"] == pytest.approx(41.0)
        assert figures["resolve_rise_ps"] == pytest.approx(41.0)
        assert figures["resolve_fall_ps"] == pytest.approx(37.0)
    figures = mismatch.resolve_figures(resolve_table({(1, 0, False): 52e-12}))
    assert figures["resolve_ps"] == pytest.approx(52.0)
    assert figures["resolve_rise_ps"] == pytest.approx(30.0)


def test_resolve_figures_need_both_signs_of_every_slicer():
    found = resolve_table()
    for table in (found[1:], found + found[:1], []):
        with pytest.raises(MismatchError):
            mismatch.resolve_figures(table)
    with pytest.raises(MismatchError):
        mismatch.resolve_figures(resolve_table({(1, 2, True): np.nan}))
    with pytest.raises(MismatchError):
        mismatch.resolve_figures(resolve_table({(1, 2, True): -1e-12}))
