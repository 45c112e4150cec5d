# ============================================================================
# blocks_sims.py  block runs that feed the model
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend_post  # noqa: E402
import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

UNIT = 62.5e-12
RING_PERIOD = 4 * UNIT
STEP = "1p"
MAX_STEP = "2p"
KIT_INVERTER = "INVx1_ASAP7_75t_R"
CLOCK_DRIVERS = 4           # kit inverters in parallel, as strong as clk_buf's last stage
CLOCK_RAMP = 20e-12         # 0-100 % ramp of a PWL clock or data source
OUTPUT_LOAD = "0.6f"        # logic input pin on every data, edge and clk1g output
CTLE_LOAD = "{160*res_scale}"   # CTLE output resistance, the slicer's source impedance
FINISHED = "blocks_run_finished"

BLOCKS = ["spice/frontend.sp", "spice/slicers.sp", "spice/clocking.sp",
          "spice/demux.sp", "spice/rx_analog.sp"]
KIT = "build/kit/cells.sp"
CHANNEL = "build/channel/channel.sp"

# front end
GAIN_CODE = 0b010
PEAK_CODE = 0b0110
AC_PER_DECADE = 25
AC_START, AC_STOP = 1e6, 100e9

# slicer
SLICER_START = 0.5e-9       # first clock rising edge
RESOLVE_MV = 10.0
RESOLVE_CYCLES = 6
STEP_MV = 20.0
COARSE_OFFSETS = np.linspace(-40e-12, 60e-12, 16)
FINE_POINTS = 16
INPUT_RAMP = 10e-12
RETURN_AT = 110e-12         # step input back to the low level, after the decision
DECIDE_AT = 200e-12         # SR output read after each clock edge

# ring
CODE_NEAR_TARGET = (11, 256)   # 3.6 to 4.0 GHz at tt, ss and ff
SHAPE_CODES = [(0, 0), (5, 512), (10, 512), (15, 1023)]
ALONE_STOP = 5e-9
SHAPE_STOP = 3e-9
LOADED_STOP = 2.2e-9
TREND_START = 1e-9          # ring runs measured after the start-up swing
TREND_EDGES = 6             # ck0 edges after TREND_START that a trend needs
LOADED_SKIP = 0.4e-9        # demux and phase buffers settle from their start
LOADED_PERIODS = 7          # ring periods after the skip, for a ring slower than planned
SLICER_DIFF = 0.01          # slicer input held 10 mV off so that each slicer decides
SUPPLY_STEP = 0.01
LEVEL_MARGIN = 0.005        # vring levels of the DAC table beyond the runs' own
REACH = {"3g6": 3.6e9, "4g4": 4.4e9}    # acquisition starts 10 % either side of 4 GHz
TRACK_HZ = 4e9
CORNER_WORKERS = 4          # ngspice runs side by side within one corner, one thread each
SLOPE_CODES = 16            # loaded runs this far either side of the code near the target
BAND_SEARCH_FINE = 256      # fine code of the logic's band search
RING_START = {"p1": 0.0, "n1": 0.3, "p2": 0.3, "n2": 0.0,
              "p3": 0.0, "n3": 0.3, "p4": 0.3, "n4": 0.0}

# demux
DEMUX_START = 0.3e-9        # first ck0 rising edge
DEMUX_STOP = 4.9e-9         # five clk1g edges: three whole words after the first
DEMUX_MAX_STEP = "5p"       # edges within 1 ps of a 2 ps run, a third cheaper
SLICER_DELAY = 50e-12       # clock edge to SR output, about the slicer's resolve time
MARKER = range(44, 48)      # one 4 GHz cycle that breaks the stimulus' 32-bit period


class BlockError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck assembly and runs
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, root, header, netlist, workdir, vdd):
        self.root = Path(root)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.workdir = Path(workdir)
        self.vdd = float(vdd)
        self.cpu = {}
        for path in [self.header, self.netlist, *[self.root / block for block in BLOCKS],
                     self.root / KIT, self.root / CHANNEL]:
            if not path.is_file():
                raise BlockError(f"missing input {path}")
        osdi = os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi")
        if not Path(osdi).is_file():
            raise BlockError(f"missing OSDI model {osdi}")
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {self.root / block}" for block in BLOCKS]
        return lines + [f".include {self.root / KIT}", f".include {self.root / CHANNEL}"]

    def supplies(self):
        return [f"vrx vdd_rx 0 {self.vdd}", f"vdig vdd_dig 0 {self.vdd}"]

    def static_drivers(self, levels, supply="vdd_dig"):
        """A kit inverter on every static digital input, its source at the complement."""
        lines = []
        for net, level in levels.items():
            lines.append(f"vin_{net} in_{net} 0 dc {0 if level else self.vdd}")
            lines.append(f"xinv_{net} 0 {supply} in_{net} {net} {KIT_INVERTER}")
        return lines

    def pwl_driver(self, net, changes, start_level, count=1, ramp=CLOCK_RAMP):
        """Kit inverters driven by a PWL source; changes are (time, new level) at the output."""
        points = digital_pwl(changes, start_level, ramp)
        text = " ".join(f"{at:.5e} {self.vdd * (1 - level):.4f}" for at, level in points)
        lines = [f"vpw_{net} pin_{net} 0 pwl({text})"]
        lines += [f"xdrv_{net}_{index} 0 vdd_dig pin_{net} {net} {KIT_INVERTER}"
                  for index in range(count)]
        return lines

    def transient(self, stop, raw, ic=(), nodeset=(), max_step=MAX_STEP):
        lines = []
        for first in range(0, len(ic), 40):
            lines.append(".ic " + " ".join(ic[first:first + 40]))
        for first in range(0, len(nodeset), 40):
            lines.append(".nodeset " + " ".join(nodeset[first:first + 40]))
        return lines + [
            f".tran {STEP} {stop:.4e} 0 {max_step}",
            ".control",
            "set filetype=binary",
            "run",
            f"write {raw}",
            f"echo {FINISHED}",
            ".endc",
        ]

    def run(self, name, body):
        """One ngspice run; ASAP7 can abort with exit code 0, so the log is read."""
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text("\n".join([f"* blocks {name}", *self.includes(), *body, ".end"]) + "\n")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        return check_log(log, process.returncode)


def check_log(log, returncode=0):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    problems = [line.strip()[:200] for line in text.splitlines()
                if re.search(r"^error|timestep too small|aborted|simulation interrupted",
                             line.strip(), re.I)]
    if returncode != 0 or problems or FINISHED not in text:
        detail = "; ".join(problems[:5]) or f"exit {returncode}, no completion line"
        raise BlockError(f"ngspice run {Path(log).name} failed: {detail}")
    return text


def digital_pwl(changes, start_level, ramp):
    """PWL points of a logic level that changes at the given times, ramps centred there."""
    points = [(0.0, start_level)]
    level = start_level
    for at, new in sorted(changes):
        if new == level:
            continue
        if at - ramp / 2 <= points[-1][0]:
            raise BlockError(f"level changes at {at:.4e} s are closer than the ramp")
        points += [(at - ramp / 2, level), (at + ramp / 2, new)]
        level = new
    return points


def code_levels(band, fine, ring_en=1):
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(10)})
    levels["ring_en"] = ring_en
    return levels


