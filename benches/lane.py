#!/usr/bin/env python3
# ============================================================================
# lane.py  transistor lane bench through pads and channel
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ami_eye  # noqa: E402
import block_runs  # noqa: E402
import blocks_sims  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import ring_noise  # noqa: E402
import loop_runs  # noqa: E402
import train  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.ring import RingModel  # noqa: E402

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
MAX_STEP = "2p"         # the ring runs 0.06 % slower at 3 ps, 0.15 % at 4 ps
OUTPUT_LOAD = "0.6f"    # logic input pin on every data, edge and clk1g output
LOOP_DELAY = 40e-12     # clock to output of the logic's fine register

BLOCKS = ["spice/frontend.sp", "spice/slicers.sp", "spice/clocking.sp",
          "spice/demux.sp", "spice/rx_analog.sp"]
KIT = "build/kit/cells.sp"
CHANNEL = "build/channel/channel.sp"
RTL = "rtl"

PRERUN_MIN = 20e-9      # clocking block alone at the model's code, from rest
PRERUN_TAU = 9          # ring supply time constants in the prerun, 4.5 % start error
SETTLE = 4e-9           # whole slice from the clocking block's state
FINE_STEP = 16          # fine codes of the slope run's step, about 0.4 %
SLOPE_SKIP = 2.5e-9     # the ring settles within 0.005 % in 2.5 ns at a new static code
SLOPE_RUN = 4.5e-9      # two clk1g cycles measured
PROBE = 1.5e-9          # restart probe, ending before the pattern reaches the slicers
PROBE_SKIP = 0.3e-9     # the first ring edge after a restart is a part cycle
MAIN_STOP = 25e-9       # transistor lane, 400 UI
TX_LEAD = 0.4e-9        # earliest pattern start
SKIP_SENT = 16          # bits sent before the comparison starts
MIN_CHECKED = 254
MAX_LANE_BITS = 400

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
# Ring noise sources
# ----------------------------------------------------------------------------

NOISE_RECORD = "noise_isf.json"
NOISE_HOLD = ring_noise.RANDOM_STEP
SLICE = "xrx."          # the blocks run's clocking instance xck sits in the slice


def low_pass_source(name, sigma, corner, node):
    """A held trrandom current into node through a first-order low-pass of 1 ohm and a capacitor."""
    return [f"i{name} 0 {name} dc 0 trrandom(2 {NOISE_HOLD:.3e} 0 {sigma:.6e} 0)",
            f"r{name} {name} 0 1",
            f"c{name} {name} 0 {1 / (2 * np.pi * corner):.6e}",
            f"g{name} 0 {node} {name} 0 1"]


def noise_lines(record, seed, prefix=SLICE):
    """Seeded trrandom sources of a blocks run's measured noise in the slice's clocking block.

    Each ring node takes a white current of its cycle-averaged device noise,
    the part of devices that return to ground from ground and the part of
    devices whose sources sit on vring from vring. The DAC's filtered
    reference reaches vring through a first-order low-pass at its measured
    corner, and its floor goes straight into vring, or through a low-pass
    of its own where its corner lies within the .noise sweep. A zero floor
    gives no source.
    """
    try:
        nodes = [prefix + node for node in record["nodes"]]
        ground = {prefix + node: float(record["ground_densities_a2_per_hz"][node])
                  for node in record["nodes"]}
        supply = {prefix + node: float(record["vring_densities_a2_per_hz"][node])
                  for node in record["nodes"]}
        white = float(record["dac_white_a2_per_hz"])
        corner = float(record["dac_corner_hz"])
        floor = float(record["dac_floor_a2_per_hz"])
        floor_corner = record["dac_floor_corner_hz"]
        floor_corner = math.inf if floor_corner is None else float(floor_corner)
    except (KeyError, TypeError, ValueError) as error:
        raise LaneError(f"the noise record lacks an entry: {error}") from error
    densities = [*ground.values(), *supply.values()]
    if not nodes or not all(value >= 0 for value in densities) or not sum(densities) > 0 \
            or not white > 0 or not corner > 0 or not floor >= 0 or not floor_corner > 0:
        raise LaneError("the noise record needs ring nodes and positive densities and corners")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise LaneError(f"the noise seed must be a positive whole number, not {seed!r}")
    vring = prefix + ring_noise.VRING
    lines = [f".option seed={seed}",
             *ring_noise.noise_sources(nodes, ground),
             *ring_noise.noise_sources(nodes, supply, source=vring, name="inoise_vring"),
             *low_pass_source("dac_noise", np.sqrt(white / (2 * NOISE_HOLD)), corner, vring)]
    floor_sigma = np.sqrt(floor / (2 * NOISE_HOLD))
    if floor > 0 and math.isfinite(floor_corner):
        lines += low_pass_source("dac_floor", floor_sigma, floor_corner, vring)
    elif floor > 0:
        lines.append(f"idac_floor 0 {vring} dc 0 trrandom(2 {NOISE_HOLD:.3e} 0 {floor_sigma:.6e} 0)")
    return lines


