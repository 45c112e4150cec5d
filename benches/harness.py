# ============================================================================
# harness.py  cocotb harness closing rx_logic around the slice model
# ============================================================================

import bisect
import fcntl
import hashlib
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = Path(__file__).resolve().parent
for folder in (str(ROOT), str(BENCHES)):
    if folder not in sys.path:
        sys.path.insert(0, folder)

import cocotb  # noqa: E402
from model.ring import RING_NOISE_SEED  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

TOP = "rx_logic"
RING_TARGET = 4e9
REFCLK_PS = 2000
DATA_DELAY_PS = 100         # data16 and edge16 after the clk1g rising edge
RESET_RELEASE_PS = 100_500  # off the refclk edges
SAMPLE_PS = 20_000          # trace and stop checks
WINDOW_PS = 2_000_000       # frequency and dither averages
STATE_PATH = ("u_sequencer", "state")
INTEG_PATH = ("u_cdr_filter", "integ")
TRACKING_STATES = (4, 5, 6)  # TRACK, CTLE and RUN, the tracking gear
MEASURE_CEILING_PS = 2_000  # a measured cycle's time allowance, twice a clk1g period

ADDRESS = {"ctrl": 0x00, "status": 0x01, "band": 0x02, "fine": 0x03, "ctle": 0x04,
           "prbs_err": 0x05, "lock_time": 0x06, "peak_set": 0x07, "scratch": 0x08,
           "id": 0x3F}

OUTPUTS = ["reg_rdata", "word", "word_clk", "locked", "train_fail", "band", "fine",
           "ctle_peak", "ctle_gain", "ring_en", "ctle_en"]

TIMEOUT_PARAMETERS = ["BIAS_CYCLES", "FREQ_TIMEOUT", "ACQ_TIMEOUT", "TRACK_CYCLES",
                      "CTLE_TIMEOUT", "RUN_TIMEOUT"]

DEFAULT_STOP = {"max_us": 60.0, "after_lock_us": 2.0, "after_fail_us": 1.0}
SJ_HZ = 20e6                # of a case that gives an SJ amplitude alone


class HarnessError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Model set-up
# ----------------------------------------------------------------------------

def load_params(path=None):
    """The block parameters from a file, or the typed-in set when path is None."""
    from model import params as block_params
    if path is None:
        return block_params.synthetic()
    if not Path(path).is_file():
        raise HarnessError(f"missing parameter file {path}")
    return block_params.load(path)


def ring_table(params):
    table = np.asarray(params["ring"]["frequency_hz"], dtype=float)
    if table.shape != (16, 1024):
        raise HarnessError(f"ring table has shape {table.shape}, expected 16 x 1024")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise HarnessError("ring table holds a value that is not a positive frequency")
    return table


def local_step_pct(table, band=8, fine=256):
    """Fine step at one code, % of the frequency there."""
    return float((table[band, fine + 1] - table[band, fine - 1]) / (2 * table[band, fine]) * 100)


def scale_fine_step(params, step_pct, pivot=256):
    """Copy of params whose fine step at band 8, fine 256 is step_pct.

    Every band's curve is raised to one power about its own pivot code, so the
    band search's frequencies at the pivot stay where they were.
    """
    table = ring_table(params)
    factor = step_pct / local_step_pct(table)
    anchor = table[:, pivot:pivot + 1]
    scaled = anchor * np.exp(factor * np.log(table / anchor))
    result = json.loads(json.dumps(params))
    result["ring"]["frequency_hz"] = scaled.tolist()
    if "dac_step_pct" in result["ring"]:
        result["ring"]["dac_step_pct"] = result["ring"]["dac_step_pct"] * factor
    return result


