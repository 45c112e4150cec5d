#!/usr/bin/env python3
# ============================================================================
# channel.py  differential board trace model and SPICE netlist
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq
from skrf.vectorFitting import VectorFitting

SPEED_OF_LIGHT = 299_792_458.0
COPPER_RESISTIVITY = 1.72e-8

NYQUIST = 8e9
TARGET_LOSS_DB = 15.0
FIT_POLES = 10
FIT_BAND = 60e9
STATE_RESISTANCE = 1e3


# ----------------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------------
# Each leg is a 50 ohm stripline, uncoupled from the other, so the pair is
# 100 ohm differential and 25 ohm common mode. The skin coefficient is solved
# for the target loss.

@dataclass(frozen=True)
class Trace:
    length:              float = 0.254        # m
    impedance:           float = 50.0         # ohm per leg
    permittivity:        float = 3.8          # real part at reference_frequency
    loss_tangent:        float = 0.02         # at reference_frequency
    reference_frequency: float = 1e9          # Hz
    width:               float = 127e-6       # m
    thickness:           float = 17.5e-6      # m
    skin_resistance:     float = 0.0          # ohm/m at 1 GHz
    debye_low:           float = 4.0          # log10 rad/s
    debye_high:          float = 12.0         # log10 rad/s

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"trace {name} is not a finite number: {value!r}")
            if value < 0 or (value == 0 and name != "skin_resistance"):
                raise ValueError(f"trace {name} must be positive: {value!r}")
        if self.loss_tangent >= 1 or self.debye_high <= self.debye_low:
            raise ValueError("trace dielectric parameters out of range")

    @property
    def dc_resistance(self):
        return COPPER_RESISTIVITY / (self.width * self.thickness)


# ----------------------------------------------------------------------------
# Dielectric
# ----------------------------------------------------------------------------
# Wideband Debye (Djordjevic-Sarkar) permittivity, causal and with a nearly
# flat loss tangent between the two corner frequencies.
#   eps(w) = eps_inf + delta / (m2 - m1) * log10((w2 + jw) / (w1 + jw))

def _debye_shape(trace, omega):
    omega_low, omega_high = 10.0 ** trace.debye_low, 10.0 ** trace.debye_high
    span = trace.debye_high - trace.debye_low
    return np.log10((omega_high + 1j * omega) / (omega_low + 1j * omega)) / span


def debye_terms(trace):
    """eps_inf and delta that give the stated permittivity and loss tangent."""
    reference = _debye_shape(trace, 2 * np.pi * trace.reference_frequency)
    delta = -trace.permittivity * trace.loss_tangent / reference.imag
    return trace.permittivity - delta * reference.real, delta


def permittivity(trace, frequency):
    eps_inf, delta = debye_terms(trace)
    return eps_inf + delta * _debye_shape(trace, 2 * np.pi * np.asarray(frequency, float))


# ----------------------------------------------------------------------------
# RLGC per unit length
# ----------------------------------------------------------------------------
#   Z = R_dc + R_s * sqrt(j f / 1 GHz) + j w L
#   Y = j w C_0 eps(w)
# L and C_0 give the nominal impedance at the Nyquist frequency. The skin term
# carries its internal inductance, so R and L both vary with frequency.

def external_inductance(trace):
    eps_nyquist = permittivity(trace, NYQUIST).real
    return trace.impedance * math.sqrt(eps_nyquist) / SPEED_OF_LIGHT


def vacuum_capacitance(trace):
    eps_nyquist = permittivity(trace, NYQUIST).real
    return 1.0 / (trace.impedance * SPEED_OF_LIGHT * math.sqrt(eps_nyquist))


def rlgc(trace, frequency):
    frequency = np.asarray(frequency, float)
    if np.any(frequency <= 0):
        raise ValueError("RLGC needs frequencies above 0 Hz")
    omega = 2 * np.pi * frequency
    series = (trace.dc_resistance
              + trace.skin_resistance * np.sqrt(1j * frequency / 1e9)
              + 1j * omega * external_inductance(trace))
    shunt = 1j * omega * vacuum_capacitance(trace) * permittivity(trace, frequency)
    return series.real, series.imag / omega, shunt.real, shunt.imag / omega


def flight_delay(trace):
    """Delay of the line as frequency goes to infinity."""
    return trace.length * math.sqrt(
        external_inductance(trace) * vacuum_capacitance(trace) * debye_terms(trace)[0])


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def media(trace, frequency):
    resistance, inductance, conductance, capacitance = rlgc(trace, frequency)
    return skrf.media.DistributedCircuit(
        skrf.Frequency.from_f(frequency, unit="hz"), z0_port=trace.impedance,
        R=resistance, L=inductance, G=conductance, C=capacitance)