def model_phase_error(params, band, fine, seed, cycles, start_ui):
    """The loop model's sampling-phase error with the ring's noise, seeded, from start_ui."""
    loop = loop_runs.tracking_loop(params, band, fine)
    phase = loop_model.simulate(loop, [loop.step_pct()], params["ring"]["noise"], cycles=cycles,
                                seed=seed, start_ui=start_ui)[:, 0]
    return loop_model.error_figures(phase)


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

    def clocking(self, codes):
        """The clocking block alone with its code drivers and wire loads."""
        band = " ".join(f"band{i}" for i in range(3, -1, -1))
        fine = " ".join(f"fine{i}" for i in range(9, -1, -1))
        clocks = [f"ck{i}" for i in range(8)]
        lines = [
            f"vrx vdd_rx 0 {self.vdd}",
            f"vdig vdd_dig 0 {self.vdd}",
            f"xck {band} {fine} ring_en {' '.join(clocks)} vdd_rx 0 clocking",
        ]
        lines += [f"cw_{net} {net} 0 {{wire_cap}}" for net in clocks + list(codes)]
        return lines + self.code_drivers(codes)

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

    def loop(self, library, start_code):
        """The logic's cdr_pd and cdr_filter in d_cosim on the transistor clk1g.

        Bridges threshold at half the supply, so a slicer bit that is still
        resolving reads 0 or 1. Bridge outputs stand at 0 through the
        operating point and the loop's first output delay, so the logic drives
        its fine code exclusive-or the trained code, and each bit reaches
        ring_dac through one kit inverter where the trained bit is 1 and two
        where it is 0. The DAC then sees the trained code from time zero.
        """
        half = self.vdd / 2
        analog = ["clk1g"] + [f"data{i}" for i in range(15, -1, -1)] + \
                 [f"edge{i}" for i in range(15, -1, -1)]
        digital = ["lg_" + net for net in analog]
        fine = [f"lg_fine_x{b}" for b in range(9, -1, -1)]
        lines = [
            f".model tologic adc_bridge in_low={half:.4f} in_high={half:.4f} "
            "rise_delay=1e-12 fall_delay=1e-12",
            f".model fromlogic dac_bridge out_low=0 out_high={self.vdd} t_rise=10e-12 t_fall=10e-12",
            f'.model loop d_cosim simulation="{library}" delay={LOOP_DELAY:.3e}',
            f"abr_in [{' '.join(analog)}] [{' '.join(digital)}] tologic",
            f"aloop [{' '.join(digital)}] [{' '.join(fine)}] loop",
            f"abr_out [{' '.join(fine)}] [{' '.join(f'in_fine{b}' for b in range(9, -1, -1))}] fromlogic",
        ]
        for bit in range(10):
            if (start_code >> bit) & 1:
                lines.append(f"xinv_fine{bit} 0 vdd_dig in_fine{bit} fine{bit} INVx1_ASAP7_75t_R")
            else:
                lines.append(f"xbuf_fine{bit} 0 vdd_dig in_fine{bit} mid_fine{bit} INVx1_ASAP7_75t_R")
                lines.append(f"xinv_fine{bit} 0 vdd_dig mid_fine{bit} fine{bit} INVx1_ASAP7_75t_R")
                lines.append(f"cw_mid_fine{bit} mid_fine{bit} 0 {{wire_cap}}")
            lines.append(f"cw_fine{bit} fine{bit} 0 {{wire_cap}}")
        return lines

    def write(self, name, body, stop, raw, ic=None, rest=False, shunt=False):
        lines = [f"* lane {name}"] + self.includes() + body
        for first in range(0, len(ic or []), 40):
            lines.append(".ic " + " ".join(ic[first:first + 40]))
        if shunt:
            lines.append(".option rshunt=1e12")

        # KLU, not this build's default Sparse 1.3: same waveforms, and the
        # whole slice's operating point drops from about 45 s to 8 s.
        lines.append(".option klu")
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