def waves_of(bench, name):
    try:
        return measure.read_raw(bench.workdir / f"{name}.raw")
    except (OSError, measure.MeasureError) as error:
        raise BlockError(f"{name}: {error}") from error


def vector(waves, name):
    key = f"v({name})"
    if key not in waves:
        raise BlockError(f"no vector {name} in the run")
    return waves[key]


def supply_power(waves, vdd, first, last):
    """Mean power drawn from vrx over [first, last], W."""
    names = [name for name in ("i(vrx)", "vrx#branch") if name in waves]
    if not names:
        raise BlockError("no vrx current in the run")
    current = -waves[names[0]]
    power = vdd * measure.mean_over(waves["time"], current, first, last)
    if not power > 0:
        raise BlockError(f"supply power {power!r} W over the window is not positive")
    return power


def nodes_under(waves, prefixes):
    """Circuit nodes of a run under the given prefixes, device-internal nodes left out."""
    found = [key[2:-1] for key in waves
             if key.startswith("v(") and "#" not in key
             and any(key[2:-1].startswith(prefix) for prefix in prefixes)]
    if not found:
        raise BlockError("no node under " + " ".join(prefixes))
    return found


def nearest(found, wanted, tolerance, what):
    """The found time nearest each wanted time, within the tolerance."""
    found = np.asarray(found, dtype=float)
    if len(found) == 0:
        raise BlockError(f"no {what} edge")
    result = []
    for at in np.asarray(wanted, dtype=float):
        best = found[np.argmin(np.abs(found - at))]
        if abs(best - at) > tolerance:
            raise BlockError(f"no {what} edge within {tolerance:.3g} s of {at:.4e} s")
        result.append(best)
    return np.array(result)


def read_table(path, names):
    """Real vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from error
    if rows.size == 0 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise BlockError(f"{path}: {rows.shape[1] if rows.size else 0} columns "
                         f"for {len(header)} names, or values that are not finite")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise BlockError(f"{path}: missing " + " ".join(missing[:5]))
    return columns


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

def boost_figures(frontend):
    """Boost at 8 GHz of the least and greatest peaking codes, as the frontend bench defines it."""
    freq = np.asarray(frontend["frequency_hz"], dtype=float)
    figures = {}
    for code in (0, 15):
        pairs = np.asarray(frontend["transfer"][str(code)], dtype=float)
        gain = pairs[:, 0] + 1j * pairs[:, 1]
        try:
            figures[f"boost_code{code}_db"] = float(frontend_post.boost_db(freq, gain))
        except frontend_post.PostError as error:
            raise BlockError(f"boost of code {code}: {error}") from error
    return figures


def frontend_run(bench):
    """AC of the front end loaded by eight parked slicers, every peaking code at gain 010."""
    peak = " ".join(f"ctle_peak{bit}" for bit in range(3, -1, -1))
    gain = " ".join(f"ctle_gain{bit}" for bit in range(2, -1, -1))
    levels = {f"ctle_peak{bit}": (PEAK_CODE >> bit) & 1 for bit in range(4)}
    levels.update({f"ctle_gain{bit}": (GAIN_CODE >> bit) & 1 for bit in range(3)})
    levels.update(ctle_en=1, ckl=0)
    body = bench.supplies() + [
        "vsp src_p 0 dc 0 ac 0.5",
        "vsn src_n 0 dc 0 ac 0.5 180",
        "rsp src_p blk_p 50",
        "rsn src_n blk_n 50",
        "cbp blk_p rxp 100n",
        "cbn blk_n rxn 100n",
        f"xfe rxp rxn slp sln {peak} {gain} ctle_en vdd_rx 0 frontend",
        "xsl slp sln ckl ckl ckl ckl ckl ckl ckl ckl d0 d1 d2 d3 e0 e1 e2 e3 vdd_rx 0 slicers",
    ] + [f"cw_{net} {net} 0 {{wire_cap}}" for net in ["rxp", "rxn", "slp", "sln", "ckl"]]
    body += bench.static_drivers(levels)

    # The operating point at the lane's peaking code gives the slicers' common
    # mode, then each code is one AC sweep.
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "let input_cm = (v(slp) + v(sln)) / 2", "echo blocks_input_cm $&input_cm",
               "let supply_current = -i(vrx)", "echo blocks_supply_current $&supply_current"]
    for code in range(16):
        for bit in range(4):
            control.append(f"alter vin_ctle_peak{bit} dc = {0 if (code >> bit) & 1 else bench.vdd}")
        control += [f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
                    "let pad = v(rxp) - v(rxn)",
                    "let out = v(slp) - v(sln)",
                    "let current = (i(vsn) - i(vsp)) / 2",
                    f"wrdata frontend_code{code}.dat pad out current"]
    control += [f"echo {FINISHED}", ".endc"]
    text = bench.run("frontend", body + control)

    found = re.search(r"^blocks_input_cm\s+(\S+)", text, re.M)
    if not found:
        raise BlockError("frontend: no common mode in the log")
    input_cm = float(found.group(1))
    found = re.search(r"^blocks_supply_current\s+(\S+)", text, re.M)
    if not found or not float(found.group(1)) > 0:
        raise BlockError("frontend: no supply current in the log")
    power = bench.vdd * float(found.group(1))

    transfer = {}
    freq = None
    for code in range(16):
        try:
            points, vectors = frontend_post.read_ac(bench.workdir / f"frontend_code{code}.dat")
        except frontend_post.PostError as error:
            raise BlockError(str(error)) from error
        if freq is None:
            freq = points
        elif len(points) != len(freq) or not np.allclose(points, freq):
            raise BlockError(f"frontend: code {code} has another frequency axis")
        if {"pad", "out", "current"} - set(vectors):
            raise BlockError(f"frontend: code {code} lacks pad, out or current")
        gain_vector = vectors["out"] / vectors["pad"]
        transfer[str(code)] = np.column_stack([gain_vector.real, gain_vector.imag]).tolist()
        if code == PEAK_CODE:
            impedance = vectors["pad"] / vectors["current"]
    if freq[0] > AC_START * 1.001 or freq[-1] < AC_STOP * 0.999:
        raise BlockError("frontend: sweep does not span 1 MHz to 100 GHz")
    frontend = {"gain_code": GAIN_CODE, "frequency_hz": freq.tolist(), "transfer": transfer,
                "zin_ohm": np.column_stack([impedance.real, impedance.imag]).tolist()}
    return frontend, input_cm, power


# ----------------------------------------------------------------------------
# Slicer
# ----------------------------------------------------------------------------

def sampling_instant(offsets, decisions):
    """Effective sampling instant from a table of step times and decisions.

    The input steps from low to high at each offset from the clock edge, so
    the decision is 1 for early steps and 0 for late ones. The splits with
    the fewest disagreements are taken, and a tie between splits gives their
    middle; returns (instant, low end, high end of the bracket).
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(offsets) != len(decisions) or len(offsets) < 2:
        raise BlockError("the decision table needs two entries or more")
    if not (np.any(decisions == 1) and np.any(decisions == 0)):
        raise BlockError("the decision does not change over the step times")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    wrong = np.array([np.count_nonzero(decisions[:split] == 0)
                      + np.count_nonzero(decisions[split:] == 1)
                      for split in range(1, len(offsets))])
    if wrong.min() > 1:
        raise BlockError(f"the decision changes {wrong.min() + 1} times over the step times")
    splits = 1 + np.nonzero(wrong == wrong.min())[0]
    middles = 0.5 * (offsets[splits - 1] + offsets[splits])
    return float(np.mean(middles)), float(offsets[splits[0] - 1]), float(offsets[splits[-1]])