def open_band_gap(params, scale, gap):
    """Copy of params with every band from gap["band"] up raised together.

    The raised bands put their lowest one at ratio x target at fine 256 once
    the table is scaled by scale, which opens a gap below it.
    """
    table = ring_table(params)
    band = int(gap["band"])
    factor = float(gap["ratio"]) * RING_TARGET / (scale * table[band, 256])
    if factor < 1:
        raise HarnessError(f"band gap at band {band} would overlap the band below")
    table[band:] *= factor
    result = json.loads(json.dumps(params))
    result["ring"]["frequency_hz"] = table.tolist()
    return result


def ring_scale_for(table, anchor):
    """Scale that puts the ring at ratio x target at (band, fine); band None is the table's top."""
    ratio = float(anchor["ratio"])
    if anchor.get("band") is None:
        reference = float(np.max(table))
    else:
        reference = float(table[int(anchor["band"]), int(anchor["fine"])])
    return ratio * RING_TARGET / reference


START_ANCHOR = {"above": {"band": 8, "fine": 256, "ratio": 1.1},
                "below": {"band": 8, "fine": 256, "ratio": 0.9}}


def make_model(case):
    """SliceModel of a case and the parameters it was built from."""
    from model.slice import SliceModel

    options = case.get("model", {})
    params = load_params(case.get("params"))
    if options.get("fine_step_pct") is not None:
        params = scale_fine_step(params, options["fine_step_pct"])
    table = ring_table(params)
    if options.get("start") == "measured":
        scale = 1.0
    else:
        anchor = options.get("anchor") or START_ANCHOR[options.get("start", "above")]
        scale = ring_scale_for(table, anchor)
    if options.get("band_gap") is not None:
        params = open_band_gap(params, scale, options["band_gap"])

    trace = None
    if options.get("trace_length_scale") is not None:
        from model.channel import default_trace
        base = default_trace()
        trace = replace(base, length=base.length * float(options["trace_length_scale"]))

    model = SliceModel(params,
                       tx_ppm=float(options.get("tx_ppm", 300.0)),
                       ring_scale=scale,
                       offsets_mv=tuple(options.get("offsets_mv", (0.0,) * 8)),
                       idle=bool(options.get("idle", False)),
                       noise_mv=float(options.get("noise_mv", 1.0)),
                       sj_ui=float(options.get("sj_uipp", 0.0)),
                       sj_hz=float(options.get("sj_hz", SJ_HZ)),
                       trace=trace,
                       seed=int(options.get("seed", 1)),
                       ring_noise=bool(options.get("ring_noise", True)),
                       ring_seed=int(options.get("ring_seed", RING_NOISE_SEED)))
    return model, scale


# ----------------------------------------------------------------------------
# Signal access
# ----------------------------------------------------------------------------

def handle(dut, path):
    node = dut
    for name in path:
        try:
            node = getattr(node, name)
        except AttributeError as error:
            raise HarnessError(f"{TOP} has no {'.'.join(path)}") from error
    return node


def unknown_bits(value):
    return sum(1 for bit in str(value) if bit not in "01")


def as_int(value, default=None):
    try:
        return int(str(value), 2)
    except ValueError:
        return default


def trained_phase(model):
    """Circular mean of the model's sampling phase over its last 2 us, nan before any cycle."""
    try:
        return model.trained_phase(WINDOW_PS * 1e-12)
    except ValueError:
        return float("nan")


def top_parameters(dut, names=TIMEOUT_PARAMETERS):
    """Time-out parameters of the top that the simulator exposes, refclk cycles."""
    found = {}
    for name in names:
        try:
            found[name] = int(getattr(dut, name).value)
        except (AttributeError, TypeError, ValueError):
            continue
    return found


def figure_text(value):
    """A figure as printed after 'name = '; an unmeasured one is nan."""
    if value is None:
        return "nan"
    if isinstance(value, (bool, np.bool_)):
        return str(int(value))
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def first_after(times, start):
    if start is None:
        return None
    return next((time for time in times if time >= start), None)