def codes_for(band, fine, peak, gain):
    """Static code levels; fine None leaves the fine bits to the loop."""
    codes = {}
    for bit in range(4):
        codes[f"band{bit}"] = (band >> bit) & 1
    if fine is not None:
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
    """One ngspice run and its CPU seconds; ASAP7 can abort with exit code 0, so the log is read."""
    clock = command.CpuClock()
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
    return clock.seconds()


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


def ring_frequency(waves, first, clock="xrx.ck0"):
    """Ring frequency over whole clk1g cycles after first, and every edge.

    An exponential fit through the last few periods of the short whole-slice
    run took the divider's four-period pattern for settling and was off by
    up to 0.06 %, so the ring is settled alone first and then averaged.
    """
    time_axis = waves["time"]
    clock = vector(waves, clock)
    edges = measure.crossings(time_axis, clock, 0.5 * (clock.min() + clock.max()))
    return measure.cycle_frequency(edges[edges >= first]), edges


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

LOOP_TOP = """\
// generated by benches/lane.py for one lane run: trained state of the loop
module lane_top (
    input  logic        clk1g,
    input  logic [15:0] data16,
    input  logic [15:0] edge16,
    output logic [9:0]  fine_x
);
    logic [9:0] fine;

    lane_loop #(.BAND_INIT({band}), .INTEG_INIT({integ})) u_loop (
        .clk1g    (clk1g),
        .data16   (data16),
        .edge16   (edge16),
        .fine_out (fine)
    );

    assign fine_x = fine ^ 10'd{start};
endmodule
"""
LOOP_INPUTS = ["VL_DATA(8,clk1g,0,0)", "VL_DATA(16,data16,15,0)", "VL_DATA(16,edge16,15,0)"]
LOOP_OUTPUTS = ["VL_DATA(16,fine_x,9,0)"]


def build_loop(root, workdir, band, integ):
    """Verilator library of the trained loop for d_cosim, ports in bridge order."""
    folder = Path(workdir) / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane_top.v").write_text(LOOP_TOP.format(band=band, integ=integ, start=integ >> 8))
    sources = sorted(str(path) for path in (Path(root) / RTL).glob("*.sv"))
    if not sources:
        raise LaneError(f"no SystemVerilog under {Path(root) / RTL}")
    with open(folder / "vlnggen.log", "w") as handle:
        subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "lane_top",
                        "lane_top.v", *sources], cwd=folder, stdout=handle,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    library = folder / "lane_top.so"
    if not library.is_file():
        tail = (folder / "vlnggen.log").read_text(errors="replace")[-1500:]
        raise LaneError(f"Verilator build of the loop failed: {tail}")

    # vlnggen orders ports by its own header, so the bridge order is checked
    objects = folder / "lane_top_obj_dir"
    for name, expected in [("inputs.h", LOOP_INPUTS), ("outputs.h", LOOP_OUTPUTS)]:
        found = [line.strip() for line in (objects / name).read_text().splitlines()
                 if line.startswith("VL_DATA")]
        if found != expected:
            raise LaneError(f"loop ports in {name} are {found}, expected {expected}")
    return library


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

def step_code(fine):
    """Fine code of the prerun's slope step, FINE_STEP away and inside the range."""
    other = fine + FINE_STEP
    return other if other < 1024 else fine - FINE_STEP