def slicer_run(bench, name, input_cm, offsets):
    """One strongarm with its SR latch: resolve cycles at +-10 mV, then input steps."""
    count = RESOLVE_CYCLES + len(offsets)
    edges = SLICER_START + RING_PERIOD * np.arange(count)
    clock = []
    for edge in edges:
        clock += [(edge, 1), (edge + RING_PERIOD / 2, 0)]

    # differential input, volts
    points = [(0.0, RESOLVE_MV)]
    for index, edge in enumerate(edges[:RESOLVE_CYCLES]):
        level = RESOLVE_MV if index % 2 == 0 else -RESOLVE_MV
        points += [(edge - 0.4 * RING_PERIOD - INPUT_RAMP / 2, points[-1][1]),
                   (edge - 0.4 * RING_PERIOD + INPUT_RAMP / 2, level)]
    for edge, offset in zip(edges[RESOLVE_CYCLES:], offsets):
        if points[-1][1] != -STEP_MV:
            at = edge - 0.4 * RING_PERIOD
            points += [(at - INPUT_RAMP / 2, points[-1][1]), (at + INPUT_RAMP / 2, -STEP_MV)]
        points += [(edge + offset - INPUT_RAMP / 2, -STEP_MV),
                   (edge + offset + INPUT_RAMP / 2, STEP_MV),
                   (edge + RETURN_AT - INPUT_RAMP / 2, STEP_MV),
                   (edge + RETURN_AT + INPUT_RAMP / 2, -STEP_MV)]
    if np.any(np.diff([at for at, _ in points]) <= 0):
        raise BlockError("slicer input steps overlap")
    text_p = " ".join(f"{at:.5e} {input_cm + 0.5e-3 * mv:.6f}" for at, mv in points)
    text_n = " ".join(f"{at:.5e} {input_cm - 0.5e-3 * mv:.6f}" for at, mv in points)

    # Outputs load as in the slice: wires on both strongarm outputs and qb,
    # and q drives a demux flop whose clock is parked.
    body = bench.supplies() + [
        f"vinp srcp 0 pwl({text_p})",
        f"vinn srcn 0 pwl({text_n})",
        f"rinp srcp inp {CTLE_LOAD}",
        f"rinn srcn inn {CTLE_LOAD}",
        "xsa ck inp inn outp outn vdd_rx 0 strongarm",
        "xsr outn outp q qb vdd_rx 0 sr_latch",
        "xload parked q shift vdd_rx 0 dff_c",
    ] + [f"cw_{net} {net} 0 {{wire_cap}}" for net in ["inp", "inn", "ck", "outp", "outn",
                                                       "q", "qb", "shift"]]
    body += bench.pwl_driver("ck", clock, 0, CLOCK_DRIVERS)
    body += bench.static_drivers({"parked": 0})

    # The parked load flop's inner nodes see only leakage, which at ss and
    # -40 C is too small for the operating point to converge. A 1e-12 S shunt
    # on every node holds them and is far below any current of the run.
    body.append(".option rshunt=1e12")
    stop = edges[-1] + RING_PERIOD
    bench.run(name, body + bench.transient(stop, f"{name}.raw"))

    waves = waves_of(bench, name)
    time_axis = waves["time"]
    half = bench.vdd / 2
    rising = measure.crossings(time_axis, vector(waves, "ck"), half)
    clock_edges = nearest(rising, edges + 10e-12, RING_PERIOD / 4, "slicer clock")
    output = vector(waves, "q")
    decisions = (measure.sample(time_axis, output, clock_edges + DECIDE_AT) > half).astype(int)

    # resolve time of the +-10 mV cycles, the first left out
    resolve = []
    for index in range(1, RESOLVE_CYCLES):
        expected = 1 if index % 2 == 0 else 0
        if decisions[index] != expected:
            raise BlockError(f"slicer decided {decisions[index]} on a {RESOLVE_MV:g} mV input "
                             f"that asks for {expected}")
        edge = clock_edges[index]
        crossing = measure.crossings(time_axis, output, half, rising=bool(expected))
        after = crossing[(crossing > edge) & (crossing < edge + DECIDE_AT)]
        if len(after) == 0:
            raise BlockError("slicer output does not cross half the supply after the clock")
        resolve.append(after[0] - edge)

    # step time at the pins, clock 50 % as the reference
    difference = vector(waves, "inp") - vector(waves, "inn")
    steps = measure.crossings(time_axis, difference, 0.0, rising=True)
    nominal = edges[RESOLVE_CYCLES:] + np.asarray(offsets)
    measured = nearest(steps, nominal, INPUT_RAMP * 2, "slicer input step")
    return measured - clock_edges[RESOLVE_CYCLES:], decisions[RESOLVE_CYCLES:], max(resolve)


def slicer_runs(bench, input_cm):
    """Sampling instant from a coarse and a fine sweep of step times, and resolve time."""
    offsets, decisions, resolve_coarse = slicer_run(bench, "slicer_coarse", input_cm,
                                                    COARSE_OFFSETS)
    instant, low, high = sampling_instant(offsets, decisions)

    # The fine sweep spans the coarse bracket and a quarter of it either side,
    # less the clock driver's own delay.
    shift = float(np.mean(offsets - COARSE_OFFSETS))
    margin = 0.25 * max(high - low, 2e-12)
    fine = np.linspace(low - margin, high + margin, FINE_POINTS) - shift
    offsets, decisions, resolve_fine = slicer_run(bench, "slicer_fine", input_cm, fine)
    instant, low, high = sampling_instant(offsets, decisions)
    resolve = max(resolve_coarse, resolve_fine)
    slicer = {"sampling_delay_s": float(instant), "resolve_s": float(resolve),
              "input_cm_v": float(input_cm)}
    figures = {"slicer_delay_ps": 1e12 * instant, "slicer_bracket_ps": 1e12 * (high - low),
               "slicer_resolve_ps": 1e12 * resolve, "slicer_input_cm_v": input_cm}
    return slicer, figures


# ----------------------------------------------------------------------------
# Ring transients
# ----------------------------------------------------------------------------

CLOCKS = " ".join(f"ck{phase}" for phase in range(8))
BAND_PINS = " ".join(f"band{bit}" for bit in range(3, -1, -1))
FINE_PINS = " ".join(f"fine{bit}" for bit in range(9, -1, -1))


def period_means(time_axis, value, edges):
    """Average of a waveform over each period between consecutive edges."""
    means = []
    for first, last in zip(edges[:-1], edges[1:]):
        means.append(measure.mean_over(time_axis, value, first, last))
    return np.array(means)


