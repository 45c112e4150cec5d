# ============================================================================
# test_lane_loop.py  lane loop wrapper: start value and loop latency
# ============================================================================

import cocotb
from cocotb.triggers import Timer

from rtl_sim import pack, run

INTEG_INIT = 499 << 8          # no fraction, so no sigma-delta carry moves fine
KI_TRACK = 1
DATA_DELAY_PS = 100

# older and newer 16-bit words, twelve transitions, none at either end
PAIR = [0, 1, 1, 0] * 4 + [0, 1, 1, 1, 1, 0, 0, 0] * 2


def late_edges(data, next_bit=0):
    return [(data + [next_bit])[index + 1] for index in range(32)]


def early_edges(data):
    return list(data)


class Lane:
    """clk1g at 1 GHz with the words changing 100 ps after each rising edge.

    Queued words start after an edge that leaves update low, so that the
    first of them is captured as the older half of a 32-bit word.
    """

    def __init__(self, dut):
        self.dut = dut
        self.words = (0, 0)
        self.queue = []
        self.launch = None
        self.fine = []
        self.words32 = []

    def apply(self, clock):
        data, edge = self.words
        self.dut.clk1g.value = clock
        self.dut.data16.value = data
        self.dut.edge16.value = edge

    async def cycle(self):
        self.apply(1)
        await Timer(DATA_DELAY_PS, "ps")
        self.fine.append(int(self.dut.fine_out.value))
        # the word register is unknown until the power-on reset
        word = self.dut.u_word_mux.data32.value
        self.words32.append(int(word) if word.is_resolvable else None)
        update = int(self.dut.u_word_mux.update.value)
        if self.queue and (self.launch is not None or update == 0):
            if self.launch is None:
                self.launch = len(self.fine) - 1
            self.words = self.queue.pop(0)
        else:
            self.words = (0, 0)
        self.apply(1)
        await Timer(500 - DATA_DELAY_PS, "ps")
        self.apply(0)
        await Timer(500, "ps")


async def pair_response(dut, edges):
    """Edge that launched a voting pair, edge of the first fine_out change, fine_out from launch."""
    lane = Lane(dut)
    for _ in range(24):
        await lane.cycle()
    pair = [(pack(PAIR[:16]), pack(edges[:16])), (pack(PAIR[16:]), pack(edges[16:]))]
    lane.queue = pair * 2
    for _ in range(16):
        await lane.cycle()
    launch = lane.launch
    before = lane.fine[launch]
    moved = next(index for index in range(launch, len(lane.fine)) if lane.fine[index] != before)
    assert lane.words32[launch + 3] == pack(PAIR), "older word must be in bits 0..15"
    return launch, moved, lane.fine[launch:]


# ----------------------------------------------------------------------------
# cocotb tests
# ----------------------------------------------------------------------------

@cocotb.test()
async def trained_code_from_start(dut):
    dut.clk1g.value = 0
    dut.data16.value = 0
    dut.edge16.value = 0
    await Timer(1, "ns")
    assert int(dut.fine_out.value) == INTEG_INIT >> 8
    lane = Lane(dut)
    for _ in range(12):
        await lane.cycle()
    assert lane.fine == [INTEG_INIT >> 8] * 12
    assert int(dut.u_cdr_filter.integ.value) == INTEG_INIT


@cocotb.test()
async def late_pair_latency(dut):
    # The older half is captured on edge launch+1 and the newer on launch+2,
    # the 32-bit word on launch+3, and the filter takes its unregistered vote
    # on launch+4. Two voting pairs follow each other, and the tracking gear
    # kicks at every second update, so fine moves on launch+4 or launch+6,
    # for one clk1g cycle, and once only.
    launch, moved, run_of_fine = await pair_response(dut, late_edges(PAIR))
    assert moved - launch in (4, 6)
    code = INTEG_INIT >> 8
    assert run_of_fine[:9].count(code + 1) == 1 and set(run_of_fine[:9]) == {code, code + 1}
    assert run_of_fine[moved - launch + 1] == code
    assert int(dut.u_cdr_filter.integ.value) == INTEG_INIT + 2 * KI_TRACK


@cocotb.test()
async def early_pair_latency(dut):
    integ = int(dut.u_cdr_filter.integ.value)
    launch, moved, run_of_fine = await pair_response(dut, early_edges(PAIR))
    assert moved - launch in (4, 6)
    code = integ >> 8
    assert run_of_fine[:9].count(code - 1) == 1 and set(run_of_fine[:9]) == {code, code - 1}
    assert int(dut.u_cdr_filter.integ.value) == integ - 2 * KI_TRACK


def test_lane_loop():
    run("lane_loop", "lane_loop",
        ["arith", "lane_loop", "word_mux", "cdr_pd", "cdr_filter", "reset_sync"],
        "test_lane_loop", tests=3, parameters={"INTEG_INIT": INTEG_INIT})