def settle_run(deck, workdir, codes, prerun, stop):
    """Whole slice at one code: ring frequency, edges and state at the end.

    The ring supply settles with a time constant of 2.4 to 4.3 ns, and the
    whole slice costs about 1.7 CPU seconds a UI, so the ring first settles
    alone from a differential state, and the whole slice starts from its
    state with the demux at rest.
    """
    ring = {f"xck.{node}": level for node, level in RING_START.items()}
    rest = [f"v({node})={level}" for node, level in ring.items()]
    path = deck.write("prerun", deck.clocking(codes), prerun, "prerun.raw", ic=rest, shunt=True)
    prerun_cpu = run_spice(path, workdir / "prerun.log")
    waves = measure.read_raw(workdir / "prerun.raw")
    alone, _ = ring_frequency(waves, 0.5 * prerun, clock="ck0")
    alone_state = snapshot(waves, ["xck."], free=["xck.xb"])
    state = ["v(xrx." + entry[2:] for entry in alone_state]

    # Slope of the ring curve where the lane will run: the clocking block
    # alone from the same state at a fine code FINE_STEP away. The code is
    # static from the start, because switching it in a run kicks vbp, which
    # then takes the supply's time constant to recover.
    fine = sum(codes[f"fine{bit}"] << bit for bit in range(10))
    other = step_code(fine)
    stepped_codes = dict(codes, **{f"fine{bit}": (other >> bit) & 1 for bit in range(10)})
    path = deck.write("slope", deck.clocking(stepped_codes), SLOPE_RUN, "slope.raw",
                      ic=alone_state, shunt=True)
    prerun_cpu += run_spice(path, workdir / "slope.log")
    stepped, _ = ring_frequency(measure.read_raw(workdir / "slope.raw"), SLOPE_SKIP, clock="ck0")

    # The demux's single-phase flops have nodes with no DC path while the
    # clocks are parked, so the operating point holds them at zero, found by
    # name in a run of one step.
    path = deck.write("names", deck.slice(codes), 2e-12, "names.raw", rest=True)
    run_spice(path, workdir / "names.log")
    rest = [f"v({node})=0" for node in nodes(measure.read_raw(workdir / "names.raw"), ["xrx.xdm."])]

    path = deck.write("settle", deck.slice(codes), stop, "settle.raw", ic=rest + state, shunt=True)
    cpu = run_spice(path, workdir / "settle.log")
    waves = measure.read_raw(workdir / "settle.raw")
    frequency, edges = ring_frequency(waves, 0.4 * stop)
    alone = {"frequency": alone, "fine": fine, "other": other, "stepped": stepped, "cpu": prerun_cpu}
    return frequency, alone, edges - waves["time"][-1], snapshot(waves, STATE), cpu


def prerun_time(tau):
    """Prerun of the clocking block alone for a ring supply time constant."""
    if not (np.isfinite(tau) and tau > 0):
        raise LaneError(f"ring supply time constant {tau!r} is not positive")
    return max(PRERUN_MIN, PRERUN_TAU * tau)


def restart_probe(deck, workdir, codes, state):
    """ck0 edges of the whole slice from the recorded state at a static code, and CPU seconds."""
    path = deck.write("probe", deck.slice(codes), PROBE, "probe.raw", ic=state, shunt=True)
    cpu = run_spice(path, workdir / "probe.log")
    waves = measure.read_raw(workdir / "probe.raw")
    edges = measure.crossings(waves["time"], vector(waves, "xrx.ck0"), deck.vdd / 2)
    edges = edges[edges >= PROBE_SKIP]
    if len(edges) < 2:
        raise LaneError("the restart probe has fewer than two ring edges after its start")
    return edges, cpu


def restart_offset(settled, probe, frequency):
    """Probe's last edge less the settled run's edges carried on at frequency, s."""
    carried = settled[-1] + np.ceil((probe[-1] - settled[-1]) * frequency - 0.5) / frequency
    return float(probe[-1] - carried)


def corrected_params(params, measured, band, alone):
    """Model parameters with the band's slope from the prerun's step and the
    ring table scaled to the whole-slice measurement; and the slope factor."""
    ring, factor = RingModel(params["ring"]).with_slope(band, alone["fine"], alone["other"],
                                                        alone["stepped"] / alone["frequency"])
    ring = ring.corrected(measured, band, alone["fine"])
    result = json.loads(json.dumps(params))
    result["ring"]["frequency_hz"] = np.asarray(ring.table).tolist()
    return result, factor


def trained_codes(state):
    integ = int(state["integ"])
    if not 0 <= integ < 1 << 18:
        raise LaneError(f"trained integrator {integ} out of range")
    return int(state["band"]), integ, int(state["peak"]), int(state["gain"])