def leg(trace, frequency):
    """One leg between 50 ohm ports, as a scikit-rf two-port."""
    return media(trace, frequency).line(trace.length, unit="m", name="leg")


def propagation(trace, frequency):
    """exp(-gamma l), which is 1 at DC, where the shunt admittance vanishes."""
    frequency = np.asarray(frequency, float)
    result = np.ones(frequency.shape, complex)
    above = frequency > 0
    if np.any(above):
        result[above] = np.exp(-media(trace, frequency[above]).gamma * trace.length)
    return result


def leg_s21(trace, frequency):
    """Leg transmission, with the DC point taken from R_dc alone."""
    frequency = np.asarray(frequency, float)
    s21 = np.empty(frequency.shape, complex)
    dc = frequency == 0
    resistance = trace.dc_resistance * trace.length
    s21[dc] = 2 * trace.impedance / (2 * trace.impedance + resistance)
    if np.any(~dc):
        s21[~dc] = leg(trace, frequency[~dc]).s[:, 1, 0]
    return s21


def differential(trace, frequency):
    """Four-port in port order inp, inn, outp, outn, 50 ohm single ended."""
    two_port = leg(trace, frequency).s
    s = np.zeros((len(two_port), 4, 4), complex)
    for port_in, port_out in ((0, 2), (1, 3)):
        s[:, port_in, port_in] = two_port[:, 0, 0]
        s[:, port_in, port_out] = two_port[:, 0, 1]
        s[:, port_out, port_in] = two_port[:, 1, 0]
        s[:, port_out, port_out] = two_port[:, 1, 1]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=s, z0=trace.impedance, name="channel")