def word_int(bits):
    """A 16-bit word given as an int or as bits with bit 0 first."""
    if isinstance(bits, (int, np.integer)):
        return int(bits) & 0xFFFF
    word = 0
    for index, bit in enumerate(np.asarray(bits).reshape(-1)[:16]):
        word |= (int(bit) & 1) << index
    return word


# ----------------------------------------------------------------------------
# Figures over the last window
# ----------------------------------------------------------------------------

def window_figures(times_ps, periods_s, phases_ui, fines, tx_hz, end_ps, window_ps=WINDOW_PS):
    """Ring frequency against the transmitter and phase peak-to-peak, clk1g cycles in the window.

    The ring runs at four clk1g periods a ring period and the transmitter at
    four bits a ring period. The phase is unwrapped before its peak-to-peak.
    """
    times = np.asarray(times_ps, dtype=np.int64)
    mask = times >= end_ps - window_ps
    periods = np.asarray(periods_s, dtype=float)[mask] if len(times) else np.zeros(0)
    if len(periods) < 2:
        return {"freq_error_pct": float("nan"), "freq_offset_pct": float("nan"),
                "ring_hz": float("nan"), "dither_uipp": float("nan"),
                "phase_mean_ui": float("nan"), "fine_min": None, "fine_max": None,
                "window_cycles": int(len(periods))}
    phases = np.asarray(phases_ui, dtype=float)[mask]
    codes = np.asarray(fines)[mask]
    ring_hz = 4 * len(periods) / float(np.sum(periods))
    offset = (ring_hz / (tx_hz / 4) - 1) * 100
    unwrapped = np.unwrap(phases * 2 * math.pi) / (2 * math.pi)
    return {"freq_error_pct": abs(offset), "freq_offset_pct": offset, "ring_hz": ring_hz,
            "dither_uipp": float(np.ptp(unwrapped)), "phase_mean_ui": float(np.mean(unwrapped)),
            "fine_min": int(np.min(codes)), "fine_max": int(np.max(codes)),
            "window_cycles": int(len(periods))}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, dut, case, model=None):
        from cocotb.triggers import Event

        self.dut = dut
        self.case = case
        self.model = model
        self.stop = dict(DEFAULT_STOP, **case.get("stop", {}))
        self.actions = list(case.get("actions", []))
        self.done = Event()

        self.releases = []
        self.resets = []
        self.lock_rises = []
        self.lock_falls = []
        self.fail_rises = []
        self.states = []
        self.trace = []
        self.reads = []
        self.actions_done = []
        self.data_starts = []
        self.cycles_time = []
        self.cycles_period = []
        self.cycles_phase = []
        self.cycles_sj = []
        self.cycles_fine = []
        self.unknown_code_cycles = 0
        self.ring_starts = 0
        self.measure_start = None
        self.measure_from = None
        self.measure_index = None

    # ---- time ----------------------------------------------------------------

    @staticmethod
    def now_ps():
        from cocotb.simtime import get_sim_time
        return int(get_sim_time("step"))

    def since_release_us(self, time_ps=None):
        time_ps = self.now_ps() if time_ps is None else time_ps
        return (time_ps - self.releases[-1]) * 1e-6 if self.releases else float("nan")

    # ---- clocks and reset -------------------------------------------------------

    async def reset(self, width_ps):
        from cocotb.triggers import Timer
        self.dut.rst_n.value = 0
        self.resets.append(self.now_ps())
        await Timer(width_ps, "step")
        self.dut.rst_n.value = 1
        self.releases.append(self.now_ps())

    async def ring(self):
        """clk1g and the slicer words from the model, one call a clk1g cycle."""
        from cocotb.triggers import Timer

        dut = self.dut
        band, fine = dut.band, dut.fine
        peak, gain = dut.ctle_peak, dut.ctle_gain
        ring_en, ctle_en = dut.ring_en, dut.ctle_en
        model = self.model
        dut.clk1g.value = 0
        dut.data16.value = 0
        dut.edge16.value = 0

        while True:
            if as_int(ring_en.value, 0) == 0:
                await self.stopped()
                continue

            # exact edge times kept in seconds, rounded to the 1 ps grid each edge
            self.ring_starts += 1
            start_ps = self.now_ps()
            elapsed_s = 0.0
            running = True
            while running:
                rise_ps = start_ps + round(elapsed_s * 1e12)
                wait = rise_ps - self.now_ps()
                if wait > 0:
                    await Timer(wait, "step")
                if as_int(ring_en.value, 0) == 0:
                    break
                dut.clk1g.value = 1
                await Timer(DATA_DELAY_PS, "step")

                codes = [band.value, fine.value, peak.value, gain.value,
                         ring_en.value, ctle_en.value]
                numbers = [as_int(code) for code in codes]
                if None in numbers:
                    self.unknown_code_cycles += 1
                    numbers = [0 if number is None else number for number in numbers]
                if numbers[4] == 0:
                    running = False
                period_s, data, edge = model.cycle(*numbers)
                dut.data16.value = word_int(data)
                dut.edge16.value = word_int(edge)

                if not running:
                    await Timer(500 - DATA_DELAY_PS, "step")
                    dut.clk1g.value = 0
                    break

                self.cycles_time.append(rise_ps)
                self.cycles_period.append(period_s)
                self.cycles_phase.append(float(model.phase_ui))
                self.cycles_sj.append(float(model.sj_phase_ui))
                self.cycles_fine.append(numbers[1])

                fall_ps = start_ps + round((elapsed_s + period_s / 2) * 1e12)
                wait = fall_ps - self.now_ps()
                await Timer(max(wait, 1), "step")
                dut.clk1g.value = 0
                elapsed_s += period_s

    async def stopped(self):
        """clk1g low for the model's stopped period or until ring_en rises."""
        from cocotb.triggers import First, RisingEdge, Timer

        dut = self.dut
        dut.clk1g.value = 0
        dut.data16.value = 0
        dut.edge16.value = 0
        numbers = [as_int(dut.band.value, 0), as_int(dut.fine.value, 0),
                   as_int(dut.ctle_peak.value, 0), as_int(dut.ctle_gain.value, 0), 0,
                   as_int(dut.ctle_en.value, 0)]
        period_s = self.model.cycle(*numbers)[0]
        await First(RisingEdge(dut.ring_en), Timer(max(round(period_s * 1e12), 1), "step"))

    # ---- register bus ------------------------------------------------------------

    async def write(self, address, data):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data & 0xFFFF
        dut.reg_wen.value = 1
        await FallingEdge(dut.refclk)
        dut.reg_wen.value = 0

    async def read(self, address):
        """Works for combinational and for registered read data."""
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.reg_addr.value = address
        await FallingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        return as_int(dut.reg_rdata.value)

    # ---- monitors ------------------------------------------------------------------

    async def watch(self, signal, rises, falls=None):
        previous = as_int(signal.value)
        while True:
            await signal.value_change
            level = as_int(signal.value)
            if level == 1 and previous != 1:
                rises.append(self.now_ps())
            elif level == 0 and previous == 1 and falls is not None:
                falls.append(self.now_ps())
            previous = level

    async def sample(self):
        """Trace every 20 ns, state changes and the stop conditions."""
        from cocotb.triggers import Timer
        dut = self.dut
        state = handle(dut, STATE_PATH)
        stop = self.stop
        last_state = None
        while True:
            await Timer(SAMPLE_PS, "step")
            now = self.now_ps()
            code = as_int(state.value, -1)
            if code != last_state:
                self.states.append((now, code))
                last_state = code
            phase = float(self.model.phase_ui) if self.model is not None else 0.0
            self.trace.append((now * 1e-6, as_int(dut.fine.value, -1), phase, code))
            if not self.releases:
                continue
            if stop.get("measure_cycles"):
                if self.measured(now):
                    break
                continue
            if self.since_release_us(now) >= stop["max_us"]:
                break
            if self.pending_actions():
                continue

            last_action = self.actions_done[-1] if self.actions_done else self.releases[-1]
            rises = [time for time in self.lock_rises if time >= last_action]
            if (rises and as_int(dut.locked.value) == 1
                    and (now - rises[-1]) * 1e-6 >= stop["after_lock_us"]):
                break
            fails = [time for time in self.fail_rises if time >= self.releases[-1]]
            if (stop["after_fail_us"] is not None and fails
                    and (now - fails[0]) * 1e-6 >= stop["after_fail_us"]):
                break
        self.done.set()

    def measured(self, now):
        """True once measure_cycles clk1g cycles have run from the start of the measurement.

        The measurement starts at the first lock after release. Where locked
        has not risen by max_us, it starts where the tracking gear was first
        entered, or at max_us where it never was, so a run that can't lock
        still ends with its figures.
        """
        stop = self.stop
        release = self.releases[0]
        if self.measure_start is None:
            rises = [time for time in self.lock_rises if time >= release]
            tracking = [time for time, code in self.states
                        if time >= release and code in TRACKING_STATES]
            if rises:
                self.measure_start, self.measure_from = rises[0], "lock"
            elif self.since_release_us(now) >= stop["max_us"]:
                if tracking:
                    self.measure_start, self.measure_from = tracking[0], "tracking"
                else:
                    self.measure_start, self.measure_from = now, "acquisition"
            else:
                return False
            self.measure_index = bisect.bisect_left(self.cycles_time, self.measure_start)
        cycles = len(self.cycles_time) - self.measure_index
        ceiling = self.measure_start + stop["measure_cycles"] * MEASURE_CEILING_PS
        return cycles >= stop["measure_cycles"] or now >= ceiling

    def pending_actions(self):
        return len(self.actions_done) < len(self.actions)

    # ---- actions ------------------------------------------------------------------------

    def anchor_ps(self, action):
        after = action.get("after", "release")
        if after == "release":
            return self.releases[0] if self.releases else None
        if after == "lock":
            return self.lock_rises[0] if self.lock_rises else None
        if after == "previous":
            return self.actions_done[-1] if self.actions_done else None
        raise HarnessError(f"unknown action anchor {after!r}")

    async def act(self):
        from cocotb.triggers import Timer
        for action in self.actions:
            while True:
                anchor = self.anchor_ps(action)
                if anchor is not None:
                    due = anchor + round(action.get("at_us", 0.0) * 1e6)
                    if self.now_ps() >= due:
                        break
                    await Timer(min(due - self.now_ps(), SAMPLE_PS), "step")
                else:
                    await Timer(SAMPLE_PS, "step")
            await self.perform(action)
            self.actions_done.append(self.now_ps())

    async def perform(self, action):
        kind = action["do"]
        if kind == "data":
            self.model.idle = False
            self.data_starts.append(self.now_ps())
        elif kind == "idle":
            self.model.idle = True
        elif kind == "reset":
            await self.reset(round(action.get("width_ns", 100.0) * 1e3))
        elif kind == "write":
            await self.write(action["address"], action["data"])
        elif kind == "probe":
            value = as_int(getattr(self.dut, action["port"]).value)
            self.reads.append({"label": action.get("label", action["port"]), "port": action["port"],
                               "value": value, "time_us": self.since_release_us()})
        elif kind == "read":
            value = await self.read(action["address"])
            self.reads.append({"label": action.get("label", ""), "address": action["address"],
                               "value": value, "time_us": self.since_release_us()})
        else:
            raise HarnessError(f"unknown action {kind!r}")

    # ---- figures ---------------------------------------------------------------------------

    async def finish(self):
        dut = self.dut
        end_ps = self.now_ps()
        result = {"end_us": self.since_release_us(end_ps)}
        result.update(window_figures(self.cycles_time, self.cycles_period, self.cycles_phase,
                                     self.cycles_fine, float(self.model.tx_hz), end_ps))

        integ = as_int(handle(dut, INTEG_PATH).value)
        result.update({
            "band": as_int(dut.band.value), "fine": as_int(dut.fine.value),
            "peak": as_int(dut.ctle_peak.value), "gain": as_int(dut.ctle_gain.value),
            "locked": as_int(dut.locked.value), "train_fail_pin": as_int(dut.train_fail.value),
            "integ": integ,
            "integ_code": None if integ is None else integ >> 8,
            "frac": None if integ is None else integ & 0xFF,
            "phase_ui": trained_phase(self.model),
            "phase_end_ui": float(self.model.phase_ui),
            "tx_hz": float(getattr(self.model, "tx_hz", float("nan"))),
            "ring_model_hz": float(getattr(self.model, "ring_hz", float("nan")) or float("nan")),
        })

        status = await self.read(ADDRESS["status"])
        result["status"] = status
        if status is not None:
            result.update({"locked_reg": status & 1, "train_fail": (status >> 1) & 1,
                           "fail_code": (status >> 2) & 7, "flag_end": (status >> 5) & 1,
                           "flag_timeout": (status >> 6) & 1, "state": (status >> 8) & 15})
        result["fine_searched"] = await self.read(ADDRESS["fine"])
        result["band_reg"] = await self.read(ADDRESS["band"])
        lock_time = await self.read(ADDRESS["lock_time"])
        result["lock_time_reg_us"] = None if lock_time is None else lock_time * 8 * REFCLK_PS * 1e-6

        release = self.releases[-1] if self.releases else None
        result["releases_us"] = [time * 1e-6 for time in self.releases]
        result["resets_us"] = [time * 1e-6 for time in self.resets]
        result["lock_rises_us"] = [time * 1e-6 for time in self.lock_rises]
        result["lock_falls_us"] = [time * 1e-6 for time in self.lock_falls]
        result["fail_rises_us"] = [time * 1e-6 for time in self.fail_rises]
        result["data_starts_us"] = [time * 1e-6 for time in self.data_starts]
        result["actions_us"] = [time * 1e-6 for time in self.actions_done]
        lock = first_after(self.lock_rises, release)
        fail = first_after(self.fail_rises, release)
        result["lock_us"] = None if lock is None else (lock - release) * 1e-6
        result["train_fail_us"] = None if fail is None else (fail - release) * 1e-6
        result["states"] = [(time * 1e-6, code) for time, code in self.states]
        result["trace"] = self.trace
        result["reads"] = self.reads
        result["rtl_parameters"] = top_parameters(dut)
        result["unknown_code_cycles"] = self.unknown_code_cycles
        result["ring_starts"] = self.ring_starts
        if self.measure_start is not None:
            result["measure_from"] = self.measure_from
            result["measure_start_us"] = self.since_release_us(self.measure_start)
            result["measure_start_ps"] = self.measure_start
            result["measure_cycles"] = len(self.cycles_time) - self.measure_index
        return result

    # ---- whole run -----------------------------------------------------------------------------

    async def run(self):
        from cocotb.clock import Clock
        from cocotb.triggers import Timer

        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_wen.value = 0
        dut.clk1g.value = 0
        dut.data16.value = 0
        dut.edge16.value = 0
        Clock(dut.refclk, REFCLK_PS, "step").start(start_high=False)
        self.resets.append(0)

        cocotb.start_soon(self.watch(dut.locked, self.lock_rises, self.lock_falls))
        cocotb.start_soon(self.watch(dut.train_fail, self.fail_rises))
        cocotb.start_soon(self.ring())
        await Timer(RESET_RELEASE_PS, "step")
        dut.rst_n.value = 1
        self.releases.append(self.now_ps())

        sampler = cocotb.start_soon(self.sample())
        actor = cocotb.start_soon(self.act())
        await self.done.wait()
        actor.cancel()
        sampler.cancel()
        return await self.finish()


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
# Every input is driven from time 0 and rst_n is low. Unknown output bits are
# counted during reset and after release, once with clk1g held low and once
# with clk1g running free at 1 GHz, reading every register address as well.