def lane(root, header, netlist, workdir, vdd, corner, noise_seed=None):
    """The trained lane; with noise_seed, the ring's and the DAC's noise in its transient."""
    workdir = Path(workdir)
    spiceinit(workdir)
    deck = Deck(root, header, netlist, workdir, vdd)
    result = {}

    # block runs and the model
    # The runs are shared with the blocks and tracking benches. A lane without
    # the noise sources takes the runs that the model needs and goes on while
    # another bench makes the ring's and the DAC's noise runs; its model and
    # training run noiseless, as its transient does.
    params, figures, sims = block_runs.shared_run(root, header, netlist, workdir, vdd, corner,
                                                  noise=noise_seed is not None)
    (workdir / "block_runs.txt").write_text(f"block runs of this corner: {sims}\n")
    if noise_seed is None:
        params["ring"].pop("noise", None)
    (workdir / "params.json").write_text(json.dumps(params) + "\n")
    result.update(figures)
    sources = []
    if noise_seed is not None:
        record = json.loads((sims / NOISE_RECORD).read_text())
        sources = noise_lines(record, noise_seed)
    result["lane_noise_seed"] = noise_seed or 0

    # first training, then the whole slice at its code; the transistor lane
    # carries no noise sources, so the model that trains it carries none
    training_clock = command.CpuClock()
    first = train.train(params, workdir / "train_model", start="measured", tx_ppm=0.0,
                        ring_noise=False, simulator="verilator")
    training_cpu = training_clock.seconds()
    if first["train_fail"]:
        raise LaneError(f"training on the block model failed, code {first['fail_code']}")
    band, integ, peak, gain = trained_codes(first)
    fine = integ >> 8
    prerun = prerun_time(params["ring"]["tau_s"])
    settle = SETTLE
    measured, alone, edges, state, settle_cpu = settle_run(deck, workdir,
                                                           codes_for(band, fine, peak, gain),
                                                           prerun, settle)
    model_hz = RingModel(params["ring"]).frequency(band, fine)
    result["ring_settle_ghz"] = measured / 1e9
    result["ring_alone_ghz"] = alone["frequency"] / 1e9
    result["ring_alone_step_ghz"] = alone["stepped"] / 1e9
    result["ring_block_model_error_pct"] = 100 * (model_hz / measured - 1)
    result.update(prerun_ns=prerun * 1e9, settle_ns=settle * 1e9)

    # corrected ring curve and the training that the lane starts from
    params, slope = corrected_params(params, measured, band, alone)
    result["ring_slope_factor"] = slope
    (workdir / "params_corrected.json").write_text(json.dumps(params) + "\n")
    training_clock = command.CpuClock()
    trained = train.train(params, workdir / "train_lane", start="measured", tx_ppm=0.0,
                          ring_noise=False, simulator="verilator")
    training_cpu += training_clock.seconds()
    if trained["train_fail"]:
        raise LaneError(f"training on the corrected model failed, code {trained['fail_code']}")
    band_lane, integ, peak, gain = trained_codes(trained)
    ring = RingModel(params["ring"])
    result.update(band=band_lane, fine=integ / 256, ctle_peak=peak, ctle_gain=gain,
                  band_moved=int(band_lane != band), trained_phase_ui=trained["phase_ui"],
                  lock_us_lane_training=trained["lock_us"])

    # pattern start: the trained sampling instant on the model's eye centre
    # The ring's first cycles after the restart from the recorded state run
    # up to 4 ps off the settled edges, so a short run of the slice at the
    # trained code, from the same state, gives the edges that the lane will
    # have before its data arrives.
    pulse = eye_model.pulse_response(params, peak)
    centre = eye_model.eye_centre(pulse, measure.prbs7(127, SEED))
    sampling_delay = params["slicer"]["sampling_delay_s"]
    predicted = ring.frequency(band_lane, integ >> 8)
    probe_edges, probe_cpu = restart_probe(deck, workdir, codes_for(band_lane, integ >> 8, peak, gain),
                                           state)
    result["restart_offset_ps"] = 1e12 * restart_offset(edges, probe_edges, predicted)
    instant = probe_edges[-1] + sampling_delay
    start = instant - centre - trained["phase_ui"] * UNIT
    while start < TX_LEAD:
        start += 1.0 / predicted
    stop = MAIN_STOP
    count = int(np.ceil((stop - start) / UNIT))
    sent = measure.prbs7(count, SEED)

    # transistor lane with its loop closed
    loop_clock = command.CpuClock()
    library = build_loop(root, workdir, band_lane, integ)
    loop_cpu = loop_clock.seconds()
    codes = codes_for(band_lane, None, peak, gain)
    body = deck.transmitter(sent, start) + deck.slice(codes) + deck.loop(library, integ >> 8)
    path = deck.write("lane", body + sources, stop, "lane.raw", ic=state, shunt=True)
    lane_cpu = run_spice(path, workdir / "lane.log")
    waves = measure.read_raw(workdir / "lane.raw")
    figures, window = judge(waves, sent, start, vdd, sampling_delay)
    result.update(figures)
    # The start phase is judged against the middle of each eye's open span.
    # The slicers' kickback dents the eye at the sampling instant, and its
    # best height then jumps between the two humps on a change of 1 mV.
    model_phase, model_opening = eye_model.eye(pulse, measure.prbs7(127, SEED),
                                               phases=measure.EYE_PHASES, centre=centre)
    model_middle = measure.eye_middle(model_phase, model_opening)
    result["trained_phase_middle_ui"] = measure.wrap_ui(trained["phase_ui"] - model_middle)
    result["start_phase_error_ui"] = measure.wrap_ui(figures["sampling_phase_middle_ui"]
                                                     - result["trained_phase_middle_ui"])
    if noise_seed is not None:
        cycles = int(round((window["last"] - window["first"]) / (16 * UNIT)))
        model = model_phase_error(params, band_lane, integ >> 8, noise_seed,
                                  max(cycles, loop_model.UPDATE_CYCLES),
                                  result["trained_phase_middle_ui"])
        result["model_sampling_error_rms_ui"] = model["rms_ui"]
        result["model_sampling_error_peak_ui"] = model["peak_ui"]

    # ring against the corrected model over the compared bits
    code_trace = fine_codes(waves, vdd)
    inside = (waves["time"] >= window["first"]) & (waves["time"] <= window["last"])
    visited = np.unique(code_trace[inside])
    model_mean = measure.mean_over(waves["time"], np.array([ring.frequency(band_lane, int(c))
                                                            for c in code_trace]),
                                   window["first"], window["last"])
    result["ring_error_pct"] = 100 * (figures["ring_ghz"] * 1e9 / model_mean - 1)
    result.update(fine_min=visited.min(), fine_max=visited.max(), fine_codes_visited=len(visited))
    result["loop_latency_updates"] = loop_latency(waves, code_trace, window, params, vdd)

    # model eye for the same bits and codes
    model_height, model_width = model_eye(pulse, sent, window)
    result["model_eye_height_mv"] = 1e3 * model_height
    result["model_eye_width_ui"] = model_width
    result["model_eh_error_pct"] = 100 * abs(1e3 * model_height / figures["eye_height_mv"] - 1)
    result["model_ew_error_pct"] = 100 * abs(model_width / figures["eye_width_ui"] - 1)

    # AMI eye for the same bits and codes, through pyibis-ami, with the ring
    # as noiseless as the transistor lane's
    quiet = dict(params, ring={key: value for key, value in params["ring"].items()
                               if key != "noise"})
    ami_height, ami_width, ami_extra = ami_eye.ami_eye(quiet, peak, sent, window, workdir / "ami")
    result["ami_eye_height_mv"] = 1e3 * ami_height
    result["ami_eye_width_ui"] = ami_width
    result["ami_eh_error_pct"] = 100 * abs(1e3 * ami_height / figures["eye_height_mv"] - 1)
    result["ami_ew_error_pct"] = 100 * abs(ami_width / figures["eye_width_ui"] - 1)
    result.update(ami_extra)

    (workdir / "lane.json").write_text(json.dumps(window, indent=1) + "\n")
    result["tx_start_ns"] = start * 1e9
    result["lane_bits"] = stop / UNIT
    result["settle_bits"] = settle / UNIT
    result.update(cpu_probe_s=probe_cpu, cpu_prerun_s=alone["cpu"], cpu_settle_s=settle_cpu, cpu_training_s=training_cpu,
                  cpu_loop_build_s=loop_cpu, cpu_lane_s=lane_cpu)
    result["slice_cpu_seconds"] = settle_cpu + probe_cpu + lane_cpu
    result["cpu_seconds_per_bit"] = (settle_cpu + probe_cpu + lane_cpu) / ((settle + PROBE + stop) / UNIT)
    return result