def mixed_mode(network):
    """Mixed-mode copy: port 0 is the differential input, port 1 the output."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


# ----------------------------------------------------------------------------
# Loss target
# ----------------------------------------------------------------------------

def solve_skin(trace, loss_db=TARGET_LOSS_DB, frequency=NYQUIST):
    if not (math.isfinite(loss_db) and math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad loss target {loss_db!r} dB at {frequency!r} Hz")

    def excess(skin):
        s21 = leg(replace(trace, skin_resistance=skin), [frequency]).s[0, 1, 0]
        return -20 * math.log10(abs(s21)) - loss_db

    lowest = excess(0.0)
    if lowest > 0:
        raise ValueError(f"{loss_db} dB is below the dielectric and DC loss "
                         f"({lowest + loss_db:.2f} dB)")
    upper = 1.0
    while excess(upper) < 0:
        upper *= 2
        if upper > 1e6:
            raise ValueError(f"{loss_db} dB is out of reach")
    return replace(trace, skin_resistance=brentq(excess, 0.0, upper, xtol=1e-9))


def default_trace():
    return solve_skin(Trace())


# ----------------------------------------------------------------------------
# Rational fit
# ----------------------------------------------------------------------------
# The model is matched to 50 ohm, so it carries the propagation function and
# leaves out the trace's own reflection. That reflection is below -34 dB above
# 1 GHz and reaches -21 dB near 100 MHz, where the series resistance lifts the
# characteristic impedance. The transmission then has no series loss at DC,
# and an open far end stays open.
# The flight delay is taken out and the rest is fitted with no constant term,
# so the model rolls off above the fit band and has no direct feedthrough,
# which keeps its two directions free of an algebraic loop. A complex pole
# stands for itself and its conjugate.
#   S21(s) = exp(-s tau) * sum_k r_k / (s - p_k)

@dataclass(frozen=True)
class Fit:
    delay:    float
    poles:    np.ndarray
    residues: np.ndarray

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)
        rational = np.zeros(s.shape, complex)
        for pole, residue in zip(self.poles, self.residues):
            rational += residue / (s - pole)
            if pole.imag != 0:
                rational += np.conj(residue) / (s - np.conj(pole))
        return rational * np.exp(-s * self.delay)

    @property
    def order(self):
        return int(sum(2 if pole.imag != 0 else 1 for pole in self.poles))


def fit(trace, poles=FIT_POLES, band=FIT_BAND):
    frequency = np.concatenate([[0.0], np.geomspace(1e6, 1e9, 60, endpoint=False),
                                np.linspace(1e9, band, 400)])
    delay = flight_delay(trace)
    delayless = propagation(trace, frequency) * np.exp(2j * np.pi * frequency * delay)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=delayless.reshape(-1, 1, 1))

    # The DC point is fitted, not enforced, because enforcing it on one
    # residue costs an order of magnitude in error across the band. The fit
    # lands just under 1 at DC, which keeps the model passive.
    fitting = VectorFitting(network)
    fitting.vector_fit(n_poles_real=poles, n_poles_cmplx=0, init_pole_spacing="log",
                       fit_constant=False, fit_proportional=False, enforce_dc=False)
    if np.any(fitting.poles.real >= 0):
        raise RuntimeError(f"fit gave an unstable pole: {fitting.poles}")
    return Fit(delay=delay, poles=fitting.poles.copy(), residues=fitting.residues[0].copy())


# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------
# Each leg is a matched two-port (Branin form) in cascade with a lossless T
# line. At each side of the two-port, a 50 ohm resistor is driven by
# E = 2 b, with the incident wave a = V(port) - E / 2 and b = H a from the far
# side. A real pole p is an RC node of time constant 1 / |p| fed by a
# transconductance of 1 / R, so its voltage is a |p| / (s - p). A complex
# pole is a pair of such nodes, x1 + j x2, coupled by +-w / (R |p|).
#   b = sum_k (r_k / |p_k|) x_k,   b = sum_pairs (2 / |p|) (Re r x1 - Im r x2)

@dataclass
class State:
    resistance:  float
    capacitance: float
    weight:      float
    driven:      bool
    couplings:   list


def state_space(model):
    states = []
    for pole, residue in zip(model.poles, model.residues):
        modulus = abs(pole)
        capacitance = 1 / (STATE_RESISTANCE * modulus)
        resistance = STATE_RESISTANCE * modulus / -pole.real
        if pole.imag == 0:
            states.append(State(resistance, capacitance, residue.real / modulus, True, []))
            continue
        coupling = pole.imag / (STATE_RESISTANCE * modulus)
        first = len(states)
        states.append(State(resistance, capacitance, 2 * residue.real / modulus, True,
                            [(first + 1, -coupling)]))
        states.append(State(resistance, capacitance, -2 * residue.imag / modulus, False,
                            [(first, coupling)]))
    return states


def _poly(controls, coefficients):
    pairs = " ".join(f"{node} 0" for node in controls)
    values = " ".join(f"{value:.10g}" for value in coefficients)
    return f"poly({len(controls)}) {pairs} 0 {values}"


def _leg_lines(side, port_in, port_out, model, impedance):
    mid = f"mid{side}"
    near, far = f"e{port_in}", f"e{mid}"
    states = state_space(model)
    forward = [f"fwd{side}{k + 1}" for k in range(len(states))]
    reverse = [f"rev{side}{k + 1}" for k in range(len(states))]
    weights = [2 * state.weight for state in states]
    conductance = 1 / STATE_RESISTANCE

    lines = [f"* leg {side}",
             f"R{port_in:<7} {port_in:<8} {near:<8} {impedance:g}",
             f"E{port_in:<7} {near:<8} 0        {_poly(reverse, weights)}",
             f"R{mid:<7} {mid:<8} {far:<8} {impedance:g}",
             f"E{mid:<7} {far:<8} 0        {_poly(forward, weights)}"]
    for names, port, source in ((forward, port_in, near), (reverse, mid, far)):
        for name, state in zip(names, states):
            controls = [port, source] if state.driven else []
            gains = [conductance, -conductance / 2] if state.driven else []
            controls += [names[index] for index, _ in state.couplings]
            gains += [value for _, value in state.couplings]
            lines += [f"G{name:<7} 0        {name:<8} {_poly(controls, gains)}",
                      f"R{name:<7} {name:<8} 0        {state.resistance:.6e}",
                      f"C{name:<7} {name:<8} 0        {state.capacitance:.6e}"]
    lines.append(f"T{side:<7} {mid:<8} 0        {port_out:<8} 0 "
                 f"z0={impedance:g} td={model.delay:.6e} rel=10")
    return lines


def subcircuit(trace, model):
    header = [
        "* " + "=" * 76,
        "* channel.sp  differential board trace, generated file",
        "* " + "=" * 76,
        "* Generated by model/channel.py. Do not edit, run make to rebuild.",
        f"* length {trace.length * 1e3:.1f} mm, {trace.impedance:g} ohm per leg, "
        f"eps_r {trace.permittivity:g} and tan_d {trace.loss_tangent:g} "
        f"at {trace.reference_frequency / 1e9:g} GHz",
        f"* R_dc {trace.dc_resistance:.3f} ohm/m, R_skin "
        f"{trace.skin_resistance:.3f} ohm/m at 1 GHz, delay {model.delay * 1e12:.2f} ps",
        f"* {model.order} poles per direction, fitted to "
        f"{FIT_BAND / 1e9:g} GHz with the delay removed",
        "",
        ".subckt channel inp inn outp outn",
    ]
    body = (_leg_lines("p", "inp", "outp", model, trace.impedance)
            + _leg_lines("n", "inn", "outn", model, trace.impedance))
    return "\n".join(header + body + [".ends channel", ""])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def insertion_loss_db(frequency, s21, at):
    """Loss in dB at one frequency, interpolated in dB over the sampled band."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(s21))
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise ValueError("frequency and S21 must be equal-length arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("non-finite frequency or S21 sample")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if np.any(magnitude <= 0):
        raise ValueError("S21 of zero has no loss in dB")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz is outside {frequency[0]}..{frequency[-1]} Hz")
    return float(np.interp(at, frequency, -20 * np.log10(magnitude)))


def worst_return_loss_db(frequency, s11, up_to):
    """Smallest return loss in dB from the first sample up to a frequency."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(s11))
    if frequency.shape != magnitude.shape or frequency.size == 0:
        raise ValueError("frequency and S11 must be equal-length arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("non-finite frequency or S11 sample")
    band = frequency <= up_to
    if not np.any(band):
        raise ValueError(f"no sample at or below {up_to} Hz")
    return float(np.min(-20 * np.log10(np.maximum(magnitude[band], 1e-15))))


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (x, y pairs), as one array each."""
    text = Path(path).read_text()
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} is not numeric: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns:
        raise ValueError(f"{path} does not hold {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    return data.T


def trapezoid(time, start, width, edge):
    """Unit pulse with linear edges, width measured at 50%."""
    time = np.asarray(time, float)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return rise - fall


def pulse_response(trace, step, points, width, edge, start):
    """Differential output for a matched source of 1 V open circuit, by FFT of S21.

    The source sees a matched load, so the incident wave is half its open
    circuit voltage.
    """
    time = np.arange(points) * step
    frequency = np.fft.rfftfreq(points, step)
    spectrum = np.fft.rfft(trapezoid(time, start, width, edge) / 2)
    return time, np.fft.irfft(spectrum * leg_s21(trace, frequency), points)


def pulse_error(reference, model):
    """Peak error and RMS error of a model pulse, both as fractions of the reference peak."""
    reference = np.asarray(reference, float)
    model = np.asarray(model, float)
    if reference.shape != model.shape or reference.size == 0:
        raise ValueError("pulses must be equal-length arrays")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(model))):
        raise ValueError("non-finite pulse sample")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is zero")
    peak_index = np.argmax(np.abs(reference))
    peak_error = abs(model[peak_index] - reference[peak_index]) / peak
    rms_error = math.sqrt(np.mean((model - reference) ** 2)) / peak
    return float(peak_error), float(rms_error)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_loss(trace, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 20e9, 400)
    sdd21 = mixed_mode(differential(trace, frequency)).s[:, 1, 0]
    loss = -20 * np.log10(np.abs(sdd21))
    at_nyquist = insertion_loss_db(frequency, sdd21, NYQUIST)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue", label="RLGC trace, scikit-rf")
    axes.plot(frequency / 1e9, -20 * np.log10(np.abs(model.response(frequency))),
              "--", color="tab:orange", label="rational fit in the subcircuit")
    axes.plot([NYQUIST / 1e9], [at_nyquist], "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.1f} dB at {NYQUIST / 1e9:g} GHz",
                  (NYQUIST / 1e9, at_nyquist), xytext=(12, 10), textcoords="offset points")
    axes.legend(loc="upper right", fontsize=8)
    axes.set_xlim(0, 20)
    axes.set_ylim(0, max(30.0, float(np.ceil(loss.max() / 5) * 5)))
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 loss (dB)")
    axes.set_title("Channel insertion loss, model (model/channel.py)", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Board trace model and its SPICE subcircuit.")
    parser.add_argument("--spice", required=True, type=Path, help="subcircuit to write")
    parser.add_argument("--png", type=Path, help="insertion loss plot to write")
    arguments = parser.parse_args(argv)

    trace = default_trace()
    model = fit(trace)

    arguments.spice.parent.mkdir(parents=True, exist_ok=True)
    arguments.spice.write_text(subcircuit(trace, model))
    if arguments.png:
        plot_loss(trace, model, arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
