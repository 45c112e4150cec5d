#!/usr/bin/env python3
# ============================================================================
# lane.py  transistor lane bench through pads and channel
# ============================================================================

import argparse
import json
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
MAX_STEP = "2p"       # 4 ps stalls the channel's first steps
OUTPUT_LOAD = "0.6f"    # logic input pin on every data, edge and clk1g output

BLOCKS = ["spice/frontend.sp", "spice/slicers.sp", "spice/clocking.sp",
          "spice/demux.sp", "spice/rx_analog.sp"]
KIT = "build/kit/cells.sp"
CHANNEL = "build/channel/channel.sp"

BAND_START = 8
FINE_START = 256
FINE_LOW, FINE_HIGH = 16, 1007
FINE_GUESS = 0.0002     # design step of the fine DAC per LSB, for the first guess
FINE_PROBE = 16         # least code distance of the slope measurement
PEAK_CODE = 0b0110      # 11 dB of boost at tt for the 15 dB channel
GAIN_CODE = 0b010

SETTLE_A = 5e-9         # first ring run, from rest
SETTLE_B = 5e-9         # later ring runs, from the previous state
MAIN_STOP = 25e-9       # transistor lane, shortened after a band move
TX_LEAD = 0.4e-9        # earliest pattern start
SKIP_SENT = 16          # bits sent before the comparison starts
MIN_CHECKED = 254
MAX_SIM_BITS = 600

# differential start of the ring, volts on its stage outputs
RING_START = {"p1": 0.0, "n1": 0.3, "p2": 0.3, "n2": 0.0,
              "p3": 0.0, "n3": 0.3, "p4": 0.3, "n4": 0.0}
STATE = ["xrx.xck.", "xrx.xdm."]
# The phase buffers' coupling nodes are left to the operating point: a
# restart that forces them stalls the time step, and they settle in 0.4 ns.
STATE_FREE = ["xrx.xck.xb"]


class LaneError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