def at_rest_bias(deviation, values, slope=None):
    """Value at zero bias deviation and the slope against it.

    Without a slope, a straight line is fitted; with one, each value is moved
    along it.
    """
    deviation = np.asarray(deviation, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 3 or len(values) != len(deviation):
        raise BlockError("the bias fit needs three periods or more")
    if slope is None:
        if np.ptp(deviation) == 0:
            raise BlockError("the bias does not move, so no slope can be fitted")
        slope, intercept = np.polyfit(deviation, values, 1)
        return float(intercept), float(slope)
    return float(np.mean(values - slope * deviation)), float(slope)


def ring_trend(waves, vdd, first, slopes=None):
    """Frequency and vring of a ring run at the mirror bias of its operating point.

    The ring's start kicks vbp through the gate-drain capacitance of the DAC's
    main mirror, and vbp relaxes to its operating-point value over several
    ns. Frequency and vring follow vbp at once, so each is taken where vbp is
    back at rest, from a fit against vbp's deviation per period; an
    extrapolated trend over a few ns errs by several times as much. Returns
    frequency, vring, their slopes against vbp and the trend's tau.
    """
    time_axis = waves["time"]
    edges = measure.crossings(time_axis, vector(waves, "ck0"), vdd / 2)
    edges = edges[edges >= first]
    if len(edges) < TREND_EDGES:
        raise BlockError(f"the ring made fewer than {TREND_EDGES - 1} periods")
    middle = 0.5 * (edges[1:] + edges[:-1])
    frequency = 1.0 / np.diff(edges)
    bias = vector(waves, "xck.xdac.vbp")
    deviation = period_means(time_axis, bias, edges) - bias[0]
    vring = period_means(time_axis, vector(waves, "xck.vring"), edges)
    slopes = slopes or (None, None)
    frequency_rest, frequency_slope = at_rest_bias(deviation, frequency, slopes[0])
    vring_rest, vring_slope = at_rest_bias(deviation, vring, slopes[1])
    _, tau = measure.settled(middle, frequency)
    return {"frequency": frequency_rest, "vring": vring_rest,
            "slopes": (frequency_slope, vring_slope), "tau": tau}


def state_of(waves, hold):
    """.ic entries of the clocking block and its phases at the last point, some nodes held."""
    names = nodes_under(waves, ["xck.", "ck"])
    return [f"v({node})={hold.get(node, vector(waves, node)[-1]):.6g}" for node in names]


def code_state(levels, vdd):
    return [f"v({net})={vdd if level else 0}" for net, level in levels.items()]


def longer_stop(edges):
    """Stop time that gives the trend its edges, or None where the run has them.

    A run with fewer than two edges after the start-up swing is left to fail
    in the trend, since its period is unknown.
    """
    edges = np.asarray(edges, dtype=float)
    after = edges[edges >= TREND_START]
    if len(after) >= TREND_EDGES or len(after) < 2:
        return None
    period = float(np.max(np.diff(after)))
    return TREND_START + (TREND_EDGES + 1) * period


def ring_alone(bench, name, band, fine, stop):
    """The clocking block alone from a differential start."""
    levels = code_levels(band, fine)
    body = bench.supplies() + [f"xck {BAND_PINS} {FINE_PINS} ring_en {CLOCKS} vdd_rx 0 clocking"]
    body += [f"cw_ck{phase} ck{phase} 0 {{wire_cap}}" for phase in range(8)]
    body += bench.static_drivers(levels)
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in levels]
    start = [f"v(xck.{node})={level}" for node, level in RING_START.items()]
    nodeset = code_state(levels, bench.vdd)
    bench.run(name, body + bench.transient(stop, f"{name}.raw", ic=start, nodeset=nodeset))
    waves = waves_of(bench, name)

    # A ring slower than planned runs again, long enough for the trend
    stop = longer_stop(measure.crossings(waves["time"], vector(waves, "ck0"), bench.vdd / 2))
    if stop is not None:
        name = f"{name}_long"
        bench.run(name, body + bench.transient(stop, f"{name}.raw", ic=start, nodeset=nodeset))
        waves = waves_of(bench, name)
    run = ring_trend(waves, bench.vdd, TREND_START)
    bias = {"xck.xdac.vbp": vector(waves, "xck.xdac.vbp")[0]}
    run.update(band=band, fine=fine, state=state_of(waves, bias),
               power=supply_power(waves, bench.vdd, TREND_START, waves["time"][-1]))
    return run


def phase_errors(edges):
    """Error of each phase's rising edge against an ideal eight-phase grid, mean removed.

    edges[k] holds the rising edges of ck k; each period of ck0 must hold
    exactly one edge of every phase.
    """
    reference = np.asarray(edges[0], dtype=float)
    if len(reference) < 2:
        raise BlockError("phase spacing needs two periods or more")
    errors = []
    for phase, phase_edges in enumerate(edges):
        phase_edges = np.asarray(phase_edges, dtype=float)
        offsets = []
        for first, last in zip(reference[:-1], reference[1:]):
            inside = phase_edges[(phase_edges >= first) & (phase_edges < last)]
            if len(inside) != 1:
                raise BlockError(f"ck{phase} has {len(inside)} rising edges in a ck0 period")
            offsets.append(inside[0] - first - phase * (last - first) / len(edges))
        errors.append(np.mean(offsets))
    errors = np.array(errors)
    return errors - errors.mean()


def code_start(state, old_fine, new_fine):
    """.ic entries of a ring state for another fine code, the switched legs left out.

    The legs whose bits differ are left to the operating point, which puts
    their drains where the new code has them.
    """
    changed = [bit for bit in range(10) if ((old_fine ^ new_fine) >> bit) & 1]
    dropped = {f"v(xck.xdac.{node}{bit})" for bit in changed for node in ("rf", "fineb")}
    return [entry for entry in state if entry.split("=")[0] not in dropped]


def ring_loaded(bench, start, input_cm, name="ring_loaded", fine=None):
    """The ring with the slicers on its phases, from the end state of the clocking block alone.

    vbp starts at its operating point, so the ring starts near its steady
    state. The front end is left out and the slicer inputs are held near the
    common mode through the CTLE's output resistance. The demux and divider
    are left out too: behind the phase buffers they moved the ring by 0.004 %
    and its phases by 0.1 ps at tt, and cost three quarters of the run
    (doc/notes/ring-runs-without-demux.md). fine, where given, replaces the
    start's fine code.
    """
    fine = start["fine"] if fine is None else fine
    levels = code_levels(start["band"], fine)
    body = bench.supplies() + [
        f"vslp cmp 0 dc {input_cm + SLICER_DIFF / 2:.6f}",
        f"vsln cmn 0 dc {input_cm - SLICER_DIFF / 2:.6f}",
        f"rslp cmp slp {CTLE_LOAD}",
        f"rsln cmn sln {CTLE_LOAD}",
        f"xsl slp sln {CLOCKS} d0 d1 d2 d3 e0 e1 e2 e3 vdd_rx 0 slicers",
        f"xck {BAND_PINS} {FINE_PINS} ring_en {CLOCKS} vdd_rx 0 clocking",
    ]
    local = ["slp", "sln"] + [f"ck{phase}" for phase in range(8)]
    local += [f"d{index}" for index in range(4)] + [f"e{index}" for index in range(4)]
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in local]
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in levels]
    body += bench.static_drivers(levels)

    # The clocking block and the codes start from their running state, which
    # keeps the operating point short.
    ic = code_start(start["state"], start["fine"], fine) + code_state(levels, bench.vdd)
    stop = max(LOADED_STOP, LOADED_SKIP + LOADED_PERIODS / start["frequency"])
    bench.run(name, body + bench.transient(stop, f"{name}.raw", ic=ic))

    # vbp hardly moves from its start, so the slopes come from the run alone
    waves = waves_of(bench, name)
    run = ring_trend(waves, bench.vdd, LOADED_SKIP, start["slopes"])
    time_axis = waves["time"]
    edges = [measure.crossings(time_axis, vector(waves, f"ck{phase}"), bench.vdd / 2)
             for phase in range(8)]
    edges = [phase_edges[phase_edges >= LOADED_SKIP] for phase_edges in edges]
    run["phase_error_s"] = phase_errors(edges)
    run.update(band=start["band"], fine=fine)
    return run


