#!/usr/bin/env python3
# ============================================================================
# lane.py  transistor lane bench through pads and channel
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Lane constants
# ----------------------------------------------------------------------------

UNIT = 62.5e-12
BIT_RATE = 16e9
RING_TARGET = 4e9
TX_SWING = 0.4          # open-circuit volts per leg, 1.6 Vppd behind 50 ohm
TX_EDGE = 25e-12        # 0-100% ramp, 15 ps 20-80%
SEED = 0x7F             # starts on the run of seven ones
STEP = "1p"
OUTPUT_LOAD = "0.6f"    # logic input pin on every data, edge and clk1g output

BLOCKS = ["spice/frontend.sp", "spice/slicers.sp", "spice/clocking.sp",
          "spice/demux.sp", "spice/rx_analog.sp"]
KIT = "build/kit/cells.sp"
CHANNEL = "build/channel/channel.sp"

BAND_START = 8
FINE_START = 256
FINE_LOW, FINE_HIGH = 16, 1007
PEAK_CODE = 0b0110     # 11 dB of boost at tt for the 15 dB channel
GAIN_CODE = 0b010

SETTLE_A = 5e-9         # first ring run, from rest
SETTLE_B = 3e-9         # second ring run, from the first one's state
MAIN_STOP = 28e-9       # transistor lane
TX_LEAD = 0.4e-9        # earliest pattern start
SKIP_SENT = 16          # bits sent before the comparison starts
MIN_CHECKED = 254
MAX_SIM_BITS = 600


class LaneError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

class Deck:
    def __init__(self, root, header, netlist, workdir, vdd, blocks=None):
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.blocks = blocks or [self.root / block for block in BLOCKS]
        for path in [self.header, self.netlist, *self.blocks,
                     self.root / KIT, self.root / CHANNEL]:
            if not Path(path).is_file():
                raise LaneError(f"missing input {path}")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {path}" for path in self.blocks]
        lines += [f".include {self.root / KIT}", f".include {self.root / CHANNEL}"]
        return lines

    def code_drivers(self, codes):
        """Kit inverters drive every digital input of the analog slice."""
        lines = []
        for net, level in codes.items():
            if isinstance(level, str):
                source = level
            else:
                source = f"dc {0 if level else self.vdd}"
            lines.append(f"vin_{net} in_{net} 0 {source}")
            lines.append(f"xinv_{net} 0 vdd_dig in_{net} {net} INVx1_ASAP7_75t_R")
        return lines

    def transmitter(self, bits, start):
        """Differential NRZ source, 0 V until start, through TX pads and DC blocks."""
        points = [(0.0, 0.0), (start, 0.0)]
        level = 0.0
        for index, bit in enumerate(bits):
            edge = start + index * UNIT
            target = TX_SWING if bit else -TX_SWING
            if target != level:
                points.append((edge + TX_EDGE, target))
                level = target
            points.append((edge + UNIT, target))
        text_p = " ".join(f"{t:.5e} {v:.4f}" for t, v in points)
        text_n = " ".join(f"{t:.5e} {-v:.4f}" for t, v in points)
        return [
            f"vtxp txsp 0 pwl({text_p})",
            f"vtxn txsn 0 pwl({text_n})",
            "rtxp txsp txp 50",
            "rtxn txsn txn 50",
            "ctxp txp 0 200f",
            "ctxn txn 0 200f",
            "cdcp txp chp 100n",
            "cdcn txn chn 100n",
            "xch chp chn rxp rxn channel",
        ]

    def slice(self, codes):
        data = " ".join(f"data{i}" for i in range(16))
        edge = " ".join(f"edge{i}" for i in range(16))
        band = " ".join(f"band{i}" for i in range(3, -1, -1))
        fine = " ".join(f"fine{i}" for i in range(9, -1, -1))
        peak = " ".join(f"ctle_peak{i}" for i in range(3, -1, -1))
        gain = " ".join(f"ctle_gain{i}" for i in range(2, -1, -1))
        lines = [
            f"vrx vdd_rx 0 {self.vdd}",
            f"vdig vdd_dig 0 {self.vdd}",
            f"xrx rxp rxn {data} {edge} clk1g {band} {fine} {peak} {gain} ring_en ctle_en vdd_rx 0 rx_analog",
        ]
        for net in [f"data{i}" for i in range(16)] + [f"edge{i}" for i in range(16)] + ["clk1g"]:
            lines.append(f"cl_{net} {net} 0 {OUTPUT_LOAD}")
        for net in ["rxp", "rxn", "clk1g"] + [f"data{i}" for i in range(16)] \
                + [f"edge{i}" for i in range(16)] + list(codes):
            lines.append(f"cw_{net} {net} 0 {{wire_cap}}")
        lines += self.code_drivers(codes)
        return lines

    def write(self, name, body, stop, raw, ic=None, start=0.0):
        lines = [f"* lane {name}"] + self.includes() + body
        if ic:
            lines += [f".ic {' '.join(ic)}"]
        lines += [
            f".tran {STEP} {stop:.4e} {start:.4e} {STEP}",
            ".control",
            "set filetype=binary",
            "run",
            f"write {raw}",
            "echo lane_run_finished",
            ".endc",
            ".end",
        ]
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path


