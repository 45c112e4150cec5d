#!/usr/bin/env python3
# ============================================================================
# ring_noise.py  ring and DAC noise from short block runs
# ============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_sims  # noqa: E402
import measure  # noqa: E402
import rst  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

OFFSET_HZ = 1e6                 # phase noise offset of the figures
F0_HZ = blocks_sims.TRACK_HZ    # carrier of L(1 MHz) and the figure of merit
PS_PER_RTNS = 1e12 * math.sqrt(1e-9)
LOCAL_EXPONENT = "ring_current_exponent_local"
SLOW_TAU = "ring_tau_ns"
SLOW_TAUS = 5                   # vring windows and the walk's memory, in slow time constants

# DAC
DAC_SWEEP = "dec 10 1e3 1e10"
FLAT_SLOPE = 0.2                # log-log slope of power density that still counts as white
FLOOR_SHARE = 0.5               # share of the fit that each DAC part must reach somewhere
FIT_ERROR = 0.25                # largest |ln(fit / measured)| of the DAC fit, about 1.1 dB
CORNER_STARTS = (-1.0, 0.0, 1.0)    # fit starts about the 3 dB point, in ln(f)
FLOOR_STARTS = (0.0, 1.0, 30.0)     # fit starts of (top / f_w)^2

# ring nodes and their noise
RING_CELL = "ring_cell"
STAGE_PORTS = ("outp", "outn")
INJECTED = "p1"                 # stage 1 outp
CYCLE_SAMPLES = 64
DEVICE_NOISE_HZ = 1e9           # above the devices' flicker corner, below any pole of a held device

# impulse sensitivity
INSTANTS = 16
CHARGES = (0.03e-15, 0.06e-15)  # about 1 and 2 % of the 0.3 V swing on a ring node's 11 fF
PULSE_EDGE = 0.5e-12
PULSE_FLAT = 1.0e-12
LEAD_CYCLES = 1.0
SPACING_CYCLES = 1 + 1 / INSTANTS   # each injection a sixteenth of a cycle later than the last
SETTLE_CYCLES = 0.5             # the amplitude disturbance has died out by then
TAIL_CYCLES = 0.1
MIN_WINDOW_EDGES = 4
STEP = "1p"
MAX_STEP = "2p"
WORKERS = 6                     # every noise run side by side, the three stage runs the longest

# vring sensitivity
# A charge on vring moves the frequency until vring and the mirror gate have
# settled, so each charge gets a run of its own, read five slow time
# constants later. The runs take the clocking block alone, a tenth of the
# loaded deck's CPU a ns, since its loads sit behind the phase buffers. The
# response barely depends on the instant, so two instants (p1 high and low)
# show its spread: with the reference, three runs of 13 ns at tt, a quarter
# of the stage runs' CPU.
VRING = "xck.vring"
VRING_CHARGE = 0.5e-15          # a few mV on vring's 100 fF and the PMOS sources
VRING_PHASES = (0.25, 0.75)     # cycles after p1's rising crossing
VRING_LEAD_CYCLES = 1

# cross-check
# The walk sums five slow time constants of lags (44 cycles at tt), which
# raises its standard error about 2.3 times over the earlier 8 lags. Eight
# seeds of 200 ns bring it to 10 to 11 % in synthetic walks of that memory
# and length, under the 12 % that the check needs.
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
CROSS_STOP = 200e-9
RANDOM_STEP = 10e-12            # trrandom hold time; shorter holds cost more CPU than they add
AGREEMENT = 0.30
WALK_ERROR = AGREEMENT / 2.5    # standard error of the seeded kappa that the check needs
MIN_WALK_CYCLES = 64
MEMORY_SPAN = 8                 # cycles a seed, in multiples of the walk's memory


class NoiseError(measure.MeasureError):
    pass


# ----------------------------------------------------------------------------
# Unit conversions and phase noise
# ----------------------------------------------------------------------------

def ps_per_rtns(kappa):
    """kappa in sqrt(s) as ps of walk per sqrt(ns)."""
    return kappa * PS_PER_RTNS


def phase_noise_dbc(frequency, kappa, offset=OFFSET_HZ):
    """L(offset) = f0^2 kappa^2 / offset^2 of white frequency noise, dBc/Hz."""
    if not (kappa > 0 and frequency > 0 and offset > 0):
        raise NoiseError(f"phase noise needs a positive kappa, frequency and offset, "
                         f"not {kappa!r}, {frequency!r}, {offset!r}")
    return 10 * math.log10((frequency * kappa / offset) ** 2)


def figure_of_merit(frequency, kappa, power, offset=OFFSET_HZ):
    """FoM = -L(offset) + 20 log10(f0 / offset) - 10 log10(P / 1 mW), dB."""
    if not power > 0:
        raise NoiseError(f"ring power {power!r} W is not positive")
    return (-phase_noise_dbc(frequency, kappa, offset) + 20 * math.log10(frequency / offset)
            - 10 * math.log10(power / 1e-3))


def kappa_at_offset(ring_kappa, dac_parts, offset=OFFSET_HZ):
    """kappa of white frequency noise with the spectrum's density at offset.

    The ring's own noise is white; each DAC part (kappa, corner) is a
    first-order low-pass, white where its corner is infinite:

        K(df)^2 = K_r^2 + sum K_i^2 / (1 + (df / f_i)^2)
    """
    square = ring_kappa ** 2
    for kappa, corner in dac_parts:
        if not (kappa >= 0 and corner > 0):
            raise NoiseError(f"a DAC noise part needs a kappa of zero or more and a positive "
                             f"corner, not {kappa!r} and {corner!r}")
        square += kappa ** 2 / (1 + (offset / corner) ** 2)
    return math.sqrt(square)


def phase_noise_figures(ring_kappa, dac_parts, current, vdd, vring, frequency=F0_HZ):
    """L(1 MHz) and figure of merit at the carrier, on the power that the ring takes.

    dac_parts are the DAC's reference and floor as (kappa, corner) pairs,
    taken at 1 MHz. The ring's power is the DAC's current from the supply;
    the core's, the same current at vring, is given beside it.
    """
    if not (current > 0 and 0 < vring < vdd):
        raise NoiseError(f"ring power needs a positive current and 0 < vring < vdd, not "
                         f"{current!r} A, {vring!r} V, {vdd!r} V")
    supply = current * vdd
    return {
        "ring_noise_f0_ghz":  frequency / 1e9,
        "ring_l1mhz_dbc":     phase_noise_dbc(frequency, ring_kappa),
        "total_l1mhz_dbc":    phase_noise_dbc(frequency, kappa_at_offset(ring_kappa, dac_parts)),
        "ring_power_uw":      1e6 * supply,
        "ring_core_power_uw": 1e6 * current * vring,
        "ring_fom_db":        figure_of_merit(frequency, ring_kappa, supply),
    }


def positive_figure(figures, name, what):
    """A figure of the ring runs that must be there, finite and positive."""
    if name not in figures:
        raise NoiseError(f"the ring runs give no {name} ({what})")
    try:
        value = float(figures[name])
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} = {figures[name]!r} is not a number") from error
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{name} = {value!r} is not finite and positive")
    return value


# ----------------------------------------------------------------------------
# Held-bias noise
# ----------------------------------------------------------------------------
# Every net of a group's devices is held by a source at its sampled voltage,
# so each device's noise current flows into the sources and the measured
# node's source carries the sum of its devices' drain noise.

