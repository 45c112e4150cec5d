# ============================================================================
# test_rx_logic.py  top outputs after reset with clk1g still
# ============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from rtl_sim import known, run

OUTPUTS = ["reg_rdata", "word", "word_clk", "locked", "train_fail", "band", "fine",
           "ctle_peak", "ctle_gain", "ring_en", "ctle_en"]
STATUS, ID = 0x01, 0x3F
FAIL_SLOPE = 2
S_FAIL = 7


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not known(getattr(dut, name))]


async def read(dut, address):
    await FallingEdge(dut.refclk)
    dut.reg_addr.value = address
    await FallingEdge(dut.refclk)
    return int(dut.reg_rdata.value)


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def known_without_clk1g(dut):
    # With clk1g still, every count is zero: the band search ends at 15 and
    # the fine slope is zero, so training fails with the slope code.
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_wen.value = 0
    dut.clk1g.value = 0
    dut.data16.value = 0
    dut.edge16.value = 0
    Clock(dut.refclk, 2, "ns").start(start_high=False)
    await Timer(50, "ns")
    assert unknown_outputs(dut) == []
    dut.rst_n.value = 1

    await Timer(20, "ns")
    assert unknown_outputs(dut) == []
    assert (int(dut.fine.value), int(dut.band.value)) == (256, 8)
    assert int(dut.ring_en.value) == 1 and int(dut.ctle_en.value) == 1
    assert await read(dut, ID) == 0x5258

    for _ in range(50):
        await Timer(100, "ns")
        assert unknown_outputs(dut) == []
        if int(dut.train_fail.value):
            break
    status = await read(dut, STATUS)
    assert int(dut.train_fail.value) == 1 and int(dut.locked.value) == 0
    assert (status >> 2) & 7 == FAIL_SLOPE and (status >> 8) & 15 == S_FAIL
    assert int(dut.band.value) == 15 and int(dut.fine.value) == 256
    assert unknown_outputs(dut) == []


def test_rx_logic():
    sources = ["arith", "rx_logic", "reset_sync", "sync_bit", "sync_toggle", "sync_bus", "word_mux",
               "cdr_pd", "cdr_filter", "freq_acq", "ctle_search", "prbs7_check",
               "sequencer", "regs"]
    run("rx_logic", "rx_logic", sources, "test_rx_logic", tests=1)