def model_eye(pulse, sent, window):
    """Model eye over the lane's compared bits, measured as the lane measures its own."""
    time_axis = np.arange(0.0, (len(sent) + 48) * UNIT, UNIT / 32)
    wave = eye_model.waveform(pulse, sent, time_axis)
    first, count = window["first_bit"], len(window["bits"])
    centre = measure.bit_centres(time_axis, wave, first * UNIT, UNIT, sent[first:], search=64)
    phase, opening = measure.eye_opening(time_axis, wave, centre, UNIT, sent[first:first + count])
    height, width, _ = measure.eye_height_width(phase, opening)
    return height, width


def fine_codes(waves, vdd):
    """Fine code that the loop drives, from the kit inverter outputs."""
    code = np.zeros(len(waves["time"]), dtype=int)
    for bit in range(10):
        code |= (vector(waves, f"fine{bit}") > vdd / 2).astype(int) << bit
    return code


def judge(waves, sent, start, vdd, sampling_delay):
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
    middle = measure.eye_middle(phase, opening)

    # sampling instants are the data clock's edges plus the slicer's delay
    ring = measure.crossings(time_axis, vector(waves, "xrx.ck0"), threshold)
    ring = ring[(ring >= first_time + latency) & (ring <= last_time)] + sampling_delay
    eye_centre = centre + best * UNIT
    drift = measure.phase_drift(ring, eye_centre, UNIT)
    sampling = measure.grid_phase(ring[:4], eye_centre, UNIT)
    sampling_middle = measure.grid_phase(ring[:4], centre + middle * UNIT, UNIT)
    edge_errors = measure.edge_phases(ring, centre + middle * UNIT, UNIT)

    current = -vector(waves, "i(vrx)") if "i(vrx)" in waves else -waves["vrx#branch"]
    energy = measure.energy_per_bit(time_axis, current, vdd, first_time, last_time, BIT_RATE)
    mean_diff = measure.mean_over(time_axis, value, first_time + latency, last_time)
    window = {"centre": centre, "first": first_time + latency, "last": last_time, "unit": UNIT,
              "first_bit": first_bit,
              "bits": sent[first_bit:first_bit + count].tolist()}
    return {
        "bit_errors": errors,
        "bits_checked": checked,
        "latency_bits": delay,
        "eye_height_mv": 1e3 * height,
        "eye_width_ui": width,
        "eye_best_phase_ui": best,
        "sampling_phase_ui": sampling,
        "eye_middle_phase_ui": middle,
        "sampling_phase_middle_ui": sampling_middle,
        "phase_drift_ui": drift,
        "sampling_error_rms_ui": float(np.sqrt(np.mean(edge_errors ** 2))),
        "sampling_error_peak_ui": float(np.max(np.abs(edge_errors))),
        "sampling_edges": len(edge_errors),
        "ring_ghz": measure.frequency(ring) / 1e9,
        "energy_pj_per_bit": energy,
        "slicer_mean_diff_mv": 1e3 * mean_diff,
    }, window