async def reset_check(dut, clk1g_running, release_ps=RESET_RELEASE_PS, after_ps=2_000_000):
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, Timer

    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_wen.value = 0
    dut.clk1g.value = 0
    dut.data16.value = 0
    dut.edge16.value = 0
    Clock(dut.refclk, REFCLK_PS, "step").start(start_high=False)
    if clk1g_running:
        Clock(dut.clk1g, 1000, "step").start(start_high=False)

    def scan():
        return {name: unknown_bits(getattr(dut, name).value) for name in OUTPUTS}

    def union(first, second):
        return {name: max(first.get(name, 0), second.get(name, 0)) for name in OUTPUTS}

    await Timer(release_ps // 2, "step")
    during = scan()
    await Timer(release_ps - release_ps // 2, "step")
    during = union(during, scan())
    dut.rst_n.value = 1

    after = {}
    for wait in (100_000, after_ps):
        await Timer(wait, "step")
        after = union(after, scan())
    for address in sorted(ADDRESS.values()):
        await FallingEdge(dut.refclk)
        dut.reg_addr.value = address
        await FallingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        after = union(after, {"reg_rdata": unknown_bits(dut.reg_rdata.value)})
    return {"clk1g_running": int(clk1g_running),
            "unknown_during_reset": sum(during.values()),
            "unknown_after_release": sum(after.values()),
            "unknown_ports_during": {name: count for name, count in during.items() if count},
            "unknown_ports_after": {name: count for name, count in after.items() if count}}


# ----------------------------------------------------------------------------
# cocotb entry
# ----------------------------------------------------------------------------

@cocotb.test()
async def run_case(dut):
    case = json.loads(Path(os.environ["RX_CASE"]).read_text())
    if case.get("kind") == "reset":
        result = await reset_check(dut, bool(case.get("clk1g_running", False)))
    else:
        model, scale = make_model(case)
        bench = Bench(dut, case, model)
        result = await bench.run()
        result["ring_scale"] = scale
        if case.get("cycles_file"):
            np.savez_compressed(case["cycles_file"], time_ps=np.asarray(bench.cycles_time),
                                period_s=np.asarray(bench.cycles_period),
                                phase_ui=np.asarray(bench.cycles_phase),
                                sj_ui=np.asarray(bench.cycles_sj),
                                fine=np.asarray(bench.cycles_fine))
    result["name"] = case.get("name", "")
    Path(case["result"]).write_text(json.dumps(result))


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

# build arguments by simulator
BUILD_ARGS = {"icarus": ["-g2012"], "verilator": []}
SHARED_BUILDS = "logic_builds"   # folder of one signoff run where its benches share the builds


def build_folder(workdir, simulator):
    return Path(workdir) / ("sim_build" if simulator == "icarus" else f"sim_build_{simulator}")


def rtl_sources(rtl=None):
    folder = Path(rtl) if rtl else ROOT / "rtl"
    sources = sorted(folder.glob("*.sv"))
    if not sources:
        raise HarnessError(f"no SystemVerilog sources in {folder}")
    return sources


def shared_builds(workdir):
    """The folder where the benches of one signoff run share their builds, or None.

    signoff gives each bench RUN/spec/BENCH/CORNER, and the benches' runs lie
    below it; outside such a folder every run builds for itself.
    """
    for folder in Path(workdir).resolve().parents:
        if folder.name == "spec":
            return folder.parent / SHARED_BUILDS
    return None


def build_key(sources, simulator):
    """A digest of what a build reads: the simulator, its arguments, and each source's name and text."""
    digest = hashlib.sha256(f"{simulator} {' '.join(BUILD_ARGS[simulator])} "
                            f"cocotb {cocotb.__version__}\0".encode())
    for source in sources:
        digest.update(Path(source).name.encode() + b"\0" + Path(source).read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def build(workdir, rtl=None, simulator="icarus"):
    """Build of rx_logic for the simulator; returns the runner and its build folder.

    Inside a signoff run the build is made once for every run of the same
    sources, under a lock, in the run's shared folder: a Verilator build
    takes about 45 CPU seconds. A later run builds again into that folder
    without forcing, which finds the build up to date (Verilator skips
    identical sources, Icarus an output newer than its sources) and sets up
    the runner in a fraction of a second. Elsewhere the build goes in its own
    folder of workdir.
    """
    from cocotb_tools.runner import get_runner

    if simulator not in BUILD_ARGS:
        raise HarnessError(f"simulator must be one of {', '.join(BUILD_ARGS)}, not {simulator!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources(rtl)
    shared = shared_builds(workdir)
    if shared is None:
        return _build(get_runner(simulator), sources, simulator,
                      build_folder(workdir, simulator), workdir / "build.log", True)
    shared.mkdir(parents=True, exist_ok=True)
    folder = shared / f"{simulator}_{build_key(sources, simulator)}"
    with open(folder.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "built"
        made = not done.is_file()
        runner, folder = _build(get_runner(simulator), sources, simulator, folder,
                                workdir / "build.log", made)
        if made:
            done.write_text("built\n")
    return runner, folder


def _build(runner, sources, simulator, folder, log, always):
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_args=BUILD_ARGS[simulator],
                     timescale=("1ns", "1ps"), build_dir=folder, log_file=log, always=always)
    except (SystemExit, Exception) as error:
        tail = log.read_text(errors="replace")[-2000:] if log.is_file() else ""
        raise HarnessError(f"{simulator} build failed in {folder}: {error}\n{tail}") from error
    return runner, folder


def simulate(case, workdir, rtl=None, simulator="icarus"):
    """Build and run one case in workdir; returns the measured dict.

    Verilator has two-state logic, so the reset case, which counts unknown
    outputs, runs on Icarus only.
    """
    from cocotb_tools.check_results import get_results

    if case.get("kind") == "reset" and simulator != "icarus":
        raise HarnessError(f"the reset case needs four-state logic, which {simulator} lacks")
    workdir = Path(workdir).resolve()
    runner, build_dir = build(workdir, rtl, simulator)
    case = dict(case, result=str(workdir / "result.json"))
    if case.get("params") is not None:
        case["params"] = str(Path(case["params"]).resolve())
    case_file = workdir / "case.json"
    case_file.write_text(json.dumps(case, indent=1))
    result_file = Path(case["result"])
    result_file.unlink(missing_ok=True)

    # cocotb rewrites the asserts of every module imported after it starts,
    # NumPy's and scikit-rf's as well, which costs about 5 s a run
    environment = {"RX_CASE": str(case_file), "COCOTB_REWRITE_ASSERTION_FILES": ""}
    try:
        runner.test(test_module="harness", hdl_toplevel=TOP,
                    build_dir=build_dir,
                    test_dir=workdir, extra_env=environment,
                    log_file=workdir / "sim.log",
                    results_xml=str(workdir / "results.xml"))
    except SystemExit as error:
        raise HarnessError(f"simulation of {case.get('name')} exited with {error.code}; "
                           f"see {workdir / 'sim.log'}") from error

    results_xml = workdir / "results.xml"
    try:
        tests, failed = get_results(results_xml)
    except (RuntimeError, ElementTree.ParseError, OSError) as error:
        raise HarnessError(f"no cocotb results for {case.get('name')} in {workdir}") from error
    if tests != 1 or failed or not result_file.is_file():
        tail = (workdir / "sim.log").read_text(errors="replace")[-3000:]
        raise HarnessError(f"case {case.get('name')} did not finish in {workdir}\n{tail}")
    return json.loads(result_file.read_text())
