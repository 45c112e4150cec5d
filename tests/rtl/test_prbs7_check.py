# ============================================================================
# test_prbs7_check.py  known answers for the PRBS7 checker
# ============================================================================

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from rtl_sim import pack, run
import measure  # noqa: E402  (benches folder added by rtl_sim)

WORDS = 48
SYNC_WORDS = 4


async def start(dut):
    dut.rst_1g_n.value = 0
    dut.enable.value = 0
    dut.data_half.value = 0
    Clock(dut.clk1g, 1, "ns").start(start_high=False)
    await RisingEdge(dut.clk1g)
    await FallingEdge(dut.clk1g)
    dut.rst_1g_n.value = 1
    dut.enable.value = 1


async def send(dut, bits):
    """One 16-bit half a clk1g cycle, driven on the falling edge; bit 0 is the oldest.

    The count trails the halves by two cycles, so callers end with clean words.
    """
    for first in range(0, len(bits), 16):
        dut.data_half.value = pack(bits[first:first + 16])
        await FallingEdge(dut.clk1g)


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def clean_sequence(dut):
    await start(dut)
    await send(dut, measure.prbs7(32 * WORDS, seed=0x35))
    assert int(dut.synced.value) == 1
    assert int(dut.errors.value) == 0


@cocotb.test()
async def counted_errors(dut):
    # Each isolated wrong bit is seen three times: in its own prediction and
    # in those of the bits 6 and 7 after it. One error sits on the last bit
    # of a word, so two of its counts fall in the next word.
    await start(dut)
    bits = measure.prbs7(32 * WORDS).copy()
    flips = [32 * 10 + 3, 32 * 12 + 31, 32 * 15 + 17, 32 * 20 + 8, 32 * 30 + 25]
    for index in flips:
        bits[index] ^= 1
    await send(dut, bits)
    assert int(dut.synced.value) == 1
    assert int(dut.errors.value) == 3 * len(flips)


@cocotb.test()
async def no_sync_on_noise(dut):
    await start(dut)
    generator = np.random.default_rng(7)
    await send(dut, generator.integers(0, 2, 32 * SYNC_WORDS * 8))
    assert int(dut.synced.value) == 0
    assert int(dut.errors.value) == 0


@cocotb.test()
async def saturation(dut):
    await start(dut)
    await send(dut, measure.prbs7(32 * 8))
    assert int(dut.synced.value) == 1
    generator = np.random.default_rng(3)
    await send(dut, generator.integers(0, 2, 32 * 4400))
    assert int(dut.errors.value) == 0xFFFF


def test_prbs7_check():
    run("prbs7_check", "prbs7_check", ["arith", "prbs7_check"], "test_prbs7_check", tests=4)
