# ============================================================================
# test_ring_response.py  known answers for the fine code kick analysis
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ring_response  # noqa: E402
from model.ring import FineResponse  # noqa: E402

ResponseError = ring_response.ResponseError
PERIOD = 250e-12
START = ring_response.KICK_AT
KICK = ring_response.KICK_S
WINDOW = ring_response.TAIL_WINDOW
STOP = START + KICK + WINDOW + ring_response.STOP_MARGIN
SLOW = 2.4e-9
FLOOR = 5e-15


def step_phase(since, immediate, tau):
    """Phase of a unit frequency step that takes immediate at once and the rest with tau."""
    since = np.maximum(since, 0.0)
    return since - (1 - immediate) * tau * (1 - np.exp(-since / tau))


def kick_lead(times, immediate, tau, total):
    """Lead of a one-kick pulse whose whole gain is total."""
    return total / KICK * (step_phase(times - START, immediate, tau)
                           - step_phase(times - START - KICK, immediate, tau))


def slow_lead(times, given):
    """Lead that a slow mode of time constant SLOW adds after the kick, given in the end."""
    since = np.maximum(times - START - KICK, 0.0)
    return given * (1 - np.exp(-since / SLOW))


def runs(immediate, tau, total, noise=0.0, seed=3, slow=0.0):
    """Edges of a reference run and of a kicked run, both directions, up to STOP."""
    rising = 0.1e-9 + PERIOD * np.arange(int((STOP - 0.1e-9) / PERIOD))
    reference = {True: rising, False: rising + PERIOD / 2}
    generator = np.random.default_rng(seed)
    kicked = {direction: edges - kick_lead(edges, immediate, tau, total) - slow_lead(edges, slow)
              + noise * generator.standard_normal(len(edges))
              for direction, edges in reference.items()}
    return reference, kicked


def expected_share(immediate, tau):
    return 1 - (1 - immediate) * tau * (1 - math.exp(-KICK / tau)) / KICK


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fine, codes", [(243, (242, 223)), (0, (0, 31)), (1023, (1022, 991)),
                                         (64, (64, 95)), (500, (500, 479)), (31, (30, 31))])
def test_kick_codes(fine, codes):
    assert ring_response.kick_codes(fine) == codes


@pytest.mark.parametrize("fine", [-1, 1024, 2.5, True, "243"])
def test_kick_codes_refuse_a_garbled_code(fine):
    with pytest.raises(ResponseError):
        ring_response.kick_codes(fine)


def test_toggled_bits_of_bit_zero_and_a_five_bit_carry():
    assert ring_response.toggled_bits(242) == [0]
    assert ring_response.toggled_bits(223) == [0, 1, 2, 3, 4, 5]
    assert ring_response.toggled_bits(991) == [0, 1, 2, 3, 4, 5]


class Supply:
    vdd = 0.7


def test_kick_driver_keeps_its_breakpoints_without_a_change():
    kicked = ring_response.kick_driver(Supply, "fine0", 0, 1, 1e-9)[0]
    held = ring_response.kick_driver(Supply, "fine0", 0, 0, 1e-9)[0]
    # the source is the inverter's complement: 0.7 V for a low bit
    assert kicked == ("vpw_fine0 pin_fine0 0 pwl(0.00000e+00 0.7000 9.90000e-10 0.7000 "
                      "1.01000e-09 0.0000 1.99000e-09 0.0000 2.01000e-09 0.7000)")
    assert held.replace("0.7000", "x").count("x") == 5
    assert held.split()[5::2] == kicked.split()[5::2]


# ----------------------------------------------------------------------------
# Kick response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("immediate, tau", [(0.3, 0.3e-9), (0.6, 0.15e-9), (0.0, 0.35e-9)])
def test_known_share_and_tail_are_recovered(immediate, tau):
    total = 0.9e-12
    reference, kicked = runs(immediate, tau, total)
    times, lead = ring_response.lead_of(reference, kicked, PERIOD)
    result = ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)
    assert result["total_s"] == pytest.approx(total, rel=0.005)
    assert result["tau_s"] == pytest.approx(tau, rel=0.02)
    assert result["share"] == pytest.approx(expected_share(immediate, tau), abs=0.01)
    assert result["tail"] == pytest.approx(1 - result["share"])
    assert result["slow"] == 0.0
    assert result["vs_static"] == pytest.approx(total / 0.228e-12, rel=0.005)
    assert result["fit_rms_s"] < 1e-15

    # the share and tau give back the step's immediate part
    response = FineResponse(share=result["share"], tau_s=result["tau_s"], kick_s=KICK)
    assert response.immediate == pytest.approx(immediate, abs=0.03)


def test_slow_mode_is_taken_where_the_tail_needs_it():
    # a quick tail of 50 ps and then the slow mode giving back 1 ps of 3.7
    reference, kicked = runs(-4.0, 50e-12, 3.7e-12, noise=1e-15, slow=-1e-12)
    times, lead = ring_response.lead_of(reference, kicked, PERIOD)
    result = ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)
    assert result["total_s"] == pytest.approx(2.7e-12, rel=0.01)
    assert result["slow"] == pytest.approx(-1 / 2.7, abs=0.02)
    assert result["tau_s"] == pytest.approx(50e-12, rel=0.15)
    assert result["share"] == pytest.approx(expected_share(-4.0, 50e-12) * 3.7 / 2.7, abs=0.01)

    # the slow mode at twice its time constant leaves the fit far off
    doubled = ring_response.kick_response(times, lead, START, KICK,
                                          WINDOW, 0.228e-12, 2 * SLOW, FLOOR)
    assert abs(doubled["total_s"] / 2.7e-12 - 1) > 0.05


