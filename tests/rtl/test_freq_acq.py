# ============================================================================
# test_freq_acq.py  band and code search against a typed-in ring
# ============================================================================

import math

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rtl_sim import run

TARGET = 4e9
STEP = 0.0002           # fine step, 0.02 % per LSB
BAND_STEP = 0.04
FAIL_BAND, FAIL_SLOPE, FAIL_COUNT = 1, 2, 3

# refclk cycles from the start edge to done: four band trials, two slope
# trials with the divide, and the 1024 and 2048 refinements, each trial 18
# cycles over its window; a band move repeats the slope step
SEARCH_CYCLES = 4 * 274 + 274 + 297 + 1065 + 2089 + 1
MOVE_CYCLES = 274 + 297


def linear_ring(scale, step=STEP, flat_above=None, step_above_512=None):
    def frequency(band, fine):
        if flat_above is not None:
            fine = min(fine, flat_above)
        offset = step * (fine - 256)
        if step_above_512 is not None and fine > 512:
            offset = step * 256 + step_above_512 * (fine - 512)
        return scale * TARGET * (1 + BAND_STEP * (band - 8)) * (1 + offset)
    return frequency


def ideal_code(scale, band, step=STEP):
    return 256 + (TARGET / (scale * TARGET * (1 + BAND_STEP * (band - 8))) - 1) / step


async def ring(dut, frequency):
    """clk1g at a quarter of the ring, edges on the 1 ps grid without drift."""
    origin = get_sim_time("ps")
    elapsed = 0.0
    while True:
        period = 4 / frequency(int(dut.band.value), int(dut.code.value))
        for level, at in ((1, elapsed), (0, elapsed + period / 2)):
            wait = origin + round(at * 1e12) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            dut.clk1g.value = level
        elapsed += period


async def search(dut, frequency, on_load=None, limit=8000):
    """Start the search; cycles to done or fail, and the code sent by every load."""
    dut.rst_ref_n.value = 0
    dut.rst_1g_n.value = 0
    dut.start.value = 0
    dut.reload.value = 0
    dut.clk1g.value = 0
    Clock(dut.refclk, 2, "ns").start(start_high=False)
    await Timer(10, "ns")
    dut.rst_ref_n.value = 1
    dut.rst_1g_n.value = 1
    cocotb.start_soon(ring(dut, frequency))
    for _ in range(8):
        await FallingEdge(dut.refclk)

    dut.start.value = 1
    await FallingEdge(dut.refclk)
    dut.start.value = 0
    loads, toggle = [], int(dut.load_toggle.value)
    for cycle in range(1, limit):
        await RisingEdge(dut.refclk)
        await Timer(1, "ps")
        if int(dut.load_toggle.value) != toggle:
            loads.append(int(dut.code.value))
            toggle ^= 1
            if on_load is not None:
                on_load(len(loads))
        if int(dut.done.value) or int(dut.fail.value):
            return cycle, loads
    raise AssertionError(f"no result in {limit} refclk cycles")


async def locks_near(dut, scale):
    frequency = linear_ring(scale)
    cycles, loads = await search(dut, frequency)
    band, code = int(dut.band.value), int(dut.code.value)
    assert int(dut.done.value) == 1 and int(dut.fail.value) == 0
    # a 256-cycle count is good to one count either way
    allowed = {max(b for b in range(16) if frequency(b, 256) <= TARGET * (1 + sign / 512))
               for sign in (-1, 1)}
    assert band in allowed, (band, allowed)
    assert abs(code - ideal_code(scale, band)) <= 4, (band, code, ideal_code(scale, band))
    assert abs(frequency(band, code) / TARGET - 1) <= 4 * STEP
    assert cycles == SEARCH_CYCLES
    assert loads[:6] == [256] * 5 + [768] and loads[-1] == code and len(loads) == 9
    dut._log.info(f"scale {scale}: band {band} code {code} "
                  f"ideal {ideal_code(scale, band):.1f} in {cycles} refclk cycles")


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def start_above(dut):
    await locks_near(dut, 1.1)


@cocotb.test()
async def start_below(dut):
    await locks_near(dut, 0.9)


@cocotb.test()
async def target_on_band_edge(dut):
    await locks_near(dut, 1.0012)


@cocotb.test()
async def bent_dac(dut):
    # 0.025 %/LSB above code 512 makes the slope step land 21 codes low; the
    # 1024-cycle refinement must bring it within 4 codes, the last within 2
    scale = 1.1
    frequency = linear_ring(scale, step_above_512=0.00025)
    _, loads = await search(dut, frequency)
    ideal = ideal_code(scale, 5)
    assert int(dut.done.value) == 1 and int(dut.band.value) == 5
    assert ideal - loads[6] > 12
    assert abs(loads[7] - ideal) <= 4 and abs(loads[8] - ideal) <= 2, loads


@cocotb.test()
async def last_refinement(dut):
    # the ring steps 4 codes faster after the 1024-cycle refinement, 3.3
    # counts of the last window, which the 2048-cycle count must correct
    ring = {"scale": 0.9}

    def frequency(band, fine):
        return linear_ring(ring["scale"])(band, fine)

    def on_load(count):
        if count == 8:
            ring["scale"] = 0.9 * (1 + 4 * STEP)

    _, loads = await search(dut, frequency, on_load)
    assert int(dut.done.value) == 1 and int(dut.band.value) == 10
    assert abs(loads[7] - ideal_code(0.9, 10)) <= 2
    assert abs(loads[8] - ideal_code(ring["scale"], 10)) <= 2, loads


@cocotb.test()
async def band_move(dut):
    # at 0.004 %/LSB the fine span above 256 is 3 %, short of a band, so the
    # target 3.6 % above band 8 needs band 9 below its code 256
    step = 0.00004
    scale = 0.965
    frequency = linear_ring(scale, step)
    cycles, loads = await search(dut, frequency)
    band, code = int(dut.band.value), int(dut.code.value)
    assert int(dut.done.value) == 1
    assert band == 9 and int(dut.moves.value) == 1
    assert code < 256 and abs(frequency(band, code) / TARGET - 1) <= 0.0005
    assert cycles == SEARCH_CYCLES + MOVE_CYCLES and len(loads) == 11


@cocotb.test()
async def fail_out_of_range(dut):
    # held inside the end margin in band 15, the last count is far off
    await search(dut, linear_ring(0.5))
    assert int(dut.fail.value) == 1 and int(dut.fail_code.value) == FAIL_COUNT
    assert int(dut.band.value) == 15


@cocotb.test()
async def fail_no_slope(dut):
    await search(dut, linear_ring(1.05, step=0.0))
    assert int(dut.fail.value) == 1 and int(dut.fail_code.value) == FAIL_SLOPE


@cocotb.test()
async def fail_last_count(dut):
    # the DAC stops above code 400, short of the 421 that band 5 needs
    await search(dut, linear_ring(1.1, flat_above=400))
    assert int(dut.fail.value) == 1 and int(dut.fail_code.value) == FAIL_COUNT
    assert math.isclose(linear_ring(1.1, flat_above=400)(5, 1023) / TARGET, 0.9959, abs_tol=1e-3)


def test_freq_acq():
    run("freq_acq", "freq_acq", ["freq_acq", "sync_bit"], "test_freq_acq", tests=9)
