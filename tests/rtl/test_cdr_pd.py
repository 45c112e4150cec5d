# ============================================================================
# test_cdr_pd.py  known answers for the phase detector and lock test
# ============================================================================

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rtl_sim import pack, run
import measure  # noqa: E402  (benches folder added by rtl_sim)

WINDOW = 64
CLOCKS = []


# ----------------------------------------------------------------------------
# Streams
# ----------------------------------------------------------------------------
# Edge bit i lies between data bits i and i+1. At a transition it is late
# when it equals data bit i+1 and early when it equals data bit i.

def edges_for(data, rule):
    """Edge stream for a data stream; rule(k) is True when the k-th transition is late."""
    data = np.asarray(data, dtype=np.int8)
    edges = data.copy()
    crossing = 0
    for index in range(len(data) - 1):
        if data[index] != data[index + 1]:
            edges[index] = data[index + 1] if rule(crossing) else data[index]
            crossing += 1
    return edges


def word_counts(data, edges, word):
    """Transitions, late and early of one word, position 0 pairing the previous word."""
    late = early = transitions = 0
    for index in range(32 * word - 1, 32 * word + 31):
        if data[index] != data[index + 1]:
            transitions += 1
            late += int(edges[index] == data[index + 1])
            early += int(edges[index] == data[index])
    return transitions, late, early


async def start(dut):
    """Reset with zero halves, so the first word's position 0 pairs a zero."""
    dut.rst_1g_n.value = 0
    dut.update.value = 0
    dut.data16.value = 0
    dut.edge16.value = 0
    # one clock at a time, when a test starts several times
    while CLOCKS:
        clock = CLOCKS.pop()
        if clock._task is not None and not clock._task.done():
            clock.stop()
    clock = Clock(dut.clk1g, 1, "ns")
    clock.start(start_high=False)
    CLOCKS.append(clock)
    await RisingEdge(dut.clk1g)
    await FallingEdge(dut.clk1g)
    await FallingEdge(dut.clk1g)
    dut.rst_1g_n.value = 1


async def drive(dut, data, edges, flush=True):
    """Words driven as two demux halves on falling clk1g edges, older half first.

    update is low with the older half at the inputs, as word_mux makes it.
    Yields twice a word: while its unregistered vote holds, in the newer-half
    cycle of the next word, and once the word's counts are registered. With
    flush, two zero words follow to bring out the last one.
    """
    words = len(data) // 32
    for word in range(words + 2 if flush else words):
        bits = data[32 * word:32 * word + 32] if word < words else np.zeros(32, np.int8)
        marks = edges[32 * word:32 * word + 32] if word < words else np.zeros(32, np.int8)
        for half in (0, 1):
            dut.update.value = half
            dut.data16.value = pack(bits[16 * half:16 * half + 16])
            dut.edge16.value = pack(marks[16 * half:16 * half + 16])
            await Timer(100, "ps")
            if half == 1 and 1 <= word <= words:
                yield word - 1, "vote"
            if half == 0 and 2 <= word <= words + 1:
                yield word - 2, "counts"
            await FallingEdge(dut.clk1g)


async def check_votes(dut, data, edges, first):
    """Vote and counts of every word from `first` on against the stream."""
    checked = []
    vote = None
    async for word, moment in drive(dut, data, edges):
        if word < first:
            continue
        transitions, late, early = word_counts(data, edges, word)
        expected = (late > early) - (early > late)
        if moment == "vote":
            vote = int(dut.vote.value.to_signed())
            assert vote == expected, f"word {word}: vote {vote}, late {late}, early {early}"
            continue
        assert int(dut.crossing_total_word.value) == transitions, f"word {word}"
        assert int(dut.late_total_word.value) == late, f"word {word}"
        assert int(dut.early_total_word.value) == early, f"word {word}"
        checked.append((transitions, late, early, vote))
    return checked


# ----------------------------------------------------------------------------
# cocotb tests: votes
# ----------------------------------------------------------------------------