def held_noise_lines(groups, samples, frequency=DEVICE_NOISE_HZ):
    """Deck lines that read each group's node noise current at every sample.

    groups maps a group name to (node, devices), a device being
    (name, nets, rest); samples maps a group to {net: voltages}. Net 0 is
    ground and is not held.
    """
    counts = {len(next(iter(samples[group].values()))) for group in groups}
    if len(counts) != 1:
        raise NoiseError("groups of a held-noise deck need the same number of samples")
    count = counts.pop()
    lines = ["vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1k"]
    alters = [[] for _ in range(count)]
    for group, (node, devices) in groups.items():
        voltages = samples[group]
        nets = sorted({net for _, device_nets, _ in devices for net in device_nets} - {"0"})
        missing = [net for net in nets if net not in voltages]
        if node not in nets or missing:
            raise NoiseError(f"group {group}: no voltage for {' '.join(missing) or node}")
        index = {net: position for position, net in enumerate(nets)}
        for net in nets:
            values = np.asarray(voltages[net], dtype=float)
            if len(values) != count or not np.all(np.isfinite(values)):
                raise NoiseError(f"group {group}: samples of {net} are not {count} finite values")
            source = f"vh_{group}_{index[net]}"
            lines.append(f"{source} {group}_{index[net]} 0 dc {values[0]:.6f}")
            for sample, value in enumerate(values):
                alters[sample].append(f"alter {source} dc = {value:.6f}")
        for name, device_nets, rest in devices:
            mapped = ["0" if net == "0" else f"{group}_{index[net]}" for net in device_nets]
            lines.append(f"{name}_{group} {' '.join(mapped)} {rest}")
        lines.append(f"hn_{group} noise_{group} 0 vh_{group}_{index[node]} 1")
    lines += [".options sparse", ".control"]
    for sample in range(count):
        lines += alters[sample]
        for group in groups:
            lines += [f"noise v(noise_{group}) vnoise_in lin 1 {frequency:.6e} {frequency:.6e}",
                      "setplot noise1", f"echo held_noise {group} {sample} $&onoise_spectrum",
                      "destroy all"]
    return lines + [f"echo {blocks_sims.FINISHED}", ".endc"], count


def read_held_noise(text, groups, count):
    """One-sided noise current density of each group at each sample, A^2/Hz."""
    found = {group: np.full(count, np.nan) for group in groups}
    for line in text.splitlines():
        if not line.startswith("held_noise"):
            continue
        parts = line.split()
        try:
            group, sample, value = parts[1], int(parts[2]), float(parts[3])
        except (IndexError, ValueError) as error:
            raise NoiseError(f"held noise line {line.strip()!r} does not parse") from error
        if group not in found or not 0 <= sample < count or len(parts) != 4:
            raise NoiseError(f"held noise line {line.strip()!r} names no sample of the deck")
        found[group][sample] = value
    for group, values in found.items():
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseError(f"held noise of {group}: {np.count_nonzero(~np.isfinite(values))} "
                             f"of {count} samples missing or not finite")
    return {group: values ** 2 for group, values in found.items()}


def held_noise(bench, name, groups, samples, frequency=DEVICE_NOISE_HZ):
    lines, count = held_noise_lines(groups, samples, frequency)
    return read_held_noise(bench.run(name, lines), groups, count)


# ----------------------------------------------------------------------------
# DAC noise
# ----------------------------------------------------------------------------

def dac_noise_lines(bench, band, fine, vring):
    """ring_dac alone at a code, its output held at vring through a 0 V meter."""
    levels = blocks_sims.code_levels(band, fine)
    pins = [f"band{bit}" for bit in range(3, -1, -1)] + [f"fine{bit}" for bit in range(9, -1, -1)]
    lines = bench.supplies() + bench.static_drivers(levels) + [
        f"xdac {' '.join(pins)} ring_en vring enb vdd_rx 0 ring_dac",
        "vmeter vring held 0",
        f"vheld held 0 dc {vring:.6f}",
        "hmeter meter 0 vmeter 1",
        "vnoise_in noise_in 0 dc 0 ac 1",
        "rnoise_in noise_in 0 1k",
        ".options sparse",
    ]
    lines += [f"cw_{net} {net} 0 {{wire_cap}}" for net in levels]
    nodeset = blocks_sims.code_state(levels, bench.vdd)
    lines += [".nodeset " + " ".join(nodeset[first:first + 40])
              for first in range(0, len(nodeset), 40)]
    return lines + [".control", "op", "print i(vmeter)",
                    f"noise v(meter) vnoise_in {DAC_SWEEP}", "setplot noise1",
                    "set wr_singlescale", "set wr_vecnames",
                    "wrdata noise_dac.dat onoise_spectrum",
                    f"echo {blocks_sims.FINISHED}", ".endc"]


def operating_current(text):
    """DAC output current from the log's print of the meter, A, out of the DAC."""
    found = re.findall(r"^i\(vmeter\)\s*=\s*(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise NoiseError(f"the DAC run printed {len(found)} meter currents, not one")
    try:
        current = float(found[0])
    except ValueError as error:
        raise NoiseError(f"DAC current {found[0]!r} does not parse") from error
    if not current > 0:
        raise NoiseError(f"DAC current {current!r} A does not flow into the held node")
    return current


def read_spectrum(path):
    """Frequency and one-sided current noise density, A^2/Hz, of a wrdata file."""
    table = blocks_sims.read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if len(frequency) < 8 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise NoiseError(f"{path}: the spectrum needs eight rising frequencies and "
                         "positive densities")
    return frequency, density ** 2


@dataclass(frozen=True)
class DacSpectrum:
    level: float            # reference plateau, A^2/Hz
    corner: float           # reference corner, Hz
    floor: float            # floor, A^2/Hz; 0 where the spectrum never flattens past the corner
    floor_corner: float     # floor's corner, Hz; inf where it is white to the sweep's top
    error: float            # largest |ln(fit / measured)| over the fitted points


def plateau_start(frequency, power):
    """Index of the flattest point of the first white run, above any flicker."""
    slope = np.gradient(np.log(power), np.log(frequency))
    flat = np.abs(slope) <= FLAT_SLOPE
    if not flat.any():
        raise NoiseError(f"no white plateau: flattest log slope {np.min(np.abs(slope)):.2f}")
    first = int(np.argmax(flat))
    ends = np.nonzero(~flat[first:])[0]
    last = first + (int(ends[0]) if len(ends) else len(flat) - first)
    return first + int(np.argmin(np.abs(slope[first:last])))


def spectrum_model(frequency, level, corner, floor, floor_corner):
    """Reference and floor parts of the fitted DAC noise at each frequency, A^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    reference = level / (1 + (frequency / corner) ** 2)
    floor_part = floor / (1 + (frequency / floor_corner) ** 2) if math.isfinite(floor_corner) \
        else np.full_like(frequency, floor)
    return reference, floor_part


def reference_and_floor(frequency, power):
    """Filtered reference and white floor of the DAC's current noise.

    The one-sided spectrum above the flicker is fitted in log-log as

        S(f) = S_r / (1 + (f / f_r)^2) + S_w / (1 + (f / f_w)^2)

    with S_r and f_r the filtered reference's plateau and corner, and S_w
    the output legs' floor, white to the sweep's top (f_w infinite) unless
    its own corner f_w lies within the sweep. The part with the lower
    corner is the reference. Where either part is nowhere FLOOR_SHARE of
    the fit, the spectrum falls to the top without flattening: the floor
    is zero and the reference is fitted alone.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or frequency.ndim != 1 or len(frequency) < 8 \
            or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))) \
            or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0) or np.any(power <= 0):
        raise NoiseError("the DAC spectrum needs eight or more rising frequencies and positive, "
                         "finite densities")
    start = plateau_start(frequency, power)
    logs_f, logs_p = np.log(frequency[start:]), np.log(power[start:])
    fallen = np.nonzero(logs_p <= logs_p[0] - math.log(2))[0]
    if len(fallen) == 0:
        raise NoiseError("the DAC spectrum does not fall 3 dB below its plateau")

    # floor corner as u = (top / f_w)^2, so that u = 0 is a floor white to the top
    top = logs_f[-1]
    low = np.array([logs_p[0] - math.log(1e3), logs_f[0], logs_p.min() - math.log(1e6), 0.0])
    high = np.array([logs_p[0] + math.log(2), top, logs_p[0] + math.log(2),
                     math.exp(2 * (top - logs_f[0]))])

    # two terms: no floor; three: a white floor
    def residual(x):
        x = np.concatenate([x, [-np.inf, 0.0][len(x) - 2:]])
        total = np.exp(x[0]) / (1 + np.exp(2 * (logs_f - x[1]))) \
            + np.exp(x[2]) / (1 + x[3] * np.exp(2 * (logs_f - top)))
        return np.log(total) - logs_p

    def best(terms):
        found = None
        for shift in CORNER_STARTS:
            for floor_start in (FLOOR_STARTS if terms == 4 else (0.0,)):
                guess = np.array([logs_p[0], logs_f[fallen[0]] + shift, logs_p[-1],
                                  floor_start])[:terms]
                guess = np.clip(guess, low[:terms] + 1e-6, high[:terms] - 1e-6)
                fit = optimize.least_squares(residual, guess, bounds=(low[:terms], high[:terms]))
                if found is None or fit.cost < found.cost:
                    found = fit
        return found

    # floor with a corner, white where that corner lies past the top, or none
    fit = best(4)
    if fit.x[3] < 1:
        fit = best(3)
    values = np.concatenate([fit.x, [0.0][len(fit.x) - 3:]])
    level, corner, floor = math.exp(values[0]), math.exp(values[1]), math.exp(values[2])
    floor_corner = math.exp(top) / math.sqrt(values[3]) if values[3] > 0 else math.inf
    parts = spectrum_model(frequency[start:], level, corner, floor, floor_corner)
    if min(np.max(part / sum(parts)) for part in parts) < FLOOR_SHARE:
        fit = best(2)
        level, corner, floor, floor_corner = math.exp(fit.x[0]), math.exp(fit.x[1]), 0.0, \
            math.inf
    elif floor_corner < corner:
        level, corner, floor, floor_corner = floor, floor_corner, level, corner

    error = float(np.max(np.abs(fit.fun)))
    if error > FIT_ERROR:
        raise NoiseError(f"the DAC spectrum is no low-pass and floor: the fit is off by up to "
                         f"{100 * math.expm1(error):.0f} %")
    if not frequency[start] < corner < frequency[-1]:
        raise NoiseError(f"the DAC reference's corner {corner:.3e} Hz lies outside the sweep")
    return DacSpectrum(level, corner, floor, floor_corner, error)