# ----------------------------------------------------------------------------
# Ring DAC
# ----------------------------------------------------------------------------

def dac_currents(off, increments):
    """Current of every band and fine code from the all-off current and each bit's increment.

    off has one entry a band and increments one row of ten a band; the
    result is bands x 1024.
    """
    off = np.asarray(off, dtype=float)
    increments = np.asarray(increments, dtype=float)
    if increments.shape != (len(off), 10):
        raise BlockError(f"DAC increments of shape {increments.shape} for {len(off)} bands")
    bits = (np.arange(1024)[:, None] >> np.arange(10)) & 1
    return off[:, None] + increments @ bits.T


def dac_run(bench, levels, code):
    """DC currents of ring_dac with vring held by a source at two levels.

    Every band is solved with its fine bits all off and with each bit alone
    on. The fine bits switch binary-weighted mirrors of vbp into vring, so
    with vring held their currents add exactly and every code follows by
    superposition. The code near the target is also solved directly, at vdd
    and at vdd +-10 mV, for the supply sensitivity and as a check.
    """
    supplies = {"minus": bench.vdd - SUPPLY_STEP, "nominal": bench.vdd,
                "plus": bench.vdd + SUPPLY_STEP}
    off, increments = [], []
    for band in range(16):
        configurations = {f"off": (band, 0, "nominal")}
        configurations.update({f"bit{bit}": (band, 1 << bit, "nominal") for bit in range(10)})
        if band == code[0]:
            configurations.update({f"code_{tag}": (code[0], code[1], tag) for tag in supplies})
        current = dac_deck(bench, f"dac_b{band}", levels, supplies, configurations)
        off.append(current["off"])
        increments.append([current[f"bit{bit}"] - current["off"] for bit in range(10)])
        if band == code[0]:
            supply = {tag: current[f"code_{tag}"] for tag in supplies}
    return np.array(off), np.array(increments), supply


def two_level_sweep(low, high):
    """DC sweep of vlevel that lands on both levels.

    The step falls 1 nV short of the span, because a step rounded up past
    it leaves the sweep with the low level alone.
    """
    if not high - low > 1e-6:
        raise BlockError(f"vring levels {low:.6f} and {high:.6f} V make no sweep")
    return f"dc vlevel {low:.6f} {high:.6f} {high - low - 1e-9:.9f}"


def dac_deck(bench, name, levels, supplies, configurations):
    """One deck of ring_dac instances at the two vring levels; currents by configuration."""
    low, high = levels
    body = bench.supplies() + [f"vlevel vhold 0 dc {low:.6f}"]
    nodeset = []
    for tag, supply in supplies.items():
        body += [f"vdac_{tag} vdd_{tag} 0 {supply:.6f}",
                 f"vin_one_{tag} in_one_{tag} 0 dc 0",
                 f"xinv_one_{tag} 0 vdd_{tag} in_one_{tag} one_{tag} {KIT_INVERTER}",
                 f"vin_zero_{tag} in_zero_{tag} 0 dc {supply:.6f}",
                 f"xinv_zero_{tag} 0 vdd_{tag} in_zero_{tag} zero_{tag} {KIT_INVERTER}"]
        nodeset += [f"v(one_{tag})={supply:.6f}", f"v(zero_{tag})=0"]

    # The kit inverters' rail outputs stall Newton from a cold start, so the
    # operating point starts from nodesets of every node.
    for label, (band, fine, tag) in configurations.items():
        pins = [f"one_{tag}" if (band >> bit) & 1 else f"zero_{tag}" for bit in range(3, -1, -1)]
        pins += [f"one_{tag}" if (fine >> bit) & 1 else f"zero_{tag}" for bit in range(9, -1, -1)]
        body += [f"x{label} {' '.join(pins)} one_{tag} vring_{label} enb_{label} vdd_{tag} 0 "
                 "ring_dac", f"vh_{label} vring_{label} vhold dc 0"]
        supply = supplies[tag]
        bias = supply - 0.2 - 0.03 * band / 15
        nodeset += [f"v(x{label}.vbp)={bias:.4f}", f"v(x{label}.enb)=0"]
        nodeset += [f"v(x{label}.rb{bit})={supply if (band >> bit) & 1 else bias:.4f}"
                    for bit in range(4)]
        for bit in range(10):
            on = (fine >> bit) & 1
            nodeset += [f"v(x{label}.rf{bit})={low + 0.02 if on else supply:.4f}",
                        f"v(x{label}.fineb{bit})={0 if on else supply:.4f}"]
    body += [".nodeset " + " ".join(nodeset[first:first + 40])
             for first in range(0, len(nodeset), 40)]
    currents = [f"i(vh_{label})" for label in configurations]
    body += [".control", "set wr_singlescale", "set wr_vecnames", two_level_sweep(low, high),
             f"wrdata {name}.dat " + " ".join(currents),
             f"echo {FINISHED}", ".endc"]
    bench.run(name, body)
    table = read_table(bench.workdir / f"{name}.dat", currents)
    sweep = table.get("v-sweep")
    if sweep is None or len(sweep) != 2 or not np.allclose(sweep, levels, rtol=0, atol=1e-6):
        raise BlockError(f"{name}: the sweep does not hold the two vring levels")
    return {label: table[f"i(vh_{label})"] for label in configurations}


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

def at_level(values, levels, vring):
    """Linear in vring between the values at the two held levels (last axis)."""
    low, high = levels
    values = np.asarray(values, dtype=float)
    weight = (np.asarray(vring, dtype=float) - low) / (high - low)
    return values[..., 0] + (values[..., 1] - values[..., 0]) * weight


def local_exponent(minus, plus, currents, levels):
    """Exponent of frequency against current between two runs of one band.

    Each run's current is the DAC's at the run's own vring, between the two
    held levels: alpha = ln(f+ / f-) / ln(I+ / I-).
    """
    if minus["band"] != plus["band"]:
        raise BlockError("the exponent's runs lie in two bands")
    amps = [float(at_level(np.asarray(currents)[run["band"], run["fine"]], levels, run["vring"]))
            for run in (minus, plus)]
    frequencies = [float(run["frequency"]) for run in (minus, plus)]
    if not all(np.isfinite(value) and value > 0 for value in amps + frequencies):
        raise BlockError(f"currents {amps} and frequencies {frequencies} must be positive")
    if abs(np.log(amps[1] / amps[0])) < 1e-6:
        raise BlockError("the exponent's runs draw the same current")
    return float(np.log(frequencies[1] / frequencies[0]) / np.log(amps[1] / amps[0]))