def codes_for(band, fine, peak=PEAK_CODE, gain=GAIN_CODE, ring_en=1):
    codes = {}
    for bit in range(4):
        codes[f"band{bit}"] = (band >> bit) & 1
    for bit in range(10):
        codes[f"fine{bit}"] = (fine >> bit) & 1
    for bit in range(4):
        codes[f"ctle_peak{bit}"] = (peak >> bit) & 1
    for bit in range(3):
        codes[f"ctle_gain{bit}"] = (gain >> bit) & 1
    codes["ring_en"] = ring_en
    codes["ctle_en"] = 1
    return codes


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def spiceinit(workdir):
    osdi = os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi")
    if not Path(osdi).is_file():
        raise LaneError(f"missing OSDI model {osdi}")
    (Path(workdir) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")


def run_spice(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|singular matrix|timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or problems or "lane_run_finished" not in text:
        detail = "; ".join(problems[:5]) or f"exit {result.returncode}, no completion line"
        raise LaneError(f"ngspice run {deck.name} failed: {detail}")


def ring_edges(waves, first):
    time_axis = waves["time"]
    clock = waves["v(xrx.ck0)"] if "v(xrx.ck0)" in waves else waves["xrx.ck0"]
    edges = measure.crossings(time_axis, clock, clock.min() + 0.5 * np.ptp(clock))
    return edges[edges >= first]


def vector(waves, name):
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise LaneError(f"no vector {name} in the run")


def snapshot(waves, prefixes):
    """.ic entries for every node under the given instances at the last point."""
    entries = []
    for name, values in waves.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or not any(node.startswith(prefix) for prefix in prefixes):
            continue
        entries.append(f"v({node})={values[-1]:.6g}")
    if not entries:
        raise LaneError("no ring or divider node to record")
    return entries


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

def lane(root, header, netlist, workdir, vdd, blocks=None):
    workdir = Path(workdir)
    spiceinit(workdir)
    deck = Deck(root, header, netlist, workdir, vdd, blocks)
    result = {}
    held = [] if blocks else None

    # ring run A from rest, ring_en rising
    band, fine = BAND_START, FINE_START
    codes = codes_for(band, fine)
    codes["ring_en"] = f"pwl(0 {vdd} 50p {vdd} 70p 0)"
    body = deck.transmitter([], 1.0) + deck.slice(codes)
    path = deck.write("ring_a", body, SETTLE_A, "ring_a.raw")
    run_spice(path, workdir / "ring_a.log")
    waves = measure.read_raw(workdir / "ring_a.raw")
    f_a = measure.frequency(ring_edges(waves, SETTLE_A / 2))
    state = snapshot(waves, ["xrx.xck.", "xrx.xdm."])

    # ring runs B: slope of the fine DAC, then the code for the target
    for attempt in range(4):
        step = fine + (64 if fine < 512 else -64)
        codes = codes_for(band, step)
        body = deck.transmitter([], 1.0) + deck.slice(codes)
        path = deck.write("ring_b", body, SETTLE_B, "ring_b.raw", ic=state)
        run_spice(path, workdir / "ring_b.log")
        waves = measure.read_raw(workdir / "ring_b.raw")
        f_b = measure.frequency(ring_edges(waves, SETTLE_B / 4))
        slope = (f_b - f_a) / (step - fine)
        if slope <= 0:
            raise LaneError(f"ring frequency does not rise with the fine code ({slope:.3g} Hz/LSB)")
        chosen = int(round(step + (RING_TARGET - f_b) / slope))
        state = snapshot(waves, ["xrx.xck.", "xrx.xdm."])
        if FINE_LOW <= chosen <= FINE_HIGH:
            break
        band += 1 if chosen > FINE_HIGH else -1
        if not 0 <= band <= 15:
            raise LaneError("no band reaches the target frequency")
        fine, f_a = step, f_b
        codes = codes_for(band, fine)
        body = deck.transmitter([], 1.0) + deck.slice(codes)
        path = deck.write("ring_a", body, SETTLE_B, "ring_a.raw", ic=state)
        run_spice(path, workdir / "ring_a.log")
        waves = measure.read_raw(workdir / "ring_a.raw")
        f_a = measure.frequency(ring_edges(waves, SETTLE_B / 4))
        state = snapshot(waves, ["xrx.xck.", "xrx.xdm."])
    else:
        raise LaneError("fine code search did not converge")
    chosen = min(max(chosen, 0), 1023)
    predicted = f_b + slope * (chosen - step)
    edges_b = ring_edges(waves, SETTLE_B / 4)
    last_edge = edges_b[-1] - waves["time"][-1]
    result.update(band=band, fine=chosen, ring_slope_pct=100 * slope / RING_TARGET,
                  ring_predicted_ghz=predicted / 1e9)

    # front-end delay from a short pattern through the same deck's front end
    delay = frontend_delay(deck, workdir, vdd)

    # pattern start so that eye centres meet the data clocks
    first_edge = last_edge + 1.0 / predicted
    while first_edge < TX_LEAD + delay:
        first_edge += 1.0 / predicted
    start = first_edge - delay
    count = int(np.ceil((MAIN_STOP - start) / UNIT))
    sent = measure.prbs7(count, SEED)

    codes = codes_for(band, chosen)
    body = deck.transmitter(sent, start) + deck.slice(codes)
    path = deck.write("lane", body, MAIN_STOP, "lane.raw", ic=state)
    run_spice(path, workdir / "lane.log")
    waves = measure.read_raw(workdir / "lane.raw")
    result.update(judge(waves, sent, start, vdd))
    result["tx_start_ns"] = start * 1e9
    result["simulated_bits"] = (SETTLE_A + SETTLE_B + MAIN_STOP) / UNIT
    return result


def frontend_delay(deck, workdir, vdd):
    """TX launch to eye centre at the slicer input, from a front-end-only run."""
    bits = measure.prbs7(96, 0x25)
    codes = {f"ctle_peak{b}": (PEAK_CODE >> b) & 1 for b in range(4)}
    codes.update({f"ctle_gain{b}": (GAIN_CODE >> b) & 1 for b in range(3)})
    codes["ctle_en"] = 1
    peak = " ".join(f"ctle_peak{i}" for i in range(3, -1, -1))
    gain = " ".join(f"ctle_gain{i}" for i in range(2, -1, -1))
    body = deck.transmitter(bits, 0.2e-9) + [
        f"vrx vdd_rx 0 {vdd}",
        f"vdig vdd_dig 0 {vdd}",
        f"xfe rxp rxn slp sln {peak} {gain} ctle_en vdd_rx 0 frontend",
        "vck ckh 0 0",
        "xsl slp sln ckh ckh ckh ckh ckh ckh ckh ckh d0 d1 d2 d3 e0 e1 e2 e3 vdd_rx 0 slicers",
        "cw_slp slp 0 {wire_cap}",
        "cw_sln sln 0 {wire_cap}",
    ] + deck.code_drivers(codes)
    stop = 0.2e-9 + len(bits) * UNIT
    path = deck.write("frontend", body, stop, "frontend.raw")
    run_spice(path, workdir / "frontend.log")
    waves = measure.read_raw(workdir / "frontend.raw")
    value = vector(waves, "slp") - vector(waves, "sln")
    centre = measure.bit_centres(waves["time"], value, 0.2e-9, UNIT, bits)
    return centre - 0.2e-9


def judge(waves, sent, start, vdd):
    time_axis = waves["time"]
    threshold = vdd / 2
    outputs = [vector(waves, f"data{i}") for i in range(16)]
    clock = vector(waves, "clk1g")
    edges, received = measure.word_stream(time_axis, clock, outputs, threshold,
                                          first=start + 2e-9)
    delay, errors, checked = measure.align_and_compare(received, sent, SKIP_SENT, MIN_CHECKED)

    # compared span in time, for eye, power and drift
    first_bit = max(SKIP_SENT, -delay)
    last_bit = min(len(sent), len(received) - delay) - 1
    first_time = start + first_bit * UNIT
    last_time = start + (last_bit + 1) * UNIT

    value = vector(waves, "xrx.slp") - vector(waves, "xrx.sln")
    window = (time_axis >= first_time) & (time_axis <= last_time + 20 * UNIT)
    centre = measure.bit_centres(time_axis[window], value[window], first_time, UNIT,
                                 sent[first_bit:last_bit + 1], search=64)
    latency = centre - first_time
    count = last_bit + 1 - first_bit - int(np.ceil(latency / UNIT)) - 1
    phase, opening = measure.eye_opening(time_axis, value, centre, UNIT,
                                         sent[first_bit:first_bit + count])
    height, width, best = measure.eye_height_width(phase, opening)

    ck0 = vector(waves, "xrx.ck0")
    ring = measure.crossings(time_axis, ck0, threshold)
    ring = ring[(ring >= first_time + latency) & (ring <= last_time)]
    drift = measure.phase_drift(ring, centre, UNIT)
    sampling = float(np.angle(np.mean(np.exp(2j * np.pi * (ring[:4] - centre) / UNIT))) / (2 * np.pi))

    current = -vector(waves, "i(vrx)") if "i(vrx)" in waves else -waves["vrx#branch"]
    energy = measure.energy_per_bit(time_axis, current, vdd, first_time, last_time, BIT_RATE)
    mean_diff = measure.mean_over(time_axis, value, first_time + latency, last_time)
    return {
        "bit_errors": errors,
        "bits_checked": checked,
        "latency_bits": delay,
        "eye_height_mv": 1e3 * height,
        "eye_width_ui": width,
        "eye_best_phase_ui": best,
        "sampling_phase_ui": sampling,
        "phase_drift_ui": drift,
        "ring_ghz": measure.frequency(ring) / 1e9,
        "energy_pj_per_bit": energy,
        "slicer_mean_diff_mv": 1e3 * mean_diff,
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--blocks", nargs="*", help="block files in place of the project's")
    args = parser.parse_args(argv)
    started = time.process_time()
    root = Path.cwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"lane: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        result = lane(root, header, netlist, workdir, vdd,
                      [Path(b).resolve() for b in args.blocks] if args.blocks else None)
    except (LaneError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_seconds"] = children.ru_utime + children.ru_stime + time.process_time() - started
    if result["simulated_bits"] > MAX_SIM_BITS:
        print(f"lane: {result['simulated_bits']:.0f} simulated bits exceed {MAX_SIM_BITS}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