@cocotb.test()
async def all_late_and_all_early(dut):
    await start(dut)
    data = measure.prbs7(32 * 12 + 1)
    late = await check_votes(dut, data, edges_for(data, lambda k: True), first=1)
    assert all(vote == 1 and early == 0 and count == transitions
               for transitions, count, early, vote in late)
    early = await check_votes(dut, data, edges_for(data, lambda k: False), first=1)
    assert all(vote == -1 and count == 0 for _, count, _, vote in early)
    assert sum(row[0] for row in late) > 32 * 11 // 4


@cocotb.test()
async def unequal_both_orders(dut):
    # word 1 holds 14 transitions, the first ten one way and four the other
    data = np.r_[np.zeros(32), np.tile([1, 1, 0, 0], 7), np.zeros(4), np.zeros(33)].astype(np.int8)
    for late_first, expected in ((True, (10, 4, 1)), (False, (4, 10, -1))):
        edges = edges_for(data, lambda k, late_first=late_first: (k < 10) == late_first)
        await start(dut)
        rows = await check_votes(dut, data, edges, first=0)
        assert rows[1] == (14,) + expected
        assert rows[0][3] == rows[2][3] == 0


# ----------------------------------------------------------------------------
# cocotb tests: lock test
# ----------------------------------------------------------------------------

async def lock_result(dut, data, edges):
    """lock_pass after the second full window of a repeating pattern."""
    await start(dut)
    async def feed():
        while True:
            async for _ in drive(dut, data, edges, flush=False):
                pass
    task = cocotb.start_soon(feed())
    for _ in range(3):
        await dut.window_toggle.value_change
    await RisingEdge(dut.clk1g)
    task.cancel()
    return int(dut.lock_pass.value)


def idle_pattern():
    # data slicers stuck at 0, 1, 1, 0; edge slicers at 1, 0, 1, 0
    data = np.tile([0, 1, 1, 0], 8 * 64 + 1)[:32 * 64 + 1]
    edges = np.tile([1, 0, 1, 0], 8 * 64 + 1)[:32 * 64 + 1]
    return data, edges


@cocotb.test()
async def lock_on_balanced_prbs(dut):
    data = measure.prbs7(32 * 127 + 1)
    assert await lock_result(dut, data, edges_for(data, lambda k: k % 2 == 0)) == 1


@cocotb.test()
async def no_lock_on_idle_offsets(dut):
    # as many transitions as PRBS7 and balanced, but every slicer holds one value
    data, edges = idle_pattern()
    transitions, late, early = word_counts(data, edges, 5)
    assert (transitions, late, early) == (16, 8, 8)
    assert await lock_result(dut, data, edges) == 0


@cocotb.test()
async def no_lock_when_one_sided(dut):
    data = measure.prbs7(32 * 127 + 1)
    assert await lock_result(dut, data, edges_for(data, lambda k: k % 8 != 0)) == 0


@cocotb.test()
async def no_lock_on_few_transitions(dut):
    # four transitions a word, 256 a window, every slicer toggling
    data = np.tile(np.repeat([1, 0], 8), 2 * 64 + 1)[:32 * 64 + 1]
    assert await lock_result(dut, data, edges_for(data, lambda k: k % 2 == 0)) == 0


@cocotb.test()
async def no_lock_with_one_slicer_stuck(dut):
    # data slicer 1 held at one, then data slicer 3 held at zero
    for phase, level in ((1, 1), (3, 0)):
        data = measure.prbs7(32 * 127 + 1).copy()
        data[phase::4] = level
        edges = edges_for(data, lambda k: k % 2 == 0)
        assert sum(word_counts(data, edges, word)[0] for word in range(1, 65)) >= 512
        assert await lock_result(dut, data, edges) == 0


def test_cdr_pd():
    run("cdr_pd", "cdr_pd", ["cdr_pd"], "test_cdr_pd", tests=7)
