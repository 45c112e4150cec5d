# ============================================================================
# test_cdr_filter.py  known answers for the loop filter
# ============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from rtl_sim import run

KICK_ACQ, KICK_TRACK = 6, 1
KI_ACQ, KI_TRACK = 64, 1
INTEG_MAX = (1 << 18) - 1


async def start(dut):
    dut.rst_1g_n.value = 0
    dut.update.value = 0
    dut.vote.value = 0
    dut.loop_en.value = 0
    dut.track.value = 0
    dut.load.value = 0
    dut.load_code.value = 0
    dut.load_frac.value = 0
    Clock(dut.clk1g, 1, "ns").start(start_high=False)
    await RisingEdge(dut.clk1g)
    await FallingEdge(dut.clk1g)
    assert int(dut.fine.value) == 256
    assert int(dut.integ.value) == 0x10080
    dut.rst_1g_n.value = 1


async def load(dut, code, frac):
    dut.load.value = 1
    dut.load_code.value = code
    dut.load_frac.value = frac
    await FallingEdge(dut.clk1g)
    dut.load.value = 0


async def updates(dut, count, vote):
    """count updates of two clk1g cycles with one vote; fine and integ each cycle."""
    trace = []
    dut.vote.value = vote & 3
    for _ in range(count):
        for first in (1, 0):
            dut.update.value = first
            await FallingEdge(dut.clk1g)
            trace.append((first, int(dut.fine.value), int(dut.integ.value)))
    return trace


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def clamp_top(dut):
    await start(dut)
    await load(dut, 1020, 0)
    dut.loop_en.value = 1
    trace = await updates(dut, 200, +1)
    fines = [fine for _, fine, _ in trace]
    assert all(later >= earlier for earlier, later in zip(fines, fines[1:]))
    assert fines[-1] == 1023 and trace[-1][2] == INTEG_MAX
    assert min(fines) >= 1020


@cocotb.test()
async def clamp_bottom(dut):
    await start(dut)
    await load(dut, 3, 200)
    dut.loop_en.value = 1
    trace = await updates(dut, 100, -1)
    fines = [fine for _, fine, _ in trace]
    assert all(later <= earlier for earlier, later in zip(fines, fines[1:]))
    assert fines[-1] == 0 and trace[-1][2] == 0
    assert max(fines) <= 3


def reference(integ, votes, track):
    """fine and integ after each clk1g cycle, for one vote an update from a load.

    The fraction reaches fine through a first-order sigma-delta whose
    residue starts at 0 after the load, and each carry one cycle after its sum.
    """
    gain, size = (KI_TRACK, KICK_TRACK) if track else (KI_ACQ, KICK_ACQ)
    residue, carry, kick, turn, trace = 0, 0, 0, True, []
    for vote in votes:
        for first in (1, 0):
            total = residue + (integ & 0xFF)
            if first:
                # tracking kicks at every second update only, from reset
                kick = size * vote if (turn or not track) else 0
                turn = not turn
            elif track:
                kick = 0
            fine = min(max((integ >> 8) + kick + carry, 0), 1023)
            carry, residue = total >> 8, total & 0xFF
            if first:
                integ = min(max(integ + vote * gain, 0), INTEG_MAX)
            trace.append((first, fine, integ))
    return trace


async def vote_sequence(dut, votes):
    trace = []
    for vote in votes:
        trace += await updates(dut, 1, vote)
    return trace


@cocotb.test()
async def tracking_kick_one_cycle(dut):
    await start(dut)
    await load(dut, 500, 0)
    dut.loop_en.value = 1
    dut.track.value = 1
    votes = [+1, -1] * 20 + [+1] * 30 + [-1] * 10
    trace = await vote_sequence(dut, votes)
    assert trace == reference(500 << 8, votes, track=True)
    # alternating votes keep the fraction small: the kick alone moves fine,
    # for one clk1g cycle at every second update
    assert [fine for _, fine, _ in trace[:8]] == [501, 500, 500, 500] * 2


@cocotb.test()
async def acquisition_kick_whole_update(dut):
    await start(dut)
    await load(dut, 500, 0)
    dut.loop_en.value = 1
    votes = [+1] * 3 + [-1] * 4 + [0] * 2
    trace = await vote_sequence(dut, votes)
    assert trace == reference(500 << 8, votes, track=False)
    assert [fine for _, fine, _ in trace[:2]] == [500 + KICK_ACQ] * 2
    assert trace[-1][2] == (500 << 8) - KI_ACQ


@cocotb.test()
async def fraction_by_sigma_delta(dut):
    # 500.25 with no votes: one carry in four cycles, so the mean code is
    # exact; the first carry reaches fine on the fifth cycle
    await start(dut)
    await load(dut, 500, 64)
    dut.loop_en.value = 1
    dut.track.value = 1
    trace = await updates(dut, 64, 0)
    fines = [fine for _, fine, _ in trace]
    assert set(fines) == {500, 501}
    assert fines[:5] == [500, 500, 500, 500, 501]
    assert fines.count(501) == 31


@cocotb.test()
async def loop_off_holds(dut):
    await start(dut)
    await load(dut, 700, 128)
    trace = await updates(dut, 8, +1)
    assert all(fine == 700 and integ == (700 << 8) + 128 for _, fine, integ in trace)


def test_cdr_filter():
    run("cdr_filter", "cdr_filter", ["arith", "cdr_filter"], "test_cdr_filter", tests=6)