def loop_latency(waves, code_trace, window, params, vdd):
    """Updates from a word's sampling instants to the kick that its votes give."""
    time_axis = waves["time"]
    threshold = vdd / 2
    clock = vector(waves, "clk1g")
    data = [vector(waves, f"data{i}") for i in range(16)]
    edge = [vector(waves, f"edge{i}") for i in range(16)]
    first, last = window["first"], window["last"]
    edges, data_bits = measure.word_stream(time_axis, clock, data, threshold, first, last)
    _, edge_bits = measure.word_stream(time_axis, clock, edge, threshold, first, last)
    after = np.searchsorted(time_axis, edges + LOOP_DELAY + 40e-12)
    codes = code_trace[np.minimum(after, len(code_trace) - 1)]
    cycles = measure.loop_delay_cycles(data_bits.reshape(-1, 16), edge_bits.reshape(-1, 16), codes)
    # a word presented at a clk1g edge was sampled, on average, the demux's
    # latency plus half a word earlier
    age = params["demux"]["latency_cycles"] + 0.5
    return (cycles + age) / 2.0


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor lane bench")
    parser.add_argument("--noise-seed", type=int, metavar="SEED",
                        help="seed of trrandom sources of the ring's and the DAC's measured noise "
                             "in the lane's transient; without it the lane is noiseless")
    args = parser.parse_args(argv)
    clock = command.CpuClock()
    try:
        env = command.environment()
        with command.ahead():
            result = lane(Path.cwd(), env["header"], env["netlist"], env["workdir"], env["vdd"],
                          env["corner"], noise_seed=args.noise_seed)
    except command.CommandError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 2
    except (LaneError, measure.MeasureError, train.harness.HarnessError, blocks_sims.BlockError,
            ValueError, OSError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    result["cpu_seconds"] = clock.seconds()
    if result["lane_bits"] > MAX_LANE_BITS:
        print(f"lane: {result['lane_bits']:.0f} transient bits exceed {MAX_LANE_BITS}", file=sys.stderr)
        return 1
    command.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