def ring_curves(points):
    """Quadratic fits in log-log of vring and frequency against the ring current."""
    current = np.log([point["current"] for point in points])
    vring = np.log([point["vring"] for point in points])
    frequency = np.log([point["frequency"] for point in points])
    if len(points) < 3:
        raise BlockError("the ring curves need three runs or more")
    voltage_fit = np.polyfit(current, vring, 2)
    frequency_fit = np.polyfit(current, frequency, 2)
    return (lambda amps: np.exp(np.polyval(voltage_fit, np.log(amps))),
            lambda amps: np.exp(np.polyval(frequency_fit, np.log(amps))))


def operating_current(currents, levels, voltage_of):
    """Ring current where the DAC's output meets the ring's own load line.

    currents holds the DAC current at the two vring levels (last axis).
    """
    levels = np.asarray(levels, dtype=float)
    amps = at_level(currents, levels, levels.mean())
    for _ in range(100):
        updated = at_level(currents, levels, voltage_of(amps))
        if np.any(~np.isfinite(updated)) or np.any(updated <= 0):
            raise BlockError("the ring operating point left the fitted range")
        change = np.max(np.abs(updated / amps - 1))
        amps = updated
        if change < 1e-13:
            return amps
    raise BlockError("the ring operating point does not converge")


def largest_step_pct(table):
    """Largest one-code fine step over all bands, in % of the frequency, and the least."""
    table = np.asarray(table, dtype=float)
    steps = 100 * np.diff(table, axis=1) / table[:, :-1]
    return float(np.max(np.abs(steps))), float(np.min(steps))


def band_step_least_pct(table):
    """Least rise of the ring frequency from one band to the next, at fine code 0, in %.

    The band search takes the frequency to rise with the band code, so a
    step that falls shows as a negative figure.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or not np.all(np.isfinite(table)) \
            or not np.all(table[:, 0] > 0):
        raise BlockError("the ring table has no two bands of positive frequency")
    return 100 * float(np.min(table[1:, 0] / table[:-1, 0] - 1))


def code_for_frequency(table, target):
    """Band and fine code that put the ring at a target frequency.

    Of the bands whose fine range holds the target, the one that needs the
    fine code nearest mid-scale is taken, which leaves the loop the most
    room either way; within it, the code nearest the target.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise BlockError("the ring table is not a finite band by fine code table")
    middle = (table.shape[1] - 1) / 2
    best = None
    for band, row in enumerate(table):
        if not min(row[0], row[-1]) <= target <= max(row[0], row[-1]):
            continue
        fine = int(np.argmin(np.abs(row - target)))
        if best is None or abs(fine - middle) < abs(best[1] - middle):
            best = (band, fine)
    if best is None:
        raise BlockError(f"no band reaches {target / 1e9:g} GHz: the ring spans "
                         f"{table.min() / 1e9:.3f} to {table.max() / 1e9:.3f} GHz")
    return best