def dac_kappa(white, current, exponent):
    """kappa of the ring's fractional frequency noise from the DAC's white current noise."""
    if not (white > 0 and current > 0 and exponent > 0):
        raise NoiseError(f"DAC kappa needs positive noise, current and exponent, not "
                         f"{white!r}, {current!r}, {exponent!r}")
    fractional = exponent ** 2 * white / current ** 2
    return math.sqrt(fractional / 2)


def dac_noise(bench, band, fine, vring):
    text = bench.run("noise_dac", dac_noise_lines(bench, band, fine, vring))
    current = operating_current(text)
    frequency, power = read_spectrum(bench.workdir / "noise_dac.dat")
    return current, frequency, power


# ----------------------------------------------------------------------------
# Ring netlist
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    """Ports and element lines of a .subckt, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append(stripped)
    ports, body = None, []
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
            continue
        if ports is not None:
            if words[0].lower().startswith(".ends"):
                return ports, body
            body.append(words)
    raise NoiseError(f"no complete .subckt {name}")


def instance_nets(words, ports, what):
    """Port-to-net map of an instance line whose last word is the subcircuit."""
    nets = [word for word in words[1:-1] if "=" not in word]
    if len(nets) != len(ports):
        raise NoiseError(f"{what} has {len(nets)} nets for {len(ports)} ports")
    return dict(zip(ports, nets))


def ring_devices(cell_text, clocking_text, top_line):
    """Devices whose drain or source is each ring node, nets named as in the run.

    Returns {node: [(name, [d, g, s, b], rest)]} for every stage output,
    with nets given as the run's node names (0 for ground).
    """
    cell_ports, cell_body = subcircuit(cell_text, RING_CELL)
    clock_ports, clock_body = subcircuit(clocking_text, "clocking")
    top_words = top_line.split()
    top = instance_nets(top_words, clock_ports, "the clocking instance")
    prefix = top_words[0]

    def run_net(net):
        if net in top:
            return "0" if top[net] in ("0", "gnd") else top[net]
        return f"{prefix}.{net}"

    devices = {}
    stages = [words for words in clock_body if words[-1] == RING_CELL]
    if not stages:
        raise NoiseError("the clocking block holds no ring_cell")
    for words in stages:
        nets = instance_nets(words, cell_ports, words[0])
        for port in STAGE_PORTS:
            node = run_net(nets[port])
            found = []
            for element in cell_body:
                if not element[0].upper().startswith("N") or len(element) < 6:
                    continue
                drain, gate, source, body_net = element[1:5]
                if port not in (drain, source):
                    continue
                mapped = [run_net(nets[net]) if net in nets else
                          f"{prefix}.{words[0]}.{net}" for net in (drain, gate, source, body_net)]
                found.append((f"{element[0]}_{words[0]}", mapped, " ".join(element[5:])))
            if not found:
                raise NoiseError(f"no device drives ring node {node}")
            devices[node] = found
    return devices


def device_signature(devices):
    """Sorted model and size of each device at a node, for the symmetry check."""
    return sorted(rest for _, _, rest in devices)


# ----------------------------------------------------------------------------
# Edges and impulse sensitivity
# ----------------------------------------------------------------------------

def node_edges(waves, node, level):
    time_axis = waves["time"]
    value = blocks_sims.vector(waves, node)
    return {True: measure.crossings(time_axis, value, level, True),
            False: measure.crossings(time_axis, value, level, False)}


def mid_levels(waves, nodes, first):
    """Half-swing level of each node after first."""
    inside = waves["time"] >= first
    levels = {}
    for node in nodes:
        value = blocks_sims.vector(waves, node)[inside]
        if len(value) < 2 or np.ptp(value) <= 0:
            raise NoiseError(f"ring node {node} does not swing")
        levels[node] = 0.5 * (value.max() + value.min())
    return levels


def window_shifts(reference, injected, windows, period):
    """Mean edge-time shift, injected less reference, of the edges in each window.

    reference and injected map an edge type to its edge times; windows are
    (first, last) pairs. Every reference edge in a window must have an
    injected edge within a quarter period.
    """
    shifts = []
    for first, last in windows:
        found = []
        for kind, times in reference.items():
            times = np.asarray(times, dtype=float)
            inside = times[(times >= first) & (times < last)]
            others = np.asarray(injected.get(kind, []), dtype=float)
            for at in inside:
                if len(others) == 0:
                    raise NoiseError(f"the injected run has no {kind} edge")
                nearest = others[np.argmin(np.abs(others - at))]
                if abs(nearest - at) > period / 4:
                    raise NoiseError(f"no injected {kind} edge within a quarter period of "
                                     f"{at:.4e} s")
                found.append(nearest - at)
        if len(found) < MIN_WINDOW_EDGES:
            raise NoiseError(f"the window from {first:.4e} to {last:.4e} s holds {len(found)} "
                             f"edges, fewer than {MIN_WINDOW_EDGES}")
        shifts.append(float(np.mean(found)))
    return np.array(shifts)


def schedule(period, instants=INSTANTS):
    """Injection starts, measurement windows (the first before any injection) and stop."""
    starts = period * (LEAD_CYCLES + SPACING_CYCLES * np.arange(instants))
    windows = [(starts[0] - (SPACING_CYCLES - SETTLE_CYCLES) * period, starts[0])]
    windows += [(start + SETTLE_CYCLES * period, start + SPACING_CYCLES * period)
                for start in starts]
    stop = starts[-1] + (SPACING_CYCLES + TAIL_CYCLES) * period
    return starts, windows, stop


def sensitivities(shifts, charge):
    """Edge-time shift per coulomb of each injection, from the windows' running shift.

    shifts[0] is the window before the first injection.
    """
    shifts = np.asarray(shifts, dtype=float)
    if len(shifts) < 2 or charge == 0:
        raise NoiseError("sensitivities need a window before and after an injection, "
                         "and a charge")
    return np.diff(shifts) / charge


def injection_phases(centres, rising, period):
    """Phase in cycles of each injection after the rising crossing before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for at in centres:
        before = rising[rising <= at]
        if len(before) == 0:
            raise NoiseError(f"no rising edge of the injected node before {at:.4e} s")
        phases.append(((at - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic_interpolation(phases, values, wanted):
    """Linear interpolation over one cycle that wraps at its ends."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    if len(np.unique(phases)) != len(phases) or len(phases) < 2:
        raise NoiseError("periodic interpolation needs distinct phases")
    extended = np.concatenate((phases[-1:] - 1, phases, phases[:1] + 1))
    extended_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(wanted, dtype=float) % 1.0, extended, extended_values)


def cycle_kappa(phases, sensitivity, grid, densities, offset=0.0):
    """kappa over one cycle: kappa^2 = mean_t sum_n (h(t) - offset)^2 S_n(t) / 2.

    densities holds one row of one-sided noise density (A^2/Hz) per node,
    each sampled on grid, phases after that node's own rising crossing, at
    which the node's sensitivity equals the injected node's at the same phase.
    A current that leaves another node as it enters takes that node's
    sensitivity as the offset.
    """
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    squared = (periodic_interpolation(phases, sensitivity, grid) - offset) ** 2
    if densities.shape[1] != len(grid) or np.any(densities < 0):
        raise NoiseError("noise densities must be non-negative, one column a grid phase")
    return math.sqrt(float(np.sum(np.mean(squared * densities, axis=1))) / 2)


def stationary_kappa(phases, sensitivity, grid, densities, offset=0.0):
    """kappa for stationary sources of each node's cycle-averaged density."""
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    averaged = np.repeat(densities.mean(axis=1, keepdims=True), len(grid), axis=1)
    return cycle_kappa(phases, sensitivity, grid, averaged, offset)


def held_source_kappa(phases, sensitivity, densities, frequency, hold, offset=0.0):
    """kappa for stationary sources of the given mean densities, each held for hold seconds.

    A Gaussian source held for TS has the one-sided density S sinc^2(f TS),
    so harmonic k of the sensitivity meets S sinc^2(k f0 TS); a hold of zero
    gives the white sources' kappa.
    """
    grid = np.arange(CYCLE_SAMPLES) / CYCLE_SAMPLES
    shape = periodic_interpolation(phases, sensitivity, grid) - offset
    coefficients = np.fft.fft(shape) / CYCLE_SAMPLES
    harmonics = np.fft.fftfreq(CYCLE_SAMPLES, 1 / CYCLE_SAMPLES)
    weight = np.sinc(harmonics * frequency * hold) ** 2
    total = float(np.sum(np.asarray(densities, dtype=float)))
    return math.sqrt(float(np.sum(np.abs(coefficients) ** 2 * weight)) * total / 2)


def split_kappa(phases, sensitivity, grid, ground, supply, vring_sensitivity):
    """kappa of the stage nodes' devices with vring carried as a node of its own.

    ground and supply hold each node's noise density through devices whose
    other end is ground and vring, one row a node. A device between a node
    and vring moves the edges by the difference of their sensitivities, so
    the noise of a PMOS device that is on circulates through vring and
    hardly moves them. Returns kappa, the part of it from the devices on
    vring, the stage nodes' kappa with every device taken to ground, and
    vring's own term sqrt(h_v^2 S_v / 2), all in sqrt(s).
    """
    ground = np.atleast_2d(np.asarray(ground, dtype=float))
    supply = np.atleast_2d(np.asarray(supply, dtype=float))
    if ground.shape != supply.shape:
        raise NoiseError("ground and vring densities need one shape")
    if not math.isfinite(vring_sensitivity):
        raise NoiseError(f"vring sensitivity {vring_sensitivity!r} is not finite")
    through = cycle_kappa(phases, sensitivity, grid, supply, vring_sensitivity)
    kappa = math.hypot(cycle_kappa(phases, sensitivity, grid, ground), through)
    stages = cycle_kappa(phases, sensitivity, grid, ground + supply)
    own = abs(vring_sensitivity) * math.sqrt(float(np.sum(supply.mean(axis=1))) / 2)
    return kappa, through, stages, own


def linearity(small, large):
    """Projection of the larger charge's sensitivities on the smaller's."""
    small, large = np.asarray(small, dtype=float), np.asarray(large, dtype=float)
    if small.shape != large.shape or not np.any(small):
        raise NoiseError("linearity needs two sets of sensitivities of one shape")
    return float(np.dot(large, small) / np.dot(small, small))


# ----------------------------------------------------------------------------
# vring sensitivity
# ----------------------------------------------------------------------------

def vring_schedule(first, period, tau, phases=VRING_PHASES):
    """Pulse starts of the vring charges, the window before them, each one's windows, the stop.

    first is the run's first rising crossing of p1; the charges sit at their
    phases of the cycle VRING_LEAD_CYCLES later. Each charge is read in
    one-cycle windows 1 to SLOW_TAUS slow time constants after it.
    """
    if not (period > 0 and tau > 0 and first >= 0):
        raise NoiseError(f"vring schedule needs a period and time constant above zero, not "
                         f"{period!r} and {tau!r} s")
    cycle = first + VRING_LEAD_CYCLES * period
    centres = cycle + np.asarray(phases, dtype=float) * period
    starts = centres - PULSE_EDGE - PULSE_FLAT / 2
    before = (cycle - period, cycle)
    readings = [[(centre + count * tau, centre + count * tau + period)
                 for count in range(1, SLOW_TAUS + 1)] for centre in centres]
    stop = centres[-1] + SLOW_TAUS * tau + (1 + TAIL_CYCLES) * period
    return starts, before, readings, stop


def vring_sensitivity(reference, injected, before, readings, period, charge):
    """vring's sensitivity (s/C) and the share of it read at each slow time constant."""
    if not charge > 0:
        raise NoiseError(f"vring charge {charge!r} C is not positive")
    shifts = window_shifts(reference, injected, [before, *readings], period)
    total = shifts[-1] - shifts[0]
    if total == 0:
        raise NoiseError("a charge on vring left the edges where they were")
    return total / charge, (shifts[1:] - shifts[0]) / total


# ----------------------------------------------------------------------------
# Runs in the bench
# ----------------------------------------------------------------------------

def deck_state(bench, name):
    """Element lines of a blocks run, its clocking instance, its end state and waves."""
    path = bench.workdir / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"no {name} deck: {error}") from error
    body = []
    for line in lines[1:]:
        if line.lower().startswith((".ic", ".nodeset", ".tran", ".control", ".end")):
            break
        if not line.lower().startswith(".include"):
            body.append(line)
    clocking = [line for line in body if line.split()[:1] == ["xck"]]
    if len(clocking) != 1:
        raise NoiseError(f"{path} holds {len(clocking)} clocking instances, not one")
    waves = blocks_sims.waves_of(bench, name)
    state = [f"v({key[2:-1]})={values[-1]:.6g}" for key, values in waves.items()
             if key.startswith("v(") and "#" not in key and "%" not in key]
    return body, clocking[0], state, waves


def transient_lines(state, stop, raw, saved):
    lines = [".ic " + " ".join(state[first:first + 40]) for first in range(0, len(state), 40)]
    return lines + [f".tran {STEP} {stop:.5e} 0 {MAX_STEP}", ".control",
                    "save time " + " ".join(f"v({node})" for node in saved),
                    "set filetype=binary", "run", f"write {raw}",
                    f"echo {blocks_sims.FINISHED}", ".endc"]


def injection_source(node, starts, charge):
    """Trapezoid current pulses into a node; a zero charge keeps the same breakpoints.

    charge is one charge for every pulse or one for each.
    """
    charges = np.broadcast_to(np.asarray(charge, dtype=float), (len(starts),))
    points = [(0.0, 0.0)]
    for start, each in zip(starts, charges):
        level = each / (PULSE_FLAT + PULSE_EDGE)
        points += [(start, 0.0), (start + PULSE_EDGE, level),
                   (start + PULSE_EDGE + PULSE_FLAT, level),
                   (start + 2 * PULSE_EDGE + PULSE_FLAT, 0.0)]
    text = " ".join(f"{at:.6e} {amps:.6e}" for at, amps in points)
    return f"iinject 0 {node} pwl({text})"


def cycle_samples(waves, devices, node, level):
    """Voltages of every net of a node's devices over the node's last whole cycle."""
    rising = node_edges(waves, node, level)[True]
    if len(rising) < 3:
        raise NoiseError(f"ring node {node} made fewer than two cycles")
    period = rising[-1] - rising[-2]
    times = rising[-2] + period * np.arange(CYCLE_SAMPLES) / CYCLE_SAMPLES
    nets = sorted({net for _, device_nets, _ in devices for net in device_nets} - {"0"})
    return {net: np.interp(times, waves["time"], blocks_sims.vector(waves, net))
            for net in nets}


def on_vring(nets):
    """A device whose drain or source is vring."""
    return VRING in (nets[0], nets[2])


def device_noise(bench, waves, devices, levels):
    """Noise current density of each ring node over its cycle, A^2/Hz, by return path.

    Returns {node: (ground, supply)}: the noise of the node's devices whose
    other end is ground or a stage's foot, and of those whose other end is
    vring.
    """
    groups, owners = {}, {}
    for index, node in enumerate(devices):
        for path, tag in ((False, "g"), (True, "v")):
            members = [device for device in devices[node] if on_vring(device[1]) == path]
            if members:
                groups[f"{tag}{index}"] = (node, members)
                owners[f"{tag}{index}"] = (node, int(path))
    samples = {group: cycle_samples(waves, members, node, levels[node])
               for group, (node, members) in groups.items()}
    found = held_noise(bench, "noise_devices", groups, samples)
    split = {node: [np.zeros(CYCLE_SAMPLES), np.zeros(CYCLE_SAMPLES)] for node in devices}
    for group, (node, path) in owners.items():
        split[node][path] = found[group]
    return {node: tuple(pair) for node, pair in split.items()}


def alone_deck(bench):
    """The clocking block alone at the noise code: its deck lines, end state and first edge."""
    name = "ring_alone_long" if (bench.workdir / "ring_alone_long.sp").is_file() else "ring_alone"
    body, _, state, waves = deck_state(bench, name)
    injected = f"xck.{INJECTED}"
    level = mid_levels(waves, [injected], waves["time"][-1] / 2)[injected]
    rising = node_edges(waves, injected, level)[True]
    if len(rising) < 4:
        raise NoiseError(f"{name}: the ring made fewer than three cycles")
    period = float(np.mean(np.diff(rising[-4:])))
    first = float((rising[-1] - waves["time"][-1]) % period)
    return body, state, first, period


def measure_noise(bench, ring_figures):
    """DAC and ring noise at the operating code; the model's noise entry and the figures."""
    exponent = positive_figure(ring_figures, LOCAL_EXPONENT,
                               "the local exponent of frequency against current")
    tau = 1e-9 * positive_figure(ring_figures, SLOW_TAU, "the slow time constant")
    body, top_line, state, loaded = deck_state(bench, "ring_loaded")
    cell_text = Path(bench.netlist).read_text(errors="replace")
    clocking_text = (bench.root / "spice/clocking.sp").read_text(errors="replace")
    devices = ring_devices(cell_text, clocking_text, top_line)
    nodes = list(devices)
    injected = f"xck.{INJECTED}"
    if injected not in devices:
        raise NoiseError(f"{injected} is not a ring node")

    # schedules from the loaded run's own period and the ring alone's
    loaded_levels = mid_levels(loaded, [injected], loaded["time"][-1] / 2)
    rising = node_edges(loaded, injected, loaded_levels[injected])[True]
    if len(rising) < 4:
        raise NoiseError("the loaded ring made fewer than three cycles")
    period = float(np.mean(np.diff(rising[-4:])))
    starts, windows, stop = schedule(period)
    saved = {net for node in nodes for _, nets, _ in devices[node] for net in nets} - {"0"}
    saved = sorted(saved | {VRING})
    alone_body, alone_state, first, alone_period = alone_deck(bench)
    vring_starts, before, readings, vring_stop = vring_schedule(first, alone_period, tau)

    # stage runs from the loaded run's end state, vring runs from the ring alone's
    runs = {name: body + [injection_source(injected, starts, charge)]
            + transient_lines(state, stop, f"{name}.raw", saved)
            for name, charge in (("noise_reference", 0.0), ("noise_small", CHARGES[0]),
                                 ("noise_large", CHARGES[1]))}
    vring_charges = {"noise_vring_reference": np.zeros(len(VRING_PHASES))}
    vring_charges.update({f"noise_vring_{index}": VRING_CHARGE * np.eye(len(VRING_PHASES))[index]
                          for index in range(len(VRING_PHASES))})
    for name, charges in vring_charges.items():
        runs[name] = alone_body + [injection_source(VRING, vring_starts, charges)] \
            + transient_lines(alone_state, vring_stop, f"{name}.raw", nodes + [VRING])

    def one(item):
        name, lines = item
        bench.run(name, lines)
        return name, blocks_sims.waves_of(bench, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(pool.map(one, runs.items()))

    # stage sensitivities
    reference = waves["noise_reference"]
    levels = mid_levels(reference, nodes, starts[0] / 2)
    stage_runs = ("noise_reference", "noise_small", "noise_large")
    edges = {name: {(node, rising): times for node in nodes
                    for rising, times in node_edges(waves[name], node, levels[node]).items()}
             for name in stage_runs}
    ref_rising = edges["noise_reference"][(injected, True)]
    period = float(np.mean(np.diff(ref_rising)))
    centres = starts + PULSE_EDGE + PULSE_FLAT / 2
    phases = injection_phases(centres, ref_rising, period)
    shifts = {name: window_shifts(edges["noise_reference"], edges[name], windows, period)
              for name in ("noise_small", "noise_large")}
    small = sensitivities(shifts["noise_small"], CHARGES[0])
    large = sensitivities(shifts["noise_large"], CHARGES[1])

    # voltage kick of the smaller charge, in % of the swing
    ends = starts + 2 * PULSE_EDGE + PULSE_FLAT
    swing = np.ptp(blocks_sims.vector(reference, injected)[reference["time"] >= starts[0] / 2])
    kick = (np.interp(ends, waves["noise_small"]["time"],
                      blocks_sims.vector(waves["noise_small"], injected))
            - np.interp(ends, reference["time"], blocks_sims.vector(reference, injected)))

    # vring sensitivity at each instant
    vring_reference = waves["noise_vring_reference"]
    vring_levels = mid_levels(vring_reference, nodes, before[0])
    vring_edges = {name: {(node, rising): times for node in nodes for rising, times
                          in node_edges(waves[name], node, vring_levels[node]).items()}
                   for name in vring_charges}
    vring_found = [vring_sensitivity(vring_edges["noise_vring_reference"],
                                     vring_edges[f"noise_vring_{index}"], before, readings[index],
                                     alone_period, VRING_CHARGE)
                   for index in range(len(VRING_PHASES))]
    vring_each = np.array([value for value, _ in vring_found])
    vring_mean = float(np.mean(vring_each))
    vring_rising = vring_edges["noise_vring_reference"][(injected, True)]
    vring_phases = injection_phases(vring_starts + PULSE_EDGE + PULSE_FLAT / 2, vring_rising,
                                    float(np.mean(np.diff(vring_rising))))

    # each node's device noise on its own cycle, split by return path
    split = device_noise(bench, reference, devices, levels)
    grid = np.arange(CYCLE_SAMPLES) / CYCLE_SAMPLES
    ground = np.array([split[node][0] for node in nodes])
    supply = np.array([split[node][1] for node in nodes])
    ring_kappa, through_kappa, stages_kappa, vring_own = split_kappa(phases, small, grid, ground,
                                                                     supply, vring_mean)
    ring_stationary = math.hypot(stationary_kappa(phases, small, grid, ground),
                                 stationary_kappa(phases, small, grid, supply, vring_mean))

    # DAC at the ring's mean supply over the reference run's whole cycles
    vring = measure.mean_over(reference["time"], blocks_sims.vector(reference, VRING),
                              ref_rising[0], ref_rising[-1])
    current, frequency, power = dac_noise(bench, *blocks_sims.CODE_NEAR_TARGET, vring)
    spectrum = reference_and_floor(frequency, power)
    dac = dac_kappa(spectrum.level, current, exponent)
    floor = dac_kappa(spectrum.floor, current, exponent) if spectrum.floor > 0 else 0.0

    frequency_ring = 1 / period
    signatures = {node: device_signature(devices[node]) for node in nodes}
    total = ground + supply
    figures = {
        "ring_kappa_ps_rtns": ps_per_rtns(ring_kappa),
        "ring_kappa_stages_ps_rtns": ps_per_rtns(stages_kappa),
        "ring_kappa_stationary_ps_rtns": ps_per_rtns(ring_stationary),
        "ring_kappa_vring_share_pct": 100 * (through_kappa / ring_kappa) ** 2,
        "vring_isf_ps_per_fc": 1e-3 * vring_mean,
        "vring_isf_spread_pct": 100 * float(np.ptp(vring_each)) / abs(vring_mean),
        "vring_window_ns": 1e9 * SLOW_TAUS * tau,
        "dac_kappa_ps_rtns": ps_per_rtns(dac),
        "dac_kappa_exponent_local": exponent,
        "dac_corner_mhz": spectrum.corner / 1e6,
        "dac_noise_pa_rthz": 1e12 * math.sqrt(spectrum.level),
        "dac_floor_kappa_ps_rtns": ps_per_rtns(floor),
        "dac_floor_pa_rthz": 1e12 * math.sqrt(spectrum.floor),
        "dac_fit_error_pct": 100 * math.expm1(spectrum.error),
        "dac_current_ua": 1e6 * current,
        "isf_linearity": linearity(small, large),
        "isf_kick_pct": 100 * float(np.mean(np.abs(kick))) / swing,
        "ring_noise_nodes": len(nodes),
        "ring_noise_code_ghz": frequency_ring / 1e9,
    }
    figures.update(phase_noise_figures(ring_kappa, [(dac, spectrum.corner),
                                                    (floor, spectrum.floor_corner)],
                                       current, bench.vdd, vring))
    record = {
        "ring_frequency_hz": frequency_ring, "period_s": period, "vring_v": vring,
        "vdd_v": bench.vdd, "tau_s": tau,
        "injected": injected, "charges_c": list(CHARGES), "phases": phases.tolist(),
        "sensitivity_small_s_per_c": small.tolist(), "sensitivity_large_s_per_c": large.tolist(),
        "shifts_small_s": shifts["noise_small"].tolist(),
        "shifts_large_s": shifts["noise_large"].tolist(),
        "nodes": nodes, "grid": grid.tolist(),
        "densities_a2_per_hz": {node: total[index].tolist() for index, node in enumerate(nodes)},
        "vring_cycle_densities_a2_per_hz": {node: supply[index].tolist()
                                            for index, node in enumerate(nodes)},
        "mean_densities_a2_per_hz": {node: float(total[index].mean())
                                     for index, node in enumerate(nodes)},
        "ground_densities_a2_per_hz": {node: float(ground[index].mean())
                                       for index, node in enumerate(nodes)},
        "vring_densities_a2_per_hz": {node: float(supply[index].mean())
                                      for index, node in enumerate(nodes)},
        "vring": {"node": VRING, "charge_c": VRING_CHARGE, "phases": vring_phases.tolist(),
                  "sensitivity_s_per_c": vring_each.tolist(), "mean_s_per_c": vring_mean,
                  "settled": [settled.tolist() for _, settled in vring_found],
                  "window_s": SLOW_TAUS * tau, "period_s": alone_period,
                  "through_kappa_s": through_kappa, "own_kappa_s": vring_own,
                  "apart_kappa_s": math.hypot(stages_kappa, vring_own)},
        "devices": {node: [[name, nets, rest] for name, nets, rest in devices[node]]
                    for node in nodes},
        "device_sets": {node: signatures[node] for node in nodes},
        "ring_kappa_s": ring_kappa, "ring_kappa_stages_s": stages_kappa,
        "ring_kappa_stationary_s": ring_stationary,
        "dac_kappa_s": dac, "dac_corner_hz": spectrum.corner,
        "dac_white_a2_per_hz": spectrum.level, "dac_floor_kappa_s": floor,
        "dac_floor_a2_per_hz": spectrum.floor,
        "dac_floor_corner_hz": spectrum.floor_corner if math.isfinite(spectrum.floor_corner)
        else None,
        "dac_current_a": current, "dac_exponent": {LOCAL_EXPONENT: exponent},
        "dac_spectrum": {"frequency_hz": frequency.tolist(), "a2_per_hz": power.tolist()},
        "figures": figures,
    }
    (bench.workdir / "noise_isf.json").write_text(json.dumps(record, indent=1) + "\n")
    noise = {"ring_kappa_s": ring_kappa, "dac_kappa_s": dac, "dac_corner_hz": spectrum.corner,
             "dac_floor_kappa_s": floor}
    return noise, figures


# ----------------------------------------------------------------------------
# Walk from edge times
# ----------------------------------------------------------------------------

def walk_memory(tau, period, taus=SLOW_TAUS):
    """Cycles of correlation that the walk sums: taus slow time constants, rounded up."""
    if not (tau > 0 and period > 0 and math.isfinite(tau / period)):
        raise NoiseError(f"the walk's memory needs a time constant and period above zero, not "
                         f"{tau!r} and {period!r} s")
    return math.ceil(taus * tau / period)


def autocovariances(differences, period, memory):
    """Autocovariances of the cycle-to-cycle changes at lags 0 to memory, all seeds together."""
    differences = np.atleast_2d(np.asarray(differences, dtype=float))
    cycles = differences.shape[1]
    if isinstance(memory, bool) or not isinstance(memory, int) or memory < 1:
        raise NoiseError(f"the walk's memory must be a whole number of cycles, not {memory!r}")
    least = max(MIN_WALK_CYCLES, MEMORY_SPAN * memory)
    if cycles < least:
        raise NoiseError(f"the walk needs {least} cycles or more ({MEMORY_SPAN} times its "
                         f"memory of {memory}), the runs give {cycles}")
    if not np.all(np.isfinite(differences)) or not period > 0:
        raise NoiseError("edge-time differences and period must be finite")
    changes = np.diff(differences, axis=1)
    changes -= changes.mean(axis=1, keepdims=True)
    covariances = np.array([np.mean(changes ** 2)] +
                           [np.mean(changes[:, lag:] * changes[:, :-lag])
                            for lag in range(1, memory + 1)])

    # Each seed's own mean lowers every lag by the growth over its length, so
    # the sum over 2 memory + 1 lags is scaled back up, and its error with it.
    scale = 1 / (1 - (2 * memory + 1) / changes.shape[1])
    return scale * covariances, changes.size, scale


def summed_growth(covariances):
    return covariances[0] + 2 * np.sum(covariances[1:])


def walk_kappa(differences, period, memory, quiet=False):
    """kappa from the cycle-to-cycle changes of edge-time differences.

    differences holds one row a seed of edge times, noisy less noiseless, one
    a cycle. For a walk the variance grows as kappa^2 T a cycle, which is the
    sum of the changes' autocovariances; lags up to memory cycles are summed,
    which takes in the edges' white jitter (a negative first lag) and the
    slow path's correlation, if memory spans its time constant several
    times. A quiet walk, such as a noiseless run's, may show no growth and
    then gives zero.
    """
    covariances, _, _ = autocovariances(differences, period, memory)
    growth = summed_growth(covariances)
    if quiet and np.isfinite(growth):
        return math.sqrt(max(growth, 0.0) / period)
    if not growth > 0:
        raise NoiseError(f"the edge-time variance does not grow ({growth:.3g} s^2 a cycle)")
    return math.sqrt(growth / period)


def walk_error(differences, period, memory):
    """Relative standard error of walk_kappa's kappa.

    Bartlett's approximation for a sum of autocovariances over lags -M to M
    from N changes in all: N var = 2 sum_k (2M + 1 - |k|) R(k) over
    |k| <= 2M, where R is the autocorrelation of the autocovariances, taken
    as zero beyond lag M. For white changes that is (4M + 2) gamma_0^2.
    kappa's relative error is half its square's.
    """
    covariances, count, scale = autocovariances(differences, period, memory)
    growth = summed_growth(covariances)
    if not growth > 0:
        raise NoiseError(f"the edge-time variance does not grow ({growth:.3g} s^2 a cycle)")
    both = np.concatenate((covariances[:0:-1], covariances))
    products = np.correlate(both, both, mode="full")
    weights = 2 * memory + 1 - np.abs(np.arange(-2 * memory, 2 * memory + 1))
    variance = 2 * float(np.sum(weights * products)) / count
    return 0.5 * scale * math.sqrt(max(variance, 0.0)) / growth


def cycle_edges(edges, first, count, period):
    """The first count edges of each type after first, one row a type."""
    rows = []
    for kind, times in sorted(edges.items()):
        times = np.asarray(times, dtype=float)
        after = times[times >= first]
        if len(after) < count:
            raise NoiseError(f"{kind} has {len(after)} edges after {first:.4e} s, "
                             f"fewer than {count}")
        rows.append(after[:count])
    rows = np.array(rows)
    if np.any(np.abs(np.diff(rows, axis=1) - period) > period / 4):
        raise NoiseError("an edge is missing or doubled: consecutive edges are not a period apart")
    return rows


def smooth_residual(times):
    """Edge times less a cubic fit against their index."""
    index = np.arange(len(times))
    return times - np.polyval(np.polyfit(index, times, 3), index)


# ----------------------------------------------------------------------------
# Cross-check with seeded sources
# ----------------------------------------------------------------------------

def noise_sources(nodes, densities, scale=1.0, source="0", name="inoise"):
    """One trrandom current source into each node, of its cycle-averaged density.

    The current comes from source, ground unless given; a zero density gives
    no source.
    """
    lines = []
    for index, node in enumerate(nodes):
        if densities[node] == 0:
            continue
        sigma = scale * math.sqrt(densities[node] / (2 * RANDOM_STEP))
        lines.append(f"{name}{index} {source} {node} dc 0 "
                     f"trrandom(2 {RANDOM_STEP:.3e} 0 {sigma:.6e} 0)")
    return lines


def record_inputs(record):
    """The noise record's entries that the cross-check needs, checked."""
    try:
        nodes = list(record["nodes"])
        inputs = {
            "nodes": nodes,
            "ground": {node: float(record["ground_densities_a2_per_hz"][node]) for node in nodes},
            "vring": {node: float(record["vring_densities_a2_per_hz"][node]) for node in nodes},
            "phases": [float(value) for value in record["phases"]],
            "sensitivity": [float(value) for value in record["sensitivity_small_s_per_c"]],
            "vring_sensitivity": float(record["vring"]["mean_s_per_c"]),
            "frequency": float(record["ring_frequency_hz"]),
            "period": float(record["period_s"]),
            "tau": float(record["tau_s"]),
            "kappas": {key: float(record[key]) for key in
                       ("ring_kappa_s", "ring_kappa_stages_s", "ring_kappa_stationary_s")},
            "figures": dict(record["figures"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"the noise record lacks an entry or holds a wrong one: "
                         f"{error!r}") from error
    densities = [*inputs["ground"].values(), *inputs["vring"].values()]
    if not nodes or not all(math.isfinite(value) and value >= 0 for value in densities) \
            or not sum(densities) > 0:
        raise NoiseError("the noise record needs ring nodes with densities, none negative")
    if len(inputs["phases"]) != len(inputs["sensitivity"]):
        raise NoiseError("the noise record's phases and sensitivities differ in number")
    if not (inputs["frequency"] > 0 and inputs["period"] > 0 and inputs["tau"] > 0
            and math.isfinite(inputs["vring_sensitivity"])):
        raise NoiseError("the noise record's frequency, period, time constant or vring "
                         "sensitivity is not usable")
    return inputs


def split_sources(inputs, scale=1.0):
    """Sources of each node's device noise, from ground and from vring, as they flow."""
    return (noise_sources(inputs["nodes"], inputs["ground"], scale)
            + noise_sources(inputs["nodes"], inputs["vring"], scale, VRING, "inoise_vring"))


def held_prediction(inputs, hold=RANDOM_STEP):
    """kappa that the impulse sensitivities predict for the held sources of split_sources."""
    phases, sensitivity = inputs["phases"], inputs["sensitivity"]
    ground = held_source_kappa(phases, sensitivity, list(inputs["ground"].values()),
                               inputs["frequency"], hold)
    vring = held_source_kappa(phases, sensitivity, list(inputs["vring"].values()),
                              inputs["frequency"], hold, inputs["vring_sensitivity"])
    return math.hypot(ground, vring)


def cross_deck(reference_lines, seed, sources, stop, raw, saved):
    """The reference deck with the sources in place of the injection, seeded before its header."""
    ends = [index for index, line in enumerate(reference_lines) if line.startswith(".tran")]
    if len(ends) != 1 or not any(line.lower().startswith(".include")
                                 for line in reference_lines[:ends[0]]):
        raise NoiseError("the reference deck has no header include or not one .tran")
    body = [line for line in reference_lines[1:ends[0]] if not line.startswith("iinject")]
    return [f"* ring noise cross-check, seed {seed}", f".option seed={seed}", *body, *sources,
            f".tran {STEP} {stop:.5e} 0 {MAX_STEP}", ".control",
            "save time " + " ".join(f"v({node})" for node in saved),
            "set filetype=binary", "run", f"write {raw}", f"echo {blocks_sims.FINISHED}",
            ".endc", ".end"]


def run_deck(folder, name, lines):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    blocks_sims.check_log(log, os.waitstatus_to_exitcode(status))
    try:
        waves = measure.read_raw(folder / f"{name}.raw")
    except (OSError, measure.MeasureError) as error:
        raise NoiseError(f"{name}: {error}") from error
    return waves, usage.ru_utime + usage.ru_stime


def cross_check(sims, out, seeds=SEEDS, stop=CROSS_STOP, jobs=4):
    """Seeded runs of the reference deck and the walk they show against the prediction."""
    sims, out = Path(sims), Path(out)
    try:
        record = json.loads((sims / "noise_isf.json").read_text())
        reference_lines = (sims / "noise_reference.sp").read_text().splitlines()
        spiceinit = (sims / ".spiceinit").read_text()
    except (OSError, ValueError) as error:
        raise NoiseError(f"the blocks run in {sims} left no noise record: {error}") from error
    inputs = record_inputs(record)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(spiceinit)
    runs = {"noiseless": (seeds[0], 0.0)}
    runs.update({f"seeded_{seed}": (seed, 1.0) for seed in seeds})

    def one(item):
        name, (seed, scale) = item
        lines = cross_deck(reference_lines, seed, split_sources(inputs, scale), stop,
                           f"{name}.raw", inputs["nodes"])
        return name, run_deck(out, name, lines)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, runs.items()))
    return cross_analysis(record, results, seeds, stop)


def cross_analysis(record, results, seeds, stop):
    """kappa of the seeded runs against the noiseless one, and the numerical walk."""
    inputs = record_inputs(record)
    nodes = inputs["nodes"]
    period = inputs["period"]
    memory = walk_memory(inputs["tau"], period)

    # edges of every node in both directions, at the noiseless run's half swing
    clean = results["noiseless"][0]
    levels = mid_levels(clean, nodes, stop / 2)
    first = 2 * period
    count = int((stop - first) / period) - 2

    def edges_of(waves):
        found = {}
        for node in nodes:
            for rising, times in node_edges(waves, node, levels[node]).items():
                found[f"{node} {'rise' if rising else 'fall'}"] = times
        return cycle_edges(found, first, count, period)

    clean_edges = edges_of(clean)
    differences = []
    for seed in seeds:
        noisy = edges_of(results[f"seeded_{seed}"][0])
        if np.any(np.abs(noisy - clean_edges) > period / 2):
            raise NoiseError(f"seed {seed}: an edge moved more than half a period, "
                             "so edges can't be paired")
        differences.append(np.mean(noisy - clean_edges, axis=0))
    differences = np.array(differences)
    measured = walk_kappa(differences, period, memory)
    error = walk_error(differences, period, memory)
    per_seed = [walk_kappa(row, period, memory) for row in differences]
    residual = np.mean([smooth_residual(row) for row in clean_edges], axis=0)
    numerical = walk_kappa(residual, period, memory, quiet=True)
    predicted = held_prediction(inputs)
    cpu = {name: result[1] for name, result in results.items()}
    return {"measured_s": measured, "measured_error": error, "per_seed_s": per_seed,
            "predicted_held_s": predicted,
            "predicted_stationary_s": inputs["kappas"]["ring_kappa_stationary_s"],
            "cyclostationary_s": inputs["kappas"]["ring_kappa_s"],
            "stages_s": inputs["kappas"]["ring_kappa_stages_s"],
            "ratio": measured / predicted, "numerical_rms_s": float(np.std(residual)),
            "numerical_kappa_s": numerical, "cycles": count, "period_s": period,
            "memory_cycles": memory, "tau_s": inputs["tau"],
            "seeds": list(seeds), "stop_s": stop, "cpu_s": cpu, "nodes": nodes,
            "figures": inputs["figures"],
            "agree": abs(measured / predicted - 1) <= AGREEMENT,
            "precise": error <= WALK_ERROR}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def source_revision(root):
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise NoiseError(f"no git revision of the sources: {error}") from error
    return found.stdout.strip()


def document(result, command, revision):
    """doc/ring_noise.rst from a cross-check's result."""
    ps = ps_per_rtns
    seeds = ", ".join(str(seed) for seed in result["seeds"])
    rows = [
        ("seeded trrandom sources, all seeds", ps(result["measured_s"])),
        *[(f"seeded trrandom sources, seed {seed} alone", ps(value))
          for seed, value in zip(result["seeds"], result["per_seed_s"])],
        (f"impulse sensitivity, the sources held {RANDOM_STEP * 1e12:.0f} ps",
         ps(result["predicted_held_s"])),
        ("impulse sensitivity, white sources of the mean densities",
         ps(result["predicted_stationary_s"])),
        ("impulse sensitivity, cyclostationary device noise",
         ps(result["cyclostationary_s"])),
        ("the same, every device taken to ground", ps(result["stages_s"])),
        ("noiseless run, its edges about a cubic fit", ps(result["numerical_kappa_s"])),
    ]
    width = max(len(label) for label, _ in rows)
    rule = "=" * width + "  " + "=" * 10
    table = [rule, f"{'Source':<{width}}  κ (ps/√ns)", rule]
    table += [f"{label:<{width}}  {value:10.3f}" for label, value in rows]
    table.append(rule)
    verdict = "within" if result["agree"] else "outside"
    ratio = result["cyclostationary_s"] / result["predicted_stationary_s"]
    weighting = ("larger where the ring is more sensitive" if ratio > 1
                 else "larger where the ring is less sensitive")
    figures = result["figures"]
    allowed = f"{100 * AGREEMENT:.0f} %"
    sections = [
        ("Ring Noise Cross-Check", None, [
            f"This document was generated by {command} at revision {revision}, from its own "
            "runs and the blocks run before them. They are schematic transients of the clocking "
            "block with the slicers on its phases at tt."]),
        ("1 Method", "=", [
            "The blocks bench measures the ring's own noise by impulse sensitivity. Three short "
            "noiseless runs of the clocking block, with the slicers on its phases (the demux "
            "and divider behind the phase buffers move the ring by 0.004 %), inject no charge, about 1 % and about 2 % of the swing into ring node p1 at "
            "16 instants of one cycle, each in its own cycle. The mean shift of the edges from "
            "half a cycle to one cycle after an injection, less the shift before it, gives the "
            "node's sensitivity at that instant.",
            "A charge on the ring's supply node vring moves the frequency until vring and the "
            "DAC's mirror gate have settled, with a time constant of "
            f"{result['tau_s'] * 1e9:.2f} ns. Its sensitivity comes from runs of the clocking "
            f"block alone with {VRING_CHARGE * 1e15:.1f} fC on vring at {len(VRING_PHASES)} "
            f"instants of the cycle, each read {SLOW_TAUS} time constants "
            f"({figures['vring_window_ns']:.1f} ns) after it. It is "
            f"{figures['vring_isf_ps_per_fc']:.2f} ps/fC, and the instants differ by "
            f"{figures['vring_isf_spread_pct']:.1f} %.",
            "Each ring node's device noise along the steady cycle comes from .noise runs of its "
            "devices held at their voltages at 64 instants, split between the devices whose "
            "other end is ground and those whose other end is vring. A device between a node "
            "and vring moves the edges by the difference of the two sensitivities, so the noise "
            "of a PMOS device that is on mostly circulates through vring. The bench's κ weights "
            "the squared sensitivities by that cyclostationary noise over the "
            f"{len(result['nodes'])} ring nodes. The devices on vring give "
            f"{figures['ring_kappa_vring_share_pct']:.0f} % of κ². With every device taken to "
            f"ground instead, κ would be {ps_per_rtns(result['stages_s']):.2f} ps/√ns.",
            "The stage windows are read within a cycle of each injection, while the part of its "
            "shift that passes through vring settles over several ns. That part falls partly in "
            "the windows of later injections and partly after the run, so the stage "
            "sensitivities carry the slow path only in part.",
            f"The cross-check runs the same deck for {result['stop_s'] * 1e9:.0f} ns with seeded "
            "trrandom current sources of each node's device noise averaged over the cycle, one "
            "from ground and one from vring into each ring node (sigma = √(S / (2 TS)), TS = "
            f"{RANDOM_STEP * 1e12:.0f} ps). A run of the same deck with every sigma at zero gives "
            "the noiseless edges. The noisy runs' edge times less the noiseless ones, averaged "
            "over the 16 edges of each cycle, form a walk whose variance grows by κ²T a cycle. "
            "That growth is the sum of the autocovariances of the walk's cycle-to-cycle changes, "
            f"taken over lags up to {result['memory_cycles']} cycles, {SLOW_TAUS} slow time "
            f"constants, over {result['cycles']} cycles a seed. The lags take in the edges' "
            "white jitter and the amplitude's short memory, and all but about e⁻⁵ of an "
            "exponential correlation with the slow time constant."]),
        ("2 Results", "=", [
            "The table below gives κ from each source at tt. trrandom is stationary, so the "
            "seeded runs are compared with the impulse sensitivities' prediction for stationary "
            "sources of the same mean densities. Each source holds its value for "
            f"{RANDOM_STEP * 1e12:.0f} ps, which shapes its density by sinc²(f TS), and the "
            "prediction weights each harmonic of the sensitivity by it. The bench's "
            f"cyclostationary κ is {ratio:.2f} times the prediction for white stationary sources, "
            f"since the devices' noise is {weighting}.",
            "\n".join(table),
            f"The seeded runs give {result['ratio']:.2f} times the prediction for the held "
            f"sources, {verdict} the {allowed} that the check allows. The standard error of "
            f"their κ is {100 * result['measured_error']:.1f} % by Bartlett's approximation, "
            f"and the check needs {100 * WALK_ERROR:.0f} % or less.",
            "The same blocks run gives the ring's own L(1 MHz) at "
            f"{figures['ring_noise_f0_ghz']:.1f} GHz as {figures['ring_l1mhz_dbc']:.1f} dBc/Hz "
            f"and a figure of merit of {figures['ring_fom_db']:.1f} dB on the "
            f"{figures['ring_power_uw']:.1f} µW that the DAC's current draws from the supply "
            f"({figures['ring_core_power_uw']:.1f} µW in the core at vring). The DAC's κ is "
            f"{figures['dac_kappa_ps_rtns']:.2f} ps/√ns with a local exponent of frequency "
            f"against current of {figures['dac_kappa_exponent_local']:.3f} and a corner at "
            f"{figures['dac_corner_mhz']:.0f} MHz, and its floor's "
            f"{figures['dac_floor_kappa_ps_rtns']:.2f} ps/√ns "
            f"({figures['dac_floor_pa_rthz']:.2f} pA/√Hz); the cross-check runs neither."]),
        ("3 Seeds and Numerical Jitter", "=", [
            f"The seeds are {seeds}, each written as `.option seed=N` before the header include. "
            f"The noiseless run's edges lie {result['numerical_rms_s'] * 1e15:.2f} fs rms about a "
            "cubic fit over the run, and their walk is "
            f"{100 * result['numerical_kappa_s'] / result['measured_s']:.2f} % of the seeded "
            f"runs' κ. The {len(result['cpu_s'])} runs took "
            f"{sum(result['cpu_s'].values()) / 60:.0f} CPU minutes in all."]),
    ]
    lines = rst.section_lines(sections)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="seeded ring noise cross-check")
    parser.add_argument("sims", help="sims folder of a blocks run at tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--stop", type=float, default=CROSS_STOP)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--doc")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    try:
        result = cross_check(args.sims, args.out, args.seeds, args.stop, args.jobs)
        (Path(args.out) / "cross_check.json").write_text(json.dumps(result, indent=1) + "\n")
        if args.doc:
            command = "benches/ring_noise.py, the second step of `make ring-noise`,"
            Path(args.doc).write_text(document(result, command, source_revision(root)))
    except (NoiseError, blocks_sims.BlockError, measure.MeasureError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    for key in ("measured_s", "predicted_held_s", "predicted_stationary_s", "cyclostationary_s",
                "stages_s", "numerical_kappa_s"):
        print(f"{key[:-2]}_ps_rtns = {ps_per_rtns(result[key]):.6g}")
    print(f"measured_error_pct = {100 * result['measured_error']:.6g}")
    print(f"memory_cycles = {result['memory_cycles']}")
    print(f"ratio = {result['ratio']:.6g}")
    failed = 0
    if not result["precise"]:
        print(f"ring_noise: the seeded kappa's standard error is "
              f"{100 * result['measured_error']:.1f} %, above {100 * WALK_ERROR:.0f} %: "
              "more seeds or longer runs", file=sys.stderr)
        failed = 1
    if not result["agree"]:
        print(f"ring_noise: the seeded runs are {result['ratio']:.3f} times the prediction, "
              f"beyond {AGREEMENT:.0%}", file=sys.stderr)
        failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
