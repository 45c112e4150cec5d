#!/usr/bin/env python3
# ============================================================================
# mismatch.py  slicer-input offset and resolve time over fixed seeds
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_sims  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

SEEDS = range(1, 21)
SIGMA_VT = 20e-3            # threshold sigma of a one-fin device, over sqrt(nfin) for more

GAIN_CODE = blocks_sims.GAIN_CODE
# Peaking code that training settles on from the block runs at tt. The banks
# hang on capacitors, so the code moves neither the DC offset nor the DC
# gain, only the settling of the resolve run's steps.
PEAK_CODE = 5

PERIOD = 250e-12            # 4 GHz slicer clock
PHASES = 8
FIRST_EDGE = 100e-12        # ck0's first rising edge
KIT_INVERTER = blocks_sims.KIT_INVERTER
# One kit inverter a phase, 3 fins against clk_buf's 12. Against four, at tt,
# it lengthens the resolve time by 1.4 ps, moves offsets by 0.1 mV and saves
# 30 % of the CPU time.
CLOCK_DRIVERS = 1
CLOCK_RAMP = blocks_sims.CLOCK_RAMP
# Behavioural sources drive the clock drivers, because a PWL source sets a
# breakpoint at each of its 32 corners a period and ngspice restarts at a
# tenth of the step after each, which took a quarter of the time points.
# A resistor ties each static code to its rail; the kit inverters that drove
# them added 16 devices to every Newton iteration.
CODE_TIE = "1k"
PIN_LOAD = "0.09f"          # demux flop's D pin, from an AC run of dff_c at tt
STEP = "1p"
# At ff a 3 ps limit stalls 19 of 20 sweeps, most in their first 0.35 ns,
# and 2.75 ps runs all of them.
MAX_STEP = "2.5p"
DC_GAIN_HZ = 1e6
LAG_HZ = 100e6              # CTLE delay that a ramp of a few ns sees, flat from 50 to 100 MHz

# input schedule, volts at the slicer input (pad differential times DC gain)
LEAD = 80e-12               # input leaves zero for its start level
RAMP_START = 230e-12        # CTLE settled on the start level
COARSE_SPAN = 0.012         # each side of the CTLE's null
COARSE_STEP = 0.012         # per clock period
FINE_TOP = 0.011            # above the CTLE's null
FINE_STEP = 0.004           # per clock period
WIDE_SPAN = 0.045           # coarse span for a seed with a slicer beyond the first
FINE_MARGIN = 0.001         # beyond the coarse brackets, for a fine ramp of its own
TOP_HOLD = 100e-12          # the last phases sample the sweep's top before it falls
SLOPE_SETTLE = 50e-12       # CTLE settled on the fine slope after the held bottom
AGREE = 0.001               # fine bracket against coarse, for errors of the CTLE delay

# resolve run
RESOLVE_MV = 10.0
HOLD = 40e-12               # level held after its target edge, past the decision
HOLD_CARRY = 60e-12         # held past the next phase's sample as well
TRANSITION = 20e-12         # ramp between levels
SETTLE_MIN = 65e-12         # settling before a target edge after a step across the offset
SETTLE_SHORT = 45e-12       # between the two rising levels of a carried pair, a small step
RESET_MARGIN = 1e-3         # a carried slicer's offset lies this far under the level it sampled
RESIDUAL = 0.15             # of a step, left after 45 ps of settling (CTLE step response)
READ_AT = 0.5 * PERIOD      # decision read after each clock edge

BLOCKS = ["spice/frontend.sp", "spice/slicers.sp"]
KIT = "build/kit/cells.sp"
FINISHED = "mismatch_run_finished"

OUTPUTS = ["d0", "e0", "d1", "e1", "d2", "e2", "d3", "e3"]    # clock phase order


class MismatchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlist flattening and draws
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Element and control lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """Element lines of every .subckt in the given netlists, by lower-case name."""
    found = {}
    for text in texts:
        name = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if name is not None:
                    raise MismatchError(f"nested .subckt {words[1]}")
                name = words[1].lower()
                found[name] = []
            elif keyword == ".ends":
                name = None
            elif name is not None:
                found[name].append(line)
    return found


