# ============================================================================
# test_regs.py  register map known answers
# ============================================================================

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rtl_sim import run

CTRL, STATUS, BAND, FINE, CTLE, PRBS_ERR, LOCK_TIME, PEAK_SET, SCRATCH, ID = (
    0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07, 0x08, 0x3F)


async def start(dut, locked=0):
    dut.rst_ref_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_wen.value = 0
    dut.locked.value = locked
    dut.train_fail.value = 0
    dut.fail_code.value = 5
    dut.ctle_flag_end.value = 1
    dut.ctle_flag_timeout.value = 0
    dut.state.value = 6
    dut.band.value = 9
    dut.fine_code.value = 0x2A5
    dut.ctle_peak.value = 0xB
    dut.prbs_errors.value = 0x1234
    Clock(dut.refclk, 2, "ns").start(start_high=False)
    await Timer(5, "ns")
    await FallingEdge(dut.refclk)
    dut.rst_ref_n.value = 1


async def write(dut, address, data):
    await FallingEdge(dut.refclk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_wen.value = 1
    await FallingEdge(dut.refclk)
    dut.reg_wen.value = 0


async def read(dut, address):
    await FallingEdge(dut.refclk)
    dut.reg_addr.value = address
    await Timer(1, "ps")
    return int(dut.reg_rdata.value)


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def scratch_and_id(dut):
    await start(dut)
    assert await read(dut, ID) == 0x5258
    assert await read(dut, SCRATCH) == 0
    for value in (0xA5C3, 0x3CA5):
        await write(dut, SCRATCH, value)
        assert await read(dut, SCRATCH) == value
    await write(dut, ID, 0)
    assert await read(dut, ID) == 0x5258
    assert await read(dut, 0x2F) == 0


@cocotb.test()
async def reset_values_and_status(dut):
    await start(dut)
    assert await read(dut, CTRL) == 0x0003
    assert await read(dut, CTLE) == (0b010 << 4) | 0xB
    assert await read(dut, PEAK_SET) == 0b0110
    assert await read(dut, STATUS) == (6 << 8) | (1 << 5) | (5 << 2)
    assert await read(dut, BAND) == 9
    assert await read(dut, FINE) == 0x2A5
    assert await read(dut, PRBS_ERR) == 0x1234
    assert (int(dut.ctle_gain.value), int(dut.peak_set.value)) == (0b010, 0b0110)


@cocotb.test()
async def writable_fields(dut):
    await start(dut)
    await write(dut, CTLE, 0xFFFF)
    assert await read(dut, CTLE) == (0b111 << 4) | 0xB
    await write(dut, PEAK_SET, 0x0009)
    assert int(dut.peak_set.value) == 9
    await write(dut, CTRL, 0x0002)
    assert (int(dut.train_en.value), int(dut.ctle_search_en.value)) == (0, 1)


@cocotb.test()
async def restart_self_clears(dut):
    await start(dut)
    await FallingEdge(dut.refclk)
    dut.reg_addr.value = CTRL
    dut.reg_wdata.value = 0x0007
    dut.reg_wen.value = 1
    await RisingEdge(dut.refclk)
    await FallingEdge(dut.refclk)
    dut.reg_wen.value = 0
    pulses = []
    for _ in range(4):
        pulses.append(int(dut.restart.value))
        await FallingEdge(dut.refclk)
    assert pulses == [1, 0, 0, 0]
    assert await read(dut, CTRL) == 0x0003


@cocotb.test()
async def lock_time_in_eights(dut):
    # 800 refclk cycles unlocked, then locked: 100 units, held after
    await start(dut)
    for _ in range(800):
        await FallingEdge(dut.refclk)
    dut.locked.value = 1
    await FallingEdge(dut.refclk)
    dut.locked.value = 0
    for _ in range(40):
        await RisingEdge(dut.refclk)
    assert abs(await read(dut, LOCK_TIME) - 100) <= 1


def test_regs():
    run("regs", "regs", ["regs"], "test_regs", tests=5)