def test_recovered_with_the_numerical_floor():
    reference, kicked = runs(0.3, 0.3e-9, 0.9e-12, noise=5e-15)
    times, lead = ring_response.lead_of(reference, kicked, PERIOD)
    result = ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)
    assert result["total_s"] == pytest.approx(0.9e-12, rel=0.02)
    assert result["tau_s"] == pytest.approx(0.3e-9, rel=0.2)
    assert result["share"] == pytest.approx(expected_share(0.3, 0.3e-9), abs=0.03)
    assert 2e-15 < result["fit_rms_s"] < 10e-15


def test_a_slower_tail_shows_a_smaller_share_and_longer_tau():
    results = []
    for tau in (0.15e-9, 0.3e-9):
        times, lead = ring_response.lead_of(*runs(0.3, tau, 0.9e-12), PERIOD)
        results.append(ring_response.kick_response(times, lead, START, KICK,
                                                   WINDOW, 0.228e-12, SLOW, FLOOR))
    assert results[1]["tau_s"] / results[0]["tau_s"] == pytest.approx(2.0, rel=0.03)
    assert results[1]["share"] < results[0]["share"] - 0.05


def test_swapped_runs_move_against_the_step_and_fail():
    reference, kicked = runs(0.3, 0.3e-9, 0.9e-12)
    times, lead = ring_response.lead_of(kicked, reference, PERIOD)
    assert np.min(lead) < -0.8e-12
    with pytest.raises(ResponseError, match="against its code step"):
        ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)


def test_a_down_kick_takes_the_sign_of_its_step():
    reference, kicked = runs(0.3, 0.3e-9, -0.9e-12)
    times, lead = ring_response.lead_of(reference, kicked, PERIOD)
    result = ring_response.kick_response(times, lead, START, KICK, WINDOW, -0.228e-12, SLOW, FLOOR)
    assert result["total_s"] == pytest.approx(-0.9e-12, rel=0.005)
    assert result["share"] == pytest.approx(expected_share(0.3, 0.3e-9), abs=0.01)


def test_a_tail_that_does_not_settle_fails():
    times = np.arange(0.1e-9, STOP, PERIOD / 2)
    ramp = np.maximum(times - START, 0.0) * 1e-3
    with pytest.raises(ResponseError, match="does not settle"):
        ring_response.kick_response(times, ramp, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)


def test_garbled_kick_inputs_fail():
    times, lead = ring_response.lead_of(*runs(0.3, 0.3e-9, 0.9e-12), PERIOD)
    for static in (0.0, float("nan")):
        with pytest.raises(ResponseError):
            ring_response.kick_response(times, lead, START, KICK, WINDOW, static, SLOW, FLOOR)
    for slow in (0.0, -SLOW, float("nan")):
        with pytest.raises(ResponseError):
            ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, slow, FLOOR)
    for floor in (-FLOOR, float("nan")):
        with pytest.raises(ResponseError):
            ring_response.kick_response(times, lead, START, KICK, WINDOW, 0.228e-12, SLOW, floor)
    broken = lead.copy()
    broken[5] = np.nan
    with pytest.raises(ResponseError):
        ring_response.kick_response(times, broken, START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)
    with pytest.raises(ResponseError):
        ring_response.kick_response(times, lead[:-1], START, KICK, WINDOW, 0.228e-12, SLOW, FLOOR)

    # too short a run for the tail, and no edges inside the kick
    early = times < START + KICK + 0.5e-9
    with pytest.raises(ResponseError, match="tail's window"):
        ring_response.kick_response(times[early], lead[early], START, KICK,
                                    WINDOW, 0.228e-12, SLOW, FLOOR)
    with pytest.raises(ResponseError, match="fewer than two edges"):
        ring_response.kick_response(times, lead, START, 0.1e-9, WINDOW, 0.228e-12, SLOW, FLOOR)


def test_lead_of_garbled_or_unpaired_edges_fails():
    reference, kicked = runs(0.3, 0.3e-9, 0.9e-12)
    with pytest.raises(ResponseError):
        ring_response.lead_of(reference, {True: kicked[True]}, PERIOD)
    with pytest.raises(ResponseError):
        ring_response.lead_of(reference, {True: kicked[True][::-1], False: kicked[False]}, PERIOD)
    with pytest.raises(ResponseError):
        ring_response.lead_of(reference, {True: kicked[True][:-3], False: kicked[False]}, PERIOD)
    with pytest.raises(ResponseError, match="quarter period"):
        ring_response.lead_of(reference, {True: kicked[True] - PERIOD / 3,
                                          False: kicked[False]}, PERIOD)
    with pytest.raises(ResponseError):
        ring_response.lead_of({True: [], False: []}, {True: [], False: []}, PERIOD)

    # one edge more in the run that leads is dropped
    longer = {True: np.append(kicked[True], kicked[True][-1] + PERIOD), False: kicked[False]}
    times, _ = ring_response.lead_of(reference, longer, PERIOD)
    assert len(times) == len(reference[True]) + len(reference[False])


def test_floor_is_the_largest_lead_after_the_breakpoints():
    times = np.arange(10) * 1e-10
    lead = np.array([0, 0, 0, 0, 3, -7, 2, 1, -1, 4]) * 1e-15
    assert ring_response.floor_of(times, lead, 4e-10) == pytest.approx(7e-15)
    assert ring_response.floor_of(times, lead[::-1], 0.0) == pytest.approx(7e-15)
    with pytest.raises(ResponseError):
        ring_response.floor_of(times, lead, 1e-9)