class Deck:
    def __init__(self, root, header, netlist, workdir, vdd):
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.vdd = vdd
        self.blocks = [self.root / block for block in BLOCKS]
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
            lines.append(f"vin_{net} in_{net} 0 dc {0 if level else self.vdd}")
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
        outputs = [f"data{i}" for i in range(16)] + [f"edge{i}" for i in range(16)] + ["clk1g"]
        lines = [
            f"vrx vdd_rx 0 {self.vdd}",
            f"vdig vdd_dig 0 {self.vdd}",
            f"xrx rxp rxn {data} {edge} clk1g {band} {fine} {peak} {gain} ring_en ctle_en vdd_rx 0 rx_analog",
        ]
        lines += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
        lines += [f"cw_{net} {net} 0 {{wire_cap}}" for net in ["rxp", "rxn"] + outputs + list(codes)]
        return lines + self.code_drivers(codes)

    def write(self, name, body, stop, raw, ic=None, rest=False, shunt=False):
        lines = [f"* lane {name}"] + self.includes() + body
        for first in range(0, len(ic or []), 40):
            lines.append(".ic " + " ".join(ic[first:first + 40]))
        if shunt:
            lines.append(".option rshunt=1e12")
        lines += [
            f".tran {STEP} {stop:.4e} 0 {MAX_STEP}" + (" uic" if rest else ""),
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


def codes_for(band, fine, peak=PEAK_CODE, gain=GAIN_CODE):
    codes = {}
    for bit in range(4):
        codes[f"band{bit}"] = (band >> bit) & 1
    for bit in range(10):
        codes[f"fine{bit}"] = (fine >> bit) & 1
    for bit in range(4):
        codes[f"ctle_peak{bit}"] = (peak >> bit) & 1
    for bit in range(3):
        codes[f"ctle_gain{bit}"] = (gain >> bit) & 1
    codes["ring_en"] = 1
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
    """One ngspice run; ASAP7 can abort with exit code 0, so the log is read."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    problems = [line.strip()[:200] for line in text.splitlines()
                if re.search(r"^error|timestep too small|aborted|simulation interrupted",
                             line.strip(), re.I)]
    if result.returncode != 0 or problems or "lane_run_finished" not in text:
        detail = "; ".join(problems[:5]) or f"exit {result.returncode}, no completion line"
        raise LaneError(f"ngspice run {deck.name} failed: {detail}")


def vector(waves, name):
    for key in (f"v({name})", name):
        if key in waves:
            return waves[key]
    raise LaneError(f"no vector {name} in the run")


def nodes(waves, prefixes):
    """Node names of a run under the given instances, device-internal nodes left out."""
    found = []
    for name in waves:
        node = name[2:-1] if name.startswith("v(") else name
        if "#" in node or name == "time" or name.startswith("i("):
            continue
        if any(node.startswith(prefix) for prefix in prefixes):
            found.append(node)
    if not found:
        raise LaneError("no node under " + " ".join(prefixes))
    return found


def snapshot(waves, prefixes, free=STATE_FREE):
    """.ic entries for the nodes under the given instances at the last point."""
    return [f"v({node})={vector(waves, node)[-1]:.6g}" for node in nodes(waves, prefixes)
            if not any(node.startswith(prefix) for prefix in free)]


def ring_frequency(waves, first):
    """Settled ring frequency, from the trend of its periods after first."""
    time_axis = waves["time"]
    clock = vector(waves, "xrx.ck0")
    edges = measure.crossings(time_axis, clock, 0.5 * (clock.min() + clock.max()))
    middle = 0.5 * (edges[1:] + edges[:-1])
    keep = middle >= first
    frequency, _ = measure.settled(middle[keep], 1.0 / np.diff(edges)[keep])
    return frequency, edges


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

def ring_run(deck, workdir, name, band, fine, stop, ic, shunt=False):
    body = deck.slice(codes_for(band, fine))
    path = deck.write(name, body, stop, f"{name}.raw", ic=ic, shunt=shunt)
    run_spice(path, workdir / f"{name}.log")
    waves = measure.read_raw(workdir / f"{name}.raw")
    frequency, edges = ring_frequency(waves, 0.3 * stop)
    return frequency, edges - waves["time"][-1], snapshot(waves, STATE)


def lane(root, header, netlist, workdir, vdd):
    workdir = Path(workdir)
    spiceinit(workdir)
    deck = Deck(root, header, netlist, workdir, vdd)
    result = {}

    # Start from rest. The demux's single-phase flops have nodes with no DC
    # path while the clocks are parked, so the first operating point holds
    # them at zero, found by name in a run of one step, and the ring starts
    # from a differential state.
    band, fine = BAND_START, FINE_START
    path = deck.write("names", deck.slice(codes_for(band, fine)), 2e-12, "names.raw", rest=True)
    run_spice(path, workdir / "names.log")
    rest = [f"v({node})=0" for node in nodes(measure.read_raw(workdir / "names.raw"), ["xrx.xdm."])]
    rest += [f"v(xrx.xck.{node})={level}" for node, level in RING_START.items()]
    f_a, _, state = ring_run(deck, workdir, "ring_a", band, fine, SETTLE_A, rest, shunt=True)
    simulated = SETTLE_A

    # A second code near the target gives the DAC's slope at the lane's
    # loads, and the lane runs at the code that the slope gives from there.
    # The ring supply settles with a time constant of about 2.5 ns, so each
    # frequency is the settled value of a fitted trend.
    for _ in range(4):
        probe = int(round(fine + (RING_TARGET - f_a) / (RING_TARGET * FINE_GUESS)))
        if abs(probe - fine) < FINE_PROBE:
            probe = fine + (FINE_PROBE if fine < 512 else -FINE_PROBE)
        if FINE_LOW <= probe <= FINE_HIGH:
            break
        band += 1 if probe > FINE_HIGH else -1
        if not 0 <= band <= 15:
            raise LaneError("no band reaches the target frequency")
        f_a, _, state = ring_run(deck, workdir, "ring_a", band, fine, SETTLE_B, state)
        simulated += SETTLE_B
    else:
        raise LaneError("band search did not converge")
    f_b, edges, state_b = ring_run(deck, workdir, "ring_b", band, probe, SETTLE_B, state)
    simulated += SETTLE_B
    slope = (f_b - f_a) / (probe - fine)
    if slope <= 0:
        raise LaneError(f"ring frequency does not rise with the fine code ({slope:.3g} Hz/LSB)")
    chosen = int(round(probe + (RING_TARGET - f_b) / slope))
    if not 0 <= chosen <= 1023:
        raise LaneError(f"fine code {chosen} for the target is out of range")
    predicted = f_b + slope * (chosen - probe)
    result.update(band=band, fine=chosen, ring_step_pct=100 * slope / RING_TARGET,
                  ring_predicted_ghz=predicted / 1e9)

    # pattern start so that eye centres meet the data clocks
    delay = frontend_delay(deck, workdir, vdd)
    first_edge = edges[-1] + 1.0 / predicted
    while first_edge < TX_LEAD + delay:
        first_edge += 1.0 / predicted
    start = first_edge - delay
    stop = min(MAIN_STOP, (MAX_SIM_BITS - 1) * UNIT - simulated)
    count = int(np.ceil((stop - start) / UNIT))
    sent = measure.prbs7(count, SEED)

    body = deck.transmitter(sent, start) + deck.slice(codes_for(band, chosen))
    path = deck.write("lane", body, stop, "lane.raw", ic=state_b)
    run_spice(path, workdir / "lane.log")
    figures, window = judge(measure.read_raw(workdir / "lane.raw"), sent, start, vdd)
    result.update(figures)
    (workdir / "lane.json").write_text(json.dumps(window, indent=1) + "\n")
    result["tx_start_ns"] = start * 1e9
    result["simulated_bits"] = (simulated + stop) / UNIT
    return result


def frontend_delay(deck, workdir, vdd):
    """TX launch to eye centre at the slicer input, from a front-end-only run."""
    bits = measure.prbs7(128, 0x25)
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
    _, received = measure.word_stream(time_axis, clock, outputs, threshold, first=start + 2e-9)
    delay, errors, checked = measure.align_and_compare(received, sent, SKIP_SENT, MIN_CHECKED)

    # compared span in time, for eye, power and drift
    first_bit = max(SKIP_SENT, -delay)
    last_bit = min(len(sent), len(received) - delay) - 1
    first_time = start + first_bit * UNIT
    last_time = min(start + (last_bit + 1) * UNIT, time_axis[-1] - 4 * UNIT)
    if not last_time > first_time + 20 * UNIT:
        raise LaneError("the compared bits leave no window for eye and power")

    value = vector(waves, "xrx.slp") - vector(waves, "xrx.sln")
    centre = measure.bit_centres(time_axis, value, first_time, UNIT,
                                 sent[first_bit:last_bit + 1], search=64)
    latency = centre - first_time
    count = last_bit + 1 - first_bit - int(np.ceil(latency / UNIT)) - 1
    phase, opening = measure.eye_opening(time_axis, value, centre, UNIT,
                                         sent[first_bit:first_bit + count])
    height, width, best = measure.eye_height_width(phase, opening)

    ring = measure.crossings(time_axis, vector(waves, "xrx.ck0"), threshold)
    ring = ring[(ring >= first_time + latency) & (ring <= last_time)]
    drift = measure.phase_drift(ring, centre, UNIT)
    offset = np.exp(2j * np.pi * (ring[:4] - centre) / UNIT)
    sampling = float(np.angle(np.mean(offset)) / (2 * np.pi))

    current = -vector(waves, "i(vrx)") if "i(vrx)" in waves else -waves["vrx#branch"]
    energy = measure.energy_per_bit(time_axis, current, vdd, first_time, last_time, BIT_RATE)
    mean_diff = measure.mean_over(time_axis, value, first_time + latency, last_time)
    window = {"centre": centre, "first": first_time + latency, "last": last_time, "unit": UNIT,
              "bits": sent[first_bit:first_bit + count].tolist()}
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
    }, window


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    argparse.ArgumentParser(description="transistor lane bench").parse_args(argv)
    started = time.process_time()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"lane: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        result = lane(Path.cwd(), header, netlist, workdir, vdd)
    except (LaneError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_seconds"] = children.ru_utime + children.ru_stime + time.process_time() - started
    if result["simulated_bits"] > MAX_SIM_BITS:
        print(f"lane: {result['simulated_bits']:.0f} simulated bits exceed {MAX_SIM_BITS}",
              file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