def transistors(lines, library, path=()):
    """(ngspice name, fins) of every transistor under the given element lines.

    ngspice names device N1 of instance xfe.xstage1 n.xfe.xstage1.n1.
    """
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            fins = [word.split("=", 1)[1] for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise MismatchError(f"device without one nfin: {line[:80]}")
            name = ".".join(["n", *path, words[0].lower()]) if path else words[0].lower()
            found.append((name, int(float(fins[0]))))
        elif kind == "m":
            raise MismatchError(f"MOSFET {words[0]} is not an OSDI device")
        elif kind == "x":
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            if cell not in library:
                raise MismatchError(f"subcircuit {cell} of {words[0]} is not defined")
            found += transistors(library[cell], library, (*path, words[0].lower()))
    return found


def draws(devices, seed):
    """DELVTRAND of every device for one seed, in the order given.

    Each device draws from its own stream, keyed by seed and name, so a
    device keeps its draw when others are added to the deck.
    """
    values = []
    for name, fins in devices:
        if fins < 1:
            raise MismatchError(f"{name} has {fins} fins")
        rng = np.random.default_rng([seed, zlib.crc32(name.encode())])
        values.append(rng.standard_normal() * SIGMA_VT / np.sqrt(fins))
    return np.array(values)


def shown_draws(text):
    """DELVTRAND of every OSDI device in the output of 'show all : delvtrand'."""
    lines = text.splitlines()
    found = {}
    for index in range(1, len(lines) - 2):
        words = lines[index].split()
        if not words or words[0] != "device" or "OSDI" not in lines[index - 1]:
            continue
        values = lines[index + 2].split()
        if not values or values[0] != "delvtrand" or len(values) != len(words):
            raise MismatchError(f"unreadable device listing near line {index + 1}")
        for name, value in zip(words[1:], values[1:]):
            found[name] = float(value)
    return found


def check_draws(shown, devices, values):
    """Every device of the deck carries its own draw, and no other device is there."""
    wanted = {name: value for (name, _), value in zip(devices, values)}
    if set(shown) != set(wanted):
        extra = sorted(set(shown) ^ set(wanted))
        raise MismatchError(f"{len(extra)} devices differ between the deck and the draws, "
                            f"e.g. {extra[0]}")
    wrong = [name for name, value in wanted.items()
             if abs(shown[name] - value) > 1e-5 * abs(value) + 1e-9]
    if wrong:
        raise MismatchError(f"{len(wrong)} devices do not hold their draw, e.g. {wrong[0]}")


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def flip_point(levels, decisions):
    """Input at which a slicer's decision goes from 0 to 1, from samples at known levels.

    The split between low and high levels with the fewest disagreeing
    decisions is taken; returns (estimate, low, high), where low and high are
    the levels either side of the split and the estimate is their middle.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if len(levels) != len(decisions) or len(levels) < 2:
        raise MismatchError("the flip needs two samples or more")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise MismatchError("samples that are not finite levels or 0/1 decisions")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order]
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MismatchError("the slicer does not flip from 0 to 1 over the levels")
    wrong = np.array([np.count_nonzero(decisions[:split] == 1)
                      + np.count_nonzero(decisions[split:] == 0)
                      for split in range(1, len(levels))])
    if wrong.min() > 1:
        raise MismatchError(f"the decision changes {wrong.min() + 1} times over the levels")
    splits = 1 + np.nonzero(wrong == wrong.min())[0]
    low, high = float(levels[splits[0] - 1]), float(levels[splits[-1]])
    return 0.5 * (low + high), low, high


def resolve_time(time_axis, output, edge, rising, threshold, limit=PERIOD):
    """Clock 50 % point to the output's crossing of threshold in the given direction."""
    crossing = measure.crossings(time_axis, output, threshold, rising=rising)
    after = crossing[(crossing > edge) & (crossing < edge + limit)]
    if len(after) == 0:
        raise MismatchError(f"no {'rising' if rising else 'falling'} output within "
                            f"{limit * 1e12:.0f} ps of the edge at {edge * 1e12:.1f} ps")
    return float(after[0] - edge)


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("no offsets, or offsets that are not finite")
    return float(np.sqrt(np.mean(values ** 2)))


def offset_figures(totals, ctle_output):
    """Offset figures in mV from each slicer's flip and each seed's CTLE output offset.

    totals holds one row a seed and one column a slicer: the slicer-input
    differential at which that slicer flips, i.e. pad flip times DC gain.
    ctle_output is each seed's CTLE differential output at zero input. The
    CTLE's share is the input that cancels that output, and the slicer's share
    is the rest. Sigmas are RMS about zero, pooled over every slicer of every
    seed, so a common offset counts against them.
    """
    totals = np.asarray(totals, dtype=float)
    ctle_output = np.asarray(ctle_output, dtype=float)
    if totals.ndim != 2 or totals.shape[0] != ctle_output.size or totals.shape[1] != PHASES:
        raise MismatchError(f"offset table of shape {totals.shape} for {ctle_output.size} seeds")
    ctle = -ctle_output
    slicer = totals - ctle[:, None]
    return {"offset_sigma_mv": 1e3 * rms(totals),
            "offset_ctle_sigma_mv": 1e3 * rms(ctle),
            "offset_slicer_sigma_mv": 1e3 * rms(slicer),
            "offset_worst_mv": 1e3 * float(np.max(np.abs(totals))),
            "offset_mean_mv": 1e3 * float(np.mean(totals))}


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------

def code_levels():
    levels = {f"ctle_peak{bit}": (PEAK_CODE >> bit) & 1 for bit in range(4)}
    levels.update({f"ctle_gain{bit}": (GAIN_CODE >> bit) & 1 for bit in range(3)})
    levels["ctle_en"] = 1
    return levels


def nominal_edges(phase, stop):
    """Rising edges of one phase before stop; phase k lags ck0 by k/8 of a period."""
    edges = FIRST_EDGE + phase * PERIOD / PHASES + PERIOD * np.arange(int(stop / PERIOD) + 1)
    return edges[edges < stop]


class Deck:
    def __init__(self, root, header, netlist, workdir, vdd):
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.vdd = float(vdd)
        self.cpu = {}
        self.start = []
        sources = [self.netlist, *[self.root / block for block in BLOCKS], self.root / KIT]
        for path in [self.header, *sources]:
            if not path.is_file():
                raise MismatchError(f"missing input {path}")
        osdi = os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi")
        if not Path(osdi).is_file():
            raise MismatchError(f"missing OSDI model {osdi}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
        library = subcircuits(path.read_text(errors="replace") for path in sources)
        self.devices = sorted(transistors(logical_lines("\n".join(self.circuit(PERIOD))),
                                          library))
        if len({name for name, _ in self.devices}) != len(self.devices):
            raise MismatchError("two transistors share a flattened name")

    def circuit(self, stop):
        """Front end, slicers, kit-inverter drivers and wire loads; the input is vsp/vsn."""
        vdd = self.vdd
        lines = [f"vrx vdd_rx 0 {vdd}", f"vdig vdd_dig 0 {vdd}"]

        # input through the 50 ohm source and DC blocks of the frontend bench
        lines += ["vsp src_p 0 dc 0 ac 0.5 pwl(0 0 1 0)",
                  "vsn src_n 0 dc 0 ac 0.5 180 pwl(0 0 1 0)",
                  "rsp src_p blk_p 50",
                  "rsn src_n blk_n 50",
                  "cbp blk_p rxp 100n",
                  "cbn blk_n rxn 100n"]

        peak = " ".join(f"ctle_peak{bit}" for bit in range(3, -1, -1))
        gain = " ".join(f"ctle_gain{bit}" for bit in range(2, -1, -1))
        clocks = " ".join(f"ck{phase}" for phase in range(PHASES))
        lines += [f"xfe rxp rxn slp sln {peak} {gain} ctle_en vdd_rx 0 frontend",
                  f"xsl slp sln {clocks} d0 d1 d2 d3 e0 e1 e2 e3 vdd_rx 0 slicers"]
        lines += [f"cl_{net} {net} 0 {PIN_LOAD}" for net in OUTPUTS]

        # static codes
        levels = code_levels()
        lines += [f"rtie_{net} {net} {'vdd_dig' if level else 0} {CODE_TIE}"
                  for net, level in levels.items()]

        # eight clock phases
        for phase in range(PHASES):
            rise = nominal_edges(phase, stop)
            changes = [(at, 1) for at in rise] + [(at + PERIOD / 2, 0) for at in rise]
            points = blocks_sims.digital_pwl(changes, 0, CLOCK_RAMP)

            # pwl() needs two points, and a phase can have no edge in a short run
            points.append((points[-1][0] + PERIOD, points[-1][1]))
            text = ", ".join(f"{at:.5e}, {vdd * (1 - level):.4f}" for at, level in points)
            lines.append(f"bpw_ck{phase} pin_ck{phase} 0 v=pwl(time, {text})")
            lines += [f"xdrv_ck{phase}_{index} 0 vdd_dig pin_ck{phase} ck{phase} {KIT_INVERTER}"
                      for index in range(CLOCK_DRIVERS)]

        # wire load on every net of the deck
        nets = ["src_p", "src_n", "blk_p", "blk_n", "rxp", "rxn", "slp", "sln", *OUTPUTS]
        nets += [f"ck{phase}" for phase in range(PHASES)]
        nets += [f"pin_ck{phase}" for phase in range(PHASES)]
        nets += list(levels)
        lines += [f"cw_{net} {net} 0 {{wire_cap}}" for net in nets]
        return lines

    def alter_lines(self, seed):
        values = draws(self.devices, seed)
        return [f"alter @{name}[delvtrand]={value:.9e}"
                for (name, _), value in zip(self.devices, values)]

    def rest(self):
        """Node voltages of the operating point without mismatch, as .nodeset lines.

        Drawn strongarm devices can send the operating point's Newton
        iterations to NaN at ff and -40 C from the default start, so every
        seeded run starts from the state without mismatch.
        """
        self.start = []
        self.run("rest", PERIOD, ["op", "write rest.raw"], save=False)
        waves = waves_of(self.workdir / "rest.raw")
        found = [f"{name}={values[0]:.6g}" for name, values in waves.items()
                 if name.startswith("v(") and "#" not in name]
        if len(found) < 100:
            raise MismatchError(f"the operating point without mismatch holds {len(found)} nodes")
        self.start = [".nodeset " + " ".join(found[first:first + 20])
                      for first in range(0, len(found), 20)]

        # The operating point leaves the SR latches, held by reset strongarms,
        # at their metastable point, and a transient from there stalls in its
        # first steps. Their outputs start at 0 instead.
        latches = [f"v({net})=0" for net in OUTPUTS]
        latches += [f"v(xsl.{kind}{index}_qb)={self.vdd:g}" for kind in ("data", "edge")
                    for index in range(4)]
        self.start.append(".ic " + " ".join(latches))

    def run(self, name, stop, control, save=True):
        """One ngspice run of the deck with its clocks up to stop, all seeds in control."""
        saved = ["v(src_p)", "v(src_n)", "v(rxp)", "v(rxn)", "v(slp)", "v(sln)"]
        saved += [f"v(ck{phase})" for phase in range(PHASES)] + [f"v({net})" for net in OUTPUTS]
        lines = [f"* mismatch {name}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / block}" for block in BLOCKS]
        lines += [f".include {self.root / KIT}", *self.circuit(stop), *self.start]
        if save:
            lines.append(".save " + " ".join(saved))
        lines += [".control", "set filetype=binary", *control, f"echo {FINISHED}", ".endc", ".end"]
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        errors = self.workdir / f"{name}.err"
        deck.write_text("\n".join(lines) + "\n")

        # Listings are parsed from stdout, which must not interleave with stderr.
        with open(log, "w") as output, open(errors, "w") as error_output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir,
                                       stdout=output, stderr=error_output)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        return check_log(log, errors, os.waitstatus_to_exitcode(status))


def check_log(log, errors, returncode=0):
    """ASAP7 can abort with exit code 0, so the log must show completion and no error."""
    texts = [Path(path).read_text(errors="replace") if Path(path).is_file() else ""
             for path in (log, errors)]
    problems = [line.strip()[:200] for text in texts for line in text.splitlines()
                if re.search(r"^error|timestep too small|aborted|simulation interrupted",
                             line.strip(), re.I)]
    if returncode != 0 or problems or FINISHED not in texts[0]:
        detail = "; ".join(problems[:5]) or f"exit {returncode}, no completion line"
        raise MismatchError(f"ngspice run {Path(log).name} failed: {detail}")
    return texts[0]


def logged(text, tag, seed):
    """The number echoed as 'tag seed value' in a log."""
    found = re.findall(rf"^{tag} {seed} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MismatchError(f"{len(found)} '{tag}' lines for seed {seed}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MismatchError(f"'{tag}' of seed {seed} is {found[0]!r}") from error
    if not np.isfinite(value):
        raise MismatchError(f"'{tag}' of seed {seed} is not finite")
    return value


def pwl_alters(points, gain, divider):
    """alter lines that set the input to points of (time, slicer-input volts).

    Each leg carries half the source differential, and the termination
    passes divider of it to the pads.
    """
    times = [at for at, _ in points]
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise MismatchError("input points do not start at zero and rise in time")
    scale = 1.0 / (2.0 * divider * gain)
    legs = {"vsp": 1.0, "vsn": -1.0}
    return [f"alter @{source}[pwl] = [ "
            + " ".join(f"{at:.5e} {sign * level * scale:.7f}" for at, level in points) + " ]"
            for source, sign in legs.items()]


def waves_of(path):
    try:
        return measure.read_raw(path)
    except (OSError, measure.MeasureError) as error:
        raise MismatchError(str(error)) from error


def vector(waves, name):
    if name not in waves:
        raise MismatchError(f"no vector {name} in the run")
    return waves[name]


def slicer_samples(waves, phase, vdd, gain, lag):
    """Clock edges of one slicer, its decision after each, and the input at each edge.

    The CTLE leads a ramp (its peaking makes the delay negative), so the
    slicer sees the pad as it is lag later times the DC gain.
    """
    time_axis = vector(waves, "time")
    edges = measure.crossings(time_axis, vector(waves, f"v(ck{phase})"), vdd / 2, rising=True)
    edges = edges[edges + READ_AT <= time_axis[-1]]
    if len(edges) < 2:
        raise MismatchError(f"ck{phase} has fewer than two edges in the run")
    output = vector(waves, f"v({OUTPUTS[phase]})")
    decisions = (measure.sample(time_axis, output, edges + READ_AT) > vdd / 2).astype(int)
    pad = vector(waves, "v(rxp)") - vector(waves, "v(rxn)")
    return edges, decisions, gain * measure.sample(time_axis, pad, edges - lag)


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

def operating_points(deck, seeds):
    """CTLE output offset and DC gain of every seed, with every draw checked in place."""
    control = []
    for seed in seeds:
        control += deck.alter_lines(seed)
        control += ["op",
                    f"echo mismatch_draws {seed}",
                    "show all : delvtrand",
                    f"echo mismatch_draws_end {seed}",
                    "let ctle_output = v(slp) - v(sln)",
                    f"echo mismatch_ctle {seed} $&ctle_output",
                    f"ac lin 3 {DC_GAIN_HZ:g} {2 * LAG_HZ - DC_GAIN_HZ:g}",
                    "let transfer = (v(slp) - v(sln)) / (v(rxp) - v(rxn))",
                    "let dc_gain = real(transfer[0])",
                    f"echo mismatch_gain {seed} $&dc_gain",
                    "let turn = atan(imag(transfer[1]) / real(transfer[1]))",
                    f"let lag = -turn / (2 * pi * {LAG_HZ:g})",
                    f"echo mismatch_lag {seed} $&lag",
                    "let divider = real((v(rxp)[1] - v(rxn)[1]) / (v(src_p)[1] - v(src_n)[1]))",
                    f"echo mismatch_divider {seed} $&divider",
                    "destroy all"]
    text = deck.run("op", PERIOD, control)
    result = {}
    for seed in seeds:
        section = re.search(rf"^mismatch_draws {seed}\s*$(.*?)^mismatch_draws_end {seed}\s*$",
                            text, re.M | re.S)
        if not section:
            raise MismatchError(f"no device listing for seed {seed}")
        check_draws(shown_draws(section.group(1)), deck.devices, draws(deck.devices, seed))
        gain = logged(text, "mismatch_gain", seed)
        if not 0.05 < gain < 20:
            raise MismatchError(f"seed {seed}: CTLE DC gain {gain:.4g} is implausible")
        lag = logged(text, "mismatch_lag", seed)
        if abs(lag) > PERIOD:
            raise MismatchError(f"seed {seed}: CTLE delay {lag * 1e12:.1f} ps is implausible")
        divider = logged(text, "mismatch_divider", seed)
        if not 0.2 < divider < 0.8:
            raise MismatchError(f"seed {seed}: source to pad ratio {divider:.4g} is implausible")
        result[seed] = {"ctle_output": logged(text, "mismatch_ctle", seed), "gain": gain,
                        "lag": lag, "divider": divider}
    return result


def transients(deck, name, schedules, ops):
    """One transient a seed from its own input schedule; returns the waveforms."""
    stop = max(end for _, end in schedules.values())
    control = []
    for seed, (points, end) in schedules.items():
        control += deck.alter_lines(seed)
        control += pwl_alters(points, ops[seed]["gain"], ops[seed]["divider"])
        control += [f"tran {STEP} {end:.5e} 0 {MAX_STEP}",
                    f"write {name}_seed{seed}.raw",
                    "destroy all"]
    deck.run(name, stop, control)
    return {seed: waves_of(deck.workdir / f"{name}_seed{seed}.raw") for seed in schedules}


def sweep(centre):
    """Input points of a coarse ramp down and a fine ramp up, the run's end and the turn.

    The top is held until the last phases have sampled it, the coarse ramp
    falls through COARSE_SPAN either side of centre, the bottom is held for a
    period so that every slicer samples it and the CTLE settles, and the fine
    ramp climbs from there to FINE_TOP above centre. The turn is where the
    fine ramp starts.
    """
    top = centre + COARSE_SPAN
    bottom = centre - COARSE_SPAN
    start = RAMP_START + TOP_HOLD
    fall = start + 2 * COARSE_SPAN / COARSE_STEP * PERIOD
    turn = fall + PERIOD
    fine = int(np.ceil((centre + FINE_TOP - bottom) / FINE_STEP - 1e-9))
    finish = turn + fine * PERIOD
    points = [(0.0, 0.0), (LEAD, top), (start, top), (fall, bottom), (turn, bottom),
              (finish, bottom + fine * FINE_STEP)]
    return points, finish + READ_AT + 5e-12, turn


def ramp(start, stop, step):
    """Input points of a ramp from start to stop by step a period, and the run's end.

    A falling ramp starts at stop and ends at start. The end is held for a
    period, so that every slicer samples it.
    """
    if not stop > start or step == 0:
        raise MismatchError(f"ramp from {start:.4g} to {stop:.4g} V by {step:.4g} V")
    periods = int(np.ceil((stop - start) / abs(step) - 1e-9))
    first, last = (start, start + periods * step) if step > 0 else (stop, stop + periods * step)
    finish = RAMP_START + periods * PERIOD
    points = [(0.0, 0.0), (LEAD, first), (RAMP_START, first), (finish, last),
              (finish + PERIOD, last)]
    return points, finish + PERIOD + READ_AT + 5e-12


def window_flip(samples, first, last, settled, strict=False):
    """Flip of the samples whose edges lie in [first, last), or None if none flips there.

    samples are (edges, decisions, levels). Until settled the CTLE is still
    settling on a new slope, so a flip whose later sample comes before then
    counts as none, and so does one with either sample before then if strict.
    """
    edges, decisions, levels = (np.asarray(values) for values in samples)
    inside = (edges >= first) & (edges < last)
    if np.count_nonzero(inside) < 2 or np.all(decisions[inside] == decisions[inside][0]):
        return None
    found = flip_point(levels[inside], decisions[inside])
    upper = edges[inside][np.argmin(np.abs(levels[inside] - found[2]))]
    lower = edges[inside][np.argmin(np.abs(levels[inside] - found[1]))]
    if (min(upper, lower) if strict else max(upper, lower)) < settled:
        return None
    return found


def bracket_runs(deck, name, schedules, ops, windows):
    """Flips of every slicer in each time window of every seed's run.

    windows maps a seed to a list of window_flip arguments (first, last,
    settled and optionally strict); the result maps a seed to one list a
    slicer of the flips, or None, in each window.
    """
    runs = transients(deck, name, schedules, ops)
    result = {}
    for seed, waves in runs.items():
        rows = []
        for phase in range(PHASES):
            samples = slicer_samples(waves, phase, deck.vdd, ops[seed]["gain"], ops[seed]["lag"])
            try:
                rows.append([window_flip(samples, *window) for window in windows[seed]])
            except MismatchError as error:
                raise MismatchError(f"{name}, seed {seed}, {OUTPUTS[phase]}: {error}") from error
        result[seed] = rows
    return result


def agree(coarse, fine):
    """A fine bracket must touch the coarse one, within AGREE."""
    return fine[2] >= coarse[1] - AGREE and fine[1] <= coarse[2] + AGREE


def offsets_of(deck, seeds, ops):
    """Slicer-input offset of every slicer of every seed, from coarse then fine ramps.

    One run a seed ramps coarse down and fine up about the CTLE's null. A
    seed with a slicer beyond the coarse span is bracketed again over a wider
    one, and a slicer that the fine ramp does not bracket once settled gets a
    fine ramp of its own around its coarse bracket.
    """
    schedules, windows = {}, {}
    for seed in seeds:
        points, end, turn = sweep(-ops[seed]["ctle_output"])
        schedules[seed] = (points, end)
        windows[seed] = [(0.0, turn, RAMP_START), (turn, end, turn + SLOPE_SETTLE, True)]
    swept = bracket_runs(deck, "sweep", schedules, ops, windows)
    coarse = {seed: [row[0] for row in swept[seed]] for seed in seeds}
    fine = {seed: [row[1] for row in swept[seed]] for seed in seeds}

    # wide coarse ramp for seeds with a slicer beyond the span
    wide = [seed for seed in seeds if None in coarse[seed]]
    if wide:
        schedules = {seed: ramp(-ops[seed]["ctle_output"] - WIDE_SPAN,
                                -ops[seed]["ctle_output"] + WIDE_SPAN, -COARSE_STEP)
                     for seed in wide}
        found = bracket_runs(deck, "wide", schedules, ops,
                             {seed: [(0.0, schedules[seed][1], RAMP_START)] for seed in wide})
        for seed in wide:
            coarse[seed] = [row[0] for row in found[seed]]
            missing = [OUTPUTS[phase] for phase in range(PHASES) if coarse[seed][phase] is None]
            if missing:
                raise MismatchError(f"seed {seed}: {' '.join(missing)} never flip over "
                                    f"{1e3 * WIDE_SPAN:.0f} mV either side of the CTLE's null")

    # Fine ramp around the coarse brackets that the sweep's fine ramp missed.
    # The last phases first sample a period into a ramp, so it starts a step lower.
    refine = {seed: [phase for phase in range(PHASES) if fine[seed][phase] is None]
              for seed in seeds}
    refine = {seed: phases for seed, phases in refine.items() if phases}
    if refine:
        schedules = {seed: ramp(min(coarse[seed][phase][1] for phase in phases)
                                - FINE_MARGIN - FINE_STEP,
                                max(coarse[seed][phase][2] for phase in phases) + FINE_MARGIN,
                                FINE_STEP)
                     for seed, phases in refine.items()}
        found = bracket_runs(deck, "refine", schedules, ops,
                             {seed: [(0.0, schedules[seed][1], RAMP_START, True)]
                              for seed in refine})
        for seed, phases in refine.items():
            for phase in phases:
                fine[seed][phase] = found[seed][phase][0]

    # every slicer's fine flip, inside its coarse bracket
    for seed in seeds:
        for phase in range(PHASES):
            if fine[seed][phase] is None:
                raise MismatchError(f"seed {seed}, {OUTPUTS[phase]}: no fine flip")
            if not agree(coarse[seed][phase], fine[seed][phase]):
                low, high = coarse[seed][phase][1:]
                fine_low, fine_high = fine[seed][phase][1:]
                raise MismatchError(f"seed {seed}, {OUTPUTS[phase]}: fine bracket "
                                    f"{1e3 * fine_low:.2f} to {1e3 * fine_high:.2f} mV misses "
                                    f"the coarse one, {1e3 * low:.2f} to {1e3 * high:.2f} mV")
    counts = {"wide_seeds": len(wide),
              "refined_slicers": sum(len(phases) for phases in refine.values())}
    return coarse, fine, counts


def rising_levels(offsets, pair):
    """Each rising level of a pair and the step into it from the level before."""
    step = RESOLVE_MV * 1e-3
    first, second = pair
    return [(offsets[first] + step, offsets[first] - offsets[second] + 2 * step),
            (offsets[second] + step, offsets[second] - offsets[first])]


def resolve_slots(offsets, first):
    """Target levels of the resolve run, pair by pair from the given first phase.

    Slicers f and f+4 sample half a period apart and are taken as a pair:
    each falls from 1 at its offset less 10 mV and rises on its next edge at
    its offset plus 10 mV. A pair starts from 1 when the pair before, whose
    rising levels the next phases sample 31 ps after their own edges, leaves
    it there with a margin; otherwise two slots at the high level come first.
    Returns slots of (edge, phase, level, kind, hold), kind being "high",
    "fall" or "rise".
    """
    step = RESOLVE_MV * 1e-3
    high = max(offsets) + 2 * step
    slots = []
    ready = LEAD
    previous = None
    for index in range(PHASES // 2):
        phase = (first + index) % PHASES
        partner = (phase + PHASES // 2) % PHASES
        carried = previous is not None and all(
            level - RESIDUAL * abs(jump) >= offsets[now] + RESET_MARGIN
            for (level, jump), now in zip(rising_levels(offsets, previous), (phase, partner)))
        if previous is not None:
            ready = slots[-1][0] + slots[-1][4]
            if carried:
                for slot in (-2, -1):
                    edge, where, level, kind, _ = slots[slot]
                    slots[slot] = (edge, where, level, kind, HOLD_CARRY)
                ready = slots[-1][0] + HOLD_CARRY
        edges = nominal_edges(phase, ready + 4 * PERIOD)
        edge = edges[edges >= ready + TRANSITION + SETTLE_MIN][0]
        if not carried:
            slots += [(edge, phase, high, "high", HOLD),
                      (edge + PERIOD / 2, partner, high, "high", HOLD)]
            edge += PERIOD
        for cycle, kind, sign in ((0, "fall", -1), (1, "rise", 1)):
            for half, where in enumerate((phase, partner)):
                slots.append((edge + cycle * PERIOD + half * PERIOD / 2, where,
                              offsets[where] + sign * step, kind, HOLD))
        previous = (phase, partner)
    return slots


def resolve_schedule(offsets):
    """Input points of the resolve run, its end and the (phase, edge, rising) measured.

    The pair order starts from the phase that needs the fewest high slots.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (PHASES,) or not np.all(np.isfinite(offsets)):
        raise MismatchError("resolve levels need one finite offset a slicer")
    slots = min((resolve_slots(offsets, first) for first in range(PHASES)),
                key=lambda found: found[-1][0])
    points = [(0.0, 0.0), (LEAD, slots[0][2])]
    for (before, _, level_before, _, hold), (edge, _, level, _, _) in zip(slots, slots[1:]):
        start = before + hold
        if edge - start - TRANSITION < SETTLE_SHORT - 1e-15:
            raise MismatchError("resolve levels settle for too short a time")
        points += [(start, level_before), (start + TRANSITION, level)]
    end = slots[-1][0] + READ_AT + 5e-12
    points.append((end, slots[-1][2]))
    measured = [(phase, edge, kind == "rise") for edge, phase, _, kind, _ in slots
                if kind != "high"]
    return points, end, measured


def resolve_times(deck, schedules, ops):
    """(seed, phase, rising, seconds) of every measured decision of the resolve run."""
    runs = transients(deck, "resolve", {seed: schedule[:2] for seed, schedule in schedules.items()},
                      ops)
    found = []
    for seed, waves in runs.items():
        time_axis = vector(waves, "time")
        for phase, nominal, rising in schedules[seed][2]:
            edges = measure.crossings(time_axis, vector(waves, f"v(ck{phase})"), deck.vdd / 2)
            edge = edges[np.argmin(np.abs(edges - nominal))] if len(edges) else np.inf
            if abs(edge - nominal) > PERIOD / 4:
                raise MismatchError(f"resolve, seed {seed}: no ck{phase} edge near "
                                    f"{nominal * 1e12:.1f} ps")
            output = vector(waves, f"v({OUTPUTS[phase]})")
            try:
                seconds = resolve_time(time_axis, output, edge, rising, deck.vdd / 2)
            except MismatchError as error:
                raise MismatchError(f"resolve, seed {seed}, {OUTPUTS[phase]}: {error}") from error
            found.append((seed, phase, rising, seconds))
    return found


def resolve_figures(found, phases=PHASES):
    """Worst resolve time, and worst of each sign, in ps; every slicer needs both signs."""
    seeds = {seed for seed, _, _, _ in found}
    measured = {(seed, phase, rising) for seed, phase, rising, _ in found}
    wanted = {(seed, phase, rising) for seed in seeds for phase in range(phases)
              for rising in (False, True)}
    if not found or measured != wanted or len(found) != len(wanted):
        raise MismatchError("the resolve run lacks a sign of some slicer, or repeats one")
    times = np.array([seconds for _, _, _, seconds in found])
    rising = np.array([sign for _, _, sign, _ in found])
    if not np.all(np.isfinite(times)) or np.any(times <= 0):
        raise MismatchError("resolve times that are not finite and positive")
    return {"resolve_ps": 1e12 * float(times.max()),
            "resolve_rise_ps": 1e12 * float(times[rising].max()),
            "resolve_fall_ps": 1e12 * float(times[~rising].max())}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def mismatch(root, header, netlist, workdir, vdd, seeds=SEEDS):
    deck = Deck(root, header, netlist, workdir, vdd)
    deck.rest()
    seeds = list(seeds)
    ops = operating_points(deck, seeds)

    coarse, fine, counts = offsets_of(deck, seeds, ops)

    totals = np.array([[found[0] for found in fine[seed]] for seed in seeds])
    rows = ["seed,slicer,offset_mv,ctle_mv,low_mv,high_mv"]
    for index, seed in enumerate(seeds):
        ctle = -ops[seed]["ctle_output"]
        rows += [f"{seed},{OUTPUTS[phase]},{1e3 * totals[index, phase]:.3f},{1e3 * ctle:.3f},"
                 f"{1e3 * fine[seed][phase][1]:.3f},{1e3 * fine[seed][phase][2]:.3f}"
                 for phase in range(PHASES)]
    (deck.workdir / "offsets.csv").write_text("\n".join(rows) + "\n")
    schedules = {seed: resolve_schedule(totals[index]) for index, seed in enumerate(seeds)}
    resolve = resolve_times(deck, schedules, ops)

    figures = offset_figures(totals, [ops[seed]["ctle_output"] for seed in seeds])
    figures["seeds"] = len(seeds)
    figures.update(resolve_figures(resolve))
    figures["dc_gain"] = float(np.mean([ops[seed]["gain"] for seed in seeds]))
    figures["fine_bracket_mv"] = 1e3 * max(found[2] - found[1] for seed in seeds
                                           for found in fine[seed])
    figures["devices"] = len(deck.devices)
    figures.update(counts)
    for stage in ("rest", "op", "sweep", "wide", "refine", "resolve"):
        figures[f"cpu_{stage}_s"] = sum(seconds for name, seconds in deck.cpu.items()
                                        if name.split("_")[0] == stage)
    return figures, totals


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="offset and resolve time over fixed seeds")
    parser.add_argument("--seeds", type=int, default=len(SEEDS),
                        help="first seeds only, for a quick look")
    args = parser.parse_args(argv)
    clock = command.CpuClock()
    try:
        env = command.environment()
        figures, _ = mismatch(Path.cwd(), env["header"], env["netlist"], env["workdir"],
                              env["vdd"], list(SEEDS)[:args.seeds])
    except command.CommandError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    except (MismatchError, blocks_sims.BlockError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] = clock.seconds()
    command.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