def tracking_code(table, target=TRACK_HZ):
    """Band and fine code that the logic's search lands on for a target frequency.

    The band search sets the band bits from the top down at the search's
    fine code and keeps each bit while the ring stays at or below the
    target, so it ends on the highest band that does, or band 0. The fine
    code is then the nearest within that band.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] <= BAND_SEARCH_FINE or not np.all(np.isfinite(table)):
        raise BlockError("the ring table is not a finite band by fine code table")
    band = 0
    for bit in reversed(range(int(table.shape[0]).bit_length() - 1)):
        trial = band | (1 << bit)
        if trial < table.shape[0] and table[trial, BAND_SEARCH_FINE] <= target:
            band = trial
    return band, int(np.argmin(np.abs(table[band] - target)))


def reach_figures(table, amps, voltage_of, vdd, targets=REACH):
    """Band, fine code and vring at each target, and the DAC source's headroom.

    The headroom is vdd less the highest vring that a target needs, which is
    what the DAC's main mirror keeps across it.
    """
    figures = {}
    needed = []
    for label, target in targets.items():
        band, fine = code_for_frequency(table, target)
        vring = float(voltage_of(np.asarray(amps, dtype=float)[band, fine]))
        if not np.isfinite(vring) or not 0 < vring < vdd:
            raise BlockError(f"vring of {vring:.4g} V at {target / 1e9:g} GHz is outside "
                             f"0 to {vdd:g} V")
        needed.append(vring)
        figures.update({f"ring_band_{label}": band, f"ring_fine_{label}": fine,
                        f"ring_vring_{label}_v": vring})
    if not needed:
        raise BlockError("no reach target")
    figures["ring_headroom_mv"] = 1e3 * (vdd - max(needed))
    return figures


def alone_runs(bench, pool):
    """The clocking block alone near the target and at the shape codes; the near run and all."""
    shapes = [pool.submit(ring_alone, bench, f"ring_shape_b{band}_f{fine}", band, fine,
                          SHAPE_STOP) for band, fine in SHAPE_CODES]
    near = ring_alone(bench, "ring_alone", *CODE_NEAR_TARGET, ALONE_STOP)
    return near, [near] + [shape.result() for shape in shapes]


def dac_table(bench, runs):
    """DAC currents at two vring levels that span every run: levels, currents, supply runs.

    Each run's current is set on its entry, at the run's own vring.
    """
    levels = (round(min(run["vring"] for run in runs) - LEVEL_MARGIN, 6),
              round(max(run["vring"] for run in runs) + LEVEL_MARGIN, 6))
    off, increments, supply = dac_run(bench, levels, CODE_NEAR_TARGET)
    currents = np.moveaxis(np.array([dac_currents(off[:, level], increments[:, :, level])
                                     for level in range(2)]), 0, -1)
    for run in runs:
        run["current"] = float(at_level(currents[run["band"], run["fine"]], levels, run["vring"]))
    return levels, currents, supply


def band_figures(bench):
    """The band steps from the clocking block alone and the DAC's currents.

    The clock loads scale every code's frequency by one factor, which drops
    out of the ratio of one band to the next, so no loaded run is needed.
    """
    with ThreadPoolExecutor(max_workers=CORNER_WORKERS) as pool:
        _, runs = alone_runs(bench, pool)
    levels, currents, _ = dac_table(bench, runs)
    voltage_of, frequency_of = ring_curves(runs)
    table = frequency_of(operating_current(currents, levels, voltage_of))
    return {"band_step_least_pct": band_step_least_pct(table),
            "band_step_most_pct": 100 * float(np.max(table[1:, 0] / table[:-1, 0] - 1))}


def ring_runs(bench, input_cm, with_sides=True):
    """Ring table from DAC currents and a few transients, and the ring's figures.

    The clocking block alone at five codes gives the ring's vring and
    frequency against its current, and one run with every clock load scales
    that curve; the phase buffers are AC-coupled, so the loads hardly move
    the ring. tau is the frequency's settling from the start of the run near
    the target, which is vbp's own relaxation. With with_sides, two more loaded
    runs either side of that code give the local exponent of frequency
    against current, which the noise runs and the kicks need and the reach
    does not.
    """
    # the shape runs beside the run near the target, then the loaded runs,
    # which start from its end state, side by side
    with ThreadPoolExecutor(max_workers=CORNER_WORKERS) as pool:
        near, runs = alone_runs(bench, pool)
        tau = near["tau"]
        loaded = pool.submit(ring_loaded, bench, near, input_cm)
        sides = [pool.submit(ring_loaded, bench, near, input_cm,
                             name=f"ring_loaded_f{near['fine'] + offset}",
                             fine=near["fine"] + offset)
                 for offset in (-SLOPE_CODES, SLOPE_CODES)] if with_sides else []
        loaded, sides = loaded.result(), [side.result() for side in sides]

    # DAC currents at two vring levels that span every run
    levels, currents, supply = dac_table(bench, runs)
    band, fine = CODE_NEAR_TARGET
    superposition_ppm = 1e6 * float(np.max(np.abs(currents[band, fine] / supply["nominal"] - 1)))

    # frequency against current from the runs, scaled to the loaded ring
    voltage_of, frequency_of = ring_curves(runs)
    fit_error = max(abs(frequency_of(run["current"]) / run["frequency"] - 1) for run in runs)
    amps = operating_current(currents, levels, voltage_of)
    ratio = frequency_of(amps[band, fine] * 1.01) / frequency_of(amps[band, fine] / 1.01)
    exponent = float(np.log(ratio) / np.log(1.01 ** 2))
    local = local_exponent(*sides, currents, levels) if sides else None
    scale = loaded["frequency"] / frequency_of(amps[band, fine])
    table = frequency_of(amps) * scale

    # supply: the DAC current scales by its change at the held levels
    shifted = {}
    for tag in ("minus", "plus"):
        ratio = supply[tag] / supply["nominal"]
        amps_tag = operating_current(currents[band, fine] * ratio, levels, voltage_of)
        shifted[tag] = frequency_of(amps_tag) * scale
    supply_pct_per_mv = 100 * (shifted["plus"] - shifted["minus"]) / table[band, fine] \
        / (2e3 * SUPPLY_STEP)

    step, least = largest_step_pct(table)
    phase_error_ui = loaded["phase_error_s"] / UNIT
    ring = {"frequency_hz": table.tolist(), "tau_s": float(tau),
            "supply_pct_per_mv": float(supply_pct_per_mv),
            "phase_error_ui": phase_error_ui.tolist(), "dac_step_pct": step,
            "current_exponent_fit": exponent}
    figures = {
        "ring_min_ghz": table[0, 0] / 1e9,
        "ring_max_ghz": table[15, 1023] / 1e9,
        "ring_loaded_ghz": loaded["frequency"] / 1e9,
        "power_clocking_mw": 1e3 * near["power"],
        "power_clocking_ghz": near["frequency"] / 1e9,
        "ring_load_shift_pct": 100 * (loaded["frequency"] / near["frequency"] - 1),
        "ring_tau_ns": tau * 1e9,
        "ring_supply_pct_per_mv": supply_pct_per_mv,
        "ring_phase_error_ps": 1e12 * float(np.max(np.abs(loaded["phase_error_s"]))),
        "ring_fit_error_pct": 100 * fit_error,
        "ring_current_ua": 1e6 * amps[band, fine],
        "ring_current_exponent": exponent,
        "dac_step_pct": step,
        "dac_step_least_pct": least,
        "dac_superposition_ppm": superposition_ppm,
        "fine_span_least_pct": 100 * float(np.min(table[:, -1] / table[:, 0] - 1)),
        "band_step_most_pct": 100 * float(np.max(table[1:, 0] / table[:-1, 0] - 1)),
        "band_step_least_pct": band_step_least_pct(table),
    }
    if local is not None:
        ring["current_exponent_local"] = local
        figures.update(ring_current_exponent_local=local, ring_current_exponent_ratio=local / exponent)
    figures.update(reach_figures(table, amps, voltage_of, bench.vdd))
    track_band, track_fine = tracking_code(table)
    figures.update(ring_track_band=track_band, ring_track_fine=track_fine,
                   ring_vring_track_v=float(voltage_of(amps[track_band, track_fine])))
    return ring, figures, near


# ----------------------------------------------------------------------------
# Demux
# ----------------------------------------------------------------------------

def demux_stimulus(count, seed_data=0x5A, seed_edge=0x33):
    """Data and edge streams whose bits flip every 16, with one 4-bit marker.

    Every output then toggles at almost every clk1g cycle whatever the
    divider's start, and the marker makes the alignment unique.
    """
    streams = []
    for seed in (seed_data, seed_edge):
        word = measure.prbs7(16, seed)
        bits = np.array([word[index % 16] ^ ((index // 16) & 1) for index in range(count)],
                        dtype=np.int8)
        for index in MARKER:
            if index < count:
                bits[index] ^= 1
        streams.append(bits)
    return streams


def transitions(time_axis, value, vdd):
    """Start (leaving 10 % of the swing) and end (reaching 90 %) of every output edge."""
    found = []
    for rising in (True, False):
        leave = measure.crossings(time_axis, value, (0.1 if rising else 0.9) * vdd, rising)
        reach = measure.crossings(time_axis, value, (0.9 if rising else 0.1) * vdd, rising)
        for start in leave:
            after = reach[reach >= start]
            if len(after):
                found.append((start, after[0]))
    return sorted(found)


def setup_hold(clock_edges, edges_by_output, first, last):
    """Worst settle-before and hold-after margins of outputs around clock rising edges.

    edges_by_output maps an output to its (start, end) transitions; only
    transitions between first and last count, and every output must have one.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    setup = hold = np.inf
    for name, found in edges_by_output.items():
        inside = [(start, end) for start, end in found if first <= start and end <= last]
        if not inside:
            raise BlockError(f"demux output {name} does not toggle in the measured window")
        for start, end in inside:
            before = clock_edges[clock_edges <= start]
            after = clock_edges[clock_edges > end]
            if len(before) == 0 or len(after) == 0:
                raise BlockError(f"demux output {name} changes outside the clock edges")
            hold = min(hold, start - before[-1])
            setup = min(setup, after[0] - end)
    return float(setup), float(hold)


