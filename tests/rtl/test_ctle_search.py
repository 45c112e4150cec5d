# ============================================================================
# test_ctle_search.py  peaking search against a typed-in edge response
# ============================================================================

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from rtl_sim import pack, run
import measure  # noqa: E402  (benches folder added by rtl_sim)

TIMEOUT_UPDATES = 3800


async def start(dut):
    dut.rst_1g_n.value = 0
    dut.start.value = 0
    dut.update.value = 0
    dut.data_half.value = 0
    dut.edge_half.value = 0
    Clock(dut.clk1g, 1, "ns").start(start_high=False)
    await RisingEdge(dut.clk1g)
    await FallingEdge(dut.clk1g)
    dut.rst_1g_n.value = 1
    await word(dut, 0, 0)
    dut.start.value = 1
    await FallingEdge(dut.clk1g)
    dut.start.value = 0
    await FallingEdge(dut.clk1g)


async def word(dut, data, edges):
    """One 32-bit word as two halves on clk1g, older half first with update high."""
    for half, update in ((0, 1), (1, 0)):
        dut.update.value = update
        dut.data_half.value = (data >> (16 * half)) & 0xFFFF
        dut.edge_half.value = (edges >> (16 * half)) & 0xFFFF
        await FallingEdge(dut.clk1g)


async def search(dut, balance_code, limit=3000):
    """PRBS7 whose transitions after a run are early below balance_code and
    late from it on, and the other way after a single bit; returns updates."""
    await start(dut)
    bits = measure.prbs7(127 * 32 + 2)
    toggle = int(dut.done_toggle.value)
    for update in range(limit):
        under = int(dut.peak.value) < balance_code
        first = 32 * (update % 127) + 1
        data = bits[first:first + 33]
        edges = np.empty(32, dtype=np.int8)
        for index in range(32):
            after_run = bits[first + index - 1] == data[index]
            late = after_run != under
            edges[index] = data[index + 1] if late else data[index]
        await word(dut, pack(data[:32]), pack(edges))
        if int(dut.done_toggle.value) != toggle:
            return update
    raise AssertionError(f"no result in {limit} updates")


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def balance_inside(dut):
    for balance_code, expected in ((6, 5), (11, 10)):
        await search(dut, balance_code)
        assert int(dut.peak.value) == expected
        assert (int(dut.flag_end.value), int(dut.flag_timeout.value)) == (0, 0)


@cocotb.test()
async def end_codes_flagged(dut):
    for balance_code, expected in ((16, 15), (0, 0)):
        await search(dut, balance_code)
        assert int(dut.peak.value) == expected
        assert (int(dut.flag_end.value), int(dut.flag_timeout.value)) == (1, 0)


@cocotb.test()
async def timeout_keeps_code(dut):
    # no transitions: the first trial code stays
    await start(dut)
    toggle = int(dut.done_toggle.value)
    for update in range(TIMEOUT_UPDATES + 10):
        await word(dut, 0, 0)
        if int(dut.done_toggle.value) != toggle:
            break
    assert abs(update - TIMEOUT_UPDATES) <= 2
    assert int(dut.peak.value) == 0b1000
    assert (int(dut.flag_end.value), int(dut.flag_timeout.value)) == (0, 1)


def test_ctle_search():
    run("ctle_search", "ctle_search", ["arith", "ctle_search"], "test_ctle_search", tests=3)