def demux_latency(sample_times, clock_edges, read_edges, offset):
    """clk1g edges from each bit's sampling instant to the edge after which it is on the outputs.

    Word k is read at read_edges[k], so it appeared after the clk1g edge
    before that; its bit i is sent bit 16*k + i - offset, sampled at
    sample_times of that index. Returns one row of 16 counts for every word
    whose bits were all sent.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    rows = []
    for word, read in enumerate(read_edges):
        previous = clock_edges[clock_edges < read]
        if len(previous) == 0:
            raise BlockError("a word is read at the first clk1g edge")
        indices = 16 * word + np.arange(16) - offset
        if indices[0] < 0 or indices[-1] >= len(sample_times):
            continue
        sampled = np.asarray(sample_times)[indices]
        rows.append([int(np.count_nonzero((clock_edges > at) & (clock_edges <= previous[-1])))
                     for at in sampled])
    if not rows:
        raise BlockError("no word read lies wholly in the sent stream")
    rows = np.array(rows)
    if np.any(rows != rows[0]):
        raise BlockError("demux latency differs from word to word")
    return rows[0]


def demux_run(bench):
    """The demux and divider from PWL-driven clocks and slicer outputs of known bits."""
    count = int((DEMUX_STOP - DEMUX_START) / UNIT)
    data, edge = demux_stimulus(count)
    data_nets = " ".join(f"data{bit}" for bit in range(16))
    edge_nets = " ".join(f"edge{bit}" for bit in range(16))
    outputs = [f"data{bit}" for bit in range(16)] + [f"edge{bit}" for bit in range(16)] + ["clk1g"]
    body = bench.supplies() + [
        f"xdm d0 d1 d2 d3 e0 e1 e2 e3 {CLOCKS} {data_nets} {edge_nets} clk1g vdd_rx 0 demux"]
    local = [f"ck{phase}" for phase in range(8)]
    local += [f"d{index}" for index in range(4)] + [f"e{index}" for index in range(4)]
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in local]
    body += [f"cl_{net} {net} 0 {OUTPUT_LOAD}" for net in outputs]
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in outputs]

    # ring-like clocks, ck k rising at k x 45 degrees
    cycles = int(np.ceil(DEMUX_STOP / RING_PERIOD))
    for phase in range(8):
        rise = DEMUX_START + phase * RING_PERIOD / 8 + RING_PERIOD * np.arange(cycles)
        changes = [(at, 1) for at in rise] + [(at + RING_PERIOD / 2, 0) for at in rise]
        body += bench.pwl_driver(f"ck{phase}", changes, 0, CLOCK_DRIVERS)

    # data phase p is sampled on ck 2p and edge phase p on ck 2p+1
    for phase in range(4):
        for stream, prefix, lag in ((data, "d", 0.0), (edge, "e", 0.5)):
            indices = np.arange(phase, count, 4)
            changes = [(DEMUX_START + (index + lag) * UNIT + SLICER_DELAY, int(stream[index]))
                       for index in indices]
            body += bench.pwl_driver(f"{prefix}{phase}", changes, int(stream[phase]))

    # The single-phase flops rest at zero as in the ring run with loads, and
    # the driven nets and outputs start from their rest levels.
    names = body + [f".tran {STEP} 2e-12 0 {MAX_STEP} uic", ".control", "set filetype=binary",
                    "run", "write demux_names.raw", f"echo {FINISHED}", ".endc"]
    bench.run("demux_names", names)
    rest = [f"v({node})=0" for node in nodes_under(waves_of(bench, "demux_names"), ["xdm."])]
    nodeset = [f"v(ck{phase})=0" for phase in range(8)]
    nodeset += [f"v(d{phase})={bench.vdd * data[phase]}" for phase in range(4)]
    nodeset += [f"v(e{phase})={bench.vdd * edge[phase]}" for phase in range(4)]
    nodeset += [f"v({net})={bench.vdd}" for net in outputs]
    body += bench.transient(DEMUX_STOP, "demux.raw", ic=rest, nodeset=nodeset,
                            max_step=DEMUX_MAX_STEP)
    bench.run("demux", body)

    waves = waves_of(bench, "demux")
    time_axis = waves["time"]
    half = bench.vdd / 2
    clock = measure.crossings(time_axis, vector(waves, "clk1g"), half)
    if len(clock) < 5:
        raise BlockError(f"clk1g made {len(clock)} rising edges, fewer than five")

    # sampling instants at the driven clocks' 50 % points
    samples = {}
    for phase in range(8):
        rising = measure.crossings(time_axis, vector(waves, f"ck{phase}"), half)
        nominal = DEMUX_START + phase * UNIT / 2 + RING_PERIOD * np.arange(count // 4 + 1)
        nominal = nominal[nominal < DEMUX_STOP - 20e-12]
        samples[phase] = nearest(rising, nominal + 10e-12, UNIT / 4, f"ck{phase}")
    data_times = np.array([samples[2 * (index % 4)][index // 4] for index in range(count)
                           if index // 4 < len(samples[2 * (index % 4)])])
    edge_times = np.array([samples[2 * (index % 4) + 1][index // 4] for index in range(count)
                           if index // 4 < len(samples[2 * (index % 4) + 1])])

    # words read at every clk1g edge after the first, bit 0 oldest
    read = clock[1:]
    figures = {}
    latency = {}
    offsets = {}
    for label, stream, times in (("data", data, data_times), ("edge", edge, edge_times)):
        levels = [vector(waves, f"{label}{bit}") for bit in range(16)]
        _, received = measure.word_stream(time_axis, vector(waves, "clk1g"), levels, half,
                                          first=read[0])
        offset, errors, checked = measure.align_and_compare(received[16:], stream, 0, 32)
        if errors:
            raise BlockError(f"demux {label}16 differs from the sent bits in {errors} of "
                             f"{checked} (bit order or timing)")
        if not (-offset <= MARKER[0] and MARKER[-1] < len(received) - 16 - offset):
            raise BlockError(f"demux {label}16: the marker bits were not read, so the "
                             "alignment is not unique")
        latency[label] = demux_latency(times, clock, read[1:], offset)
        offsets[label] = offset
        figures[f"demux_{label}_bits_checked"] = checked
    if offsets["data"] != offsets["edge"]:
        raise BlockError(f"edge16 is {offsets['edge'] - offsets['data']} bits off data16")

    # A word's newest bits can be sampled after the clk1g edge after which
    # the word appears; the latency is that of its oldest bit.
    every = np.concatenate(list(latency.values()))
    if np.any(np.diff(latency["data"]) > 0) or every.max() - every.min() > 1 or every.max() < 1:
        raise BlockError(f"demux latency of {every.min()} to {every.max()} clk1g cycles "
                         "does not fall with the bit index")

    found = {net: transitions(time_axis, vector(waves, net), bench.vdd) for net in outputs[:32]}
    setup, hold = setup_hold(clock, found, read[1], clock[-1])
    demux = {"latency_cycles": int(every.max()), "setup_s": setup, "hold_s": hold}
    figures["power_demux_mw"] = 1e3 * supply_power(waves, bench.vdd, read[1], clock[-1])
    figures.update(demux_latency_cycles=int(every.max()),
                   demux_bits_after_edge=int(np.count_nonzero(latency["data"] < every.max())),
                   demux_setup_ps=1e12 * setup, demux_hold_ps=1e12 * hold)
    return demux, figures


# ----------------------------------------------------------------------------
# All block runs
# ----------------------------------------------------------------------------

CPU_GROUPS = [("frontend", "frontend"), ("slicer", "slicer_"), ("ring_alone", "ring_alone"),
              ("ring_shapes", "ring_shape_"), ("ring_loaded", "ring_"), ("dac", "dac_"),
              ("demux", "demux"), ("noise", "noise_")]


def temperature(header):
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        found = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(errors="replace"),
                          re.M | re.I)
        if not found:
            raise BlockError(f"no temperature in the environment or in {header}")
        text = found.group(1)
    try:
        return float(text)
    except ValueError as error:
        raise BlockError(f"temperature {text!r} is not a number") from error


def cpu_figures(cpu):
    """CPU seconds of each group of runs, and of all."""
    figures = {}
    left = dict(cpu)
    for group, prefix in CPU_GROUPS:
        names = [name for name in left if name.startswith(prefix)]
        figures[f"cpu_{group}_s"] = sum(left.pop(name) for name in names)
    if left:
        raise BlockError("runs outside every CPU group: " + " ".join(sorted(left)))
    figures["cpu_blocks_s"] = sum(cpu.values())
    return figures
