# ============================================================================
# eye.py  pulse response, eye and BER from transmitter to slicer
# ============================================================================

import functools
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import ndtr, ndtri

from . import channel

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UNIT = 62.5e-12

# bench transmitter, differential
TX_OPEN = 1.6            # V open circuit, a +1 bit over a -1 background
TX_RESISTANCE = 100.0    # ohm, 50 per leg
TX_EDGE = 25e-12         # 0-100 % linear ramp, 15 ps 20-80 %
TX_PAD = 200e-15 / 2     # F, 200 fF per leg to ground, in series across the pair
DC_BLOCK = 100e-9 / 2    # F, 100 nF per leg in series across the pair

# FFT grid
STEPS_PER_UNIT = 64
SPAN_UNITS = 512         # 32 ns; the skin-effect tail that wraps round is 0.03 mV
LEAD = 1e-9              # time kept before the launch for any acausal ripple
ROLLOFF_DB_PER_DECADE = 40.0

# statistical eye
LUMP_FRACTION = 0.2      # cursors under this fraction of the noise join the noise
BINS_PER_SIGMA = 16
EXACT_CURSORS = 48       # largest cursors per phase convolved exactly
RJ_REACH = 8.0           # sigma
JITTER_STEP = 1 / 1024   # UI, grid of the jitter densities
BER_FLOOR_LOG10 = -40.0
BER_TARGET = 1e-12
THRESHOLD_STEPS = 24     # bisections of the decision threshold
HEIGHT_RJ_STEP = 1 / 256  # UI, RJ cells of the height, which hardly moves with phase

# phase error of the clock recovery
LAG_SHARE = 0.25         # most lags of the autocorrelation summed, share of the samples
SINUSOID_FIT = 0.01      # applied SJ's residual from a sinusoid, share of its amplitude


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def grid(unit=UNIT):
    """Time (0 at the launch) and frequency of the FFT grid."""
    step = unit / STEPS_PER_UNIT
    points = SPAN_UNITS * STEPS_PER_UNIT
    return np.arange(points) * step - LEAD, np.fft.rfftfreq(points, step)


def bit_spectrum(time, unit=UNIT):
    """Spectrum of one bit of the open-circuit source, ramp from 0 to TX_EDGE after the launch."""
    bit = TX_OPEN * channel.trapezoid(time, TX_EDGE / 2, unit, TX_EDGE)
    return np.fft.rfft(bit)


# ----------------------------------------------------------------------------
# Measured AC data
# ----------------------------------------------------------------------------
# The AC points are log spaced, so a delay of a few tens of ps turns the phase
# by more than pi between the top points. Each point is therefore unwrapped
# nearest the line through the two before it, which follows a delay exactly.

def wrap(angle):
    return (angle + np.pi) % (2 * np.pi) - np.pi


def unwrap_phase(frequency, phase):
    unwrapped = np.array(phase, dtype=float)
    if unwrapped.size > 1:
        unwrapped[1] = unwrapped[0] + wrap(unwrapped[1] - unwrapped[0])
    for index in range(2, unwrapped.size):
        slope = ((unwrapped[index - 1] - unwrapped[index - 2])
                 / (frequency[index - 1] - frequency[index - 2]))
        guess = unwrapped[index - 1] + slope * (frequency[index] - frequency[index - 1])
        unwrapped[index] = guess + wrap(phase[index] - guess)
    return unwrapped


def resample(frequency, values, target, rolloff):
    """Complex AC data on target frequencies, dB and phase linear in frequency.

    Above the last point the magnitude falls at 40 dB/decade when rolloff is
    set, or holds, and the phase keeps its last slope. The DC point is real.
    """
    frequency = np.asarray(frequency, float)
    values = np.asarray(values, complex)
    magnitude = 20 * np.log10(np.maximum(np.abs(values), 1e-30))
    phase = unwrap_phase(frequency, np.angle(values))

    level = np.interp(target, frequency, magnitude)
    angle = np.interp(target, frequency, phase)
    above = target > frequency[-1]
    slope = (phase[-1] - phase[-2]) / (frequency[-1] - frequency[-2])
    angle[above] = phase[-1] + slope * (target[above] - frequency[-1])
    if rolloff:
        level[above] -= ROLLOFF_DB_PER_DECADE * np.log10(target[above] / frequency[-1])

    result = 10 ** (level / 20) * np.exp(1j * angle)
    dc = target == 0
    result[dc] = np.abs(values[0]) * np.sign(values[0].real)
    return result


def pairs(points):
    points = np.asarray(points, float)
    return points[:, 0] + 1j * points[:, 1]


def frontend_transfer(params, peak_code, frequency):
    """Pad-to-slicer transfer of one peaking code."""
    frontend = params["frontend"]
    return resample(frontend["frequency_hz"], pairs(frontend["transfer"][str(int(peak_code))]),
                    frequency, rolloff=True)


def input_impedance(params, frequency):
    frontend = params["frontend"]
    return resample(frontend["frequency_hz"], pairs(frontend["zin_ohm"]), frequency, rolloff=False)


# ----------------------------------------------------------------------------
# ABCD chain
# ----------------------------------------------------------------------------
# Differential quantities throughout: V = Vp - Vn, I = Ip = -In. Two
# uncoupled legs with leg matrix [[A, B], [C, D]] make the differential
# matrix [[A, 2B], [C/2, D]].

def series(impedance):
    impedance = np.asarray(impedance, complex)
    matrix = np.zeros(impedance.shape + (2, 2), complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 0, 1] = impedance
    return matrix


def shunt(admittance):
    admittance = np.asarray(admittance, complex)
    matrix = np.zeros(admittance.shape + (2, 2), complex)
    matrix[..., 0, 0] = matrix[..., 1, 1] = 1
    matrix[..., 1, 0] = admittance
    return matrix


@functools.lru_cache(maxsize=4)
def channel_matrix(trace, unit=UNIT):
    """Differential ABCD of the trace on the FFT grid; the DC point is R_dc alone."""
    _, frequency = grid(unit)
    leg = np.empty((frequency.size, 2, 2), complex)
    leg[0] = series(trace.dc_resistance * trace.length)
    leg[1:] = channel.leg(trace, frequency[1:]).a
    differential = leg.copy()
    differential[:, 0, 1] *= 2
    differential[:, 1, 0] /= 2
    differential.setflags(write=False)
    return differential


def pad_transfer(params, trace=None, unit=UNIT):
    """RX pad voltage over the open-circuit source voltage, on the FFT grid.

    The DC blocks form a 10 us time constant, far below the grid's first
    bin, so at the DC bin they are taken as shorts. Left open there, the one
    bit's settling tail would wrap into a few mV of offset over the span.
    """
    trace = channel.default_trace() if trace is None else trace
    _, frequency = grid(unit)
    omega = 2 * np.pi * frequency
    block = np.zeros(frequency.shape, complex)
    block[1:] = 1 / (1j * omega[1:] * DC_BLOCK)

    chain = (series(np.full(frequency.shape, TX_RESISTANCE))
             @ shunt(1j * omega * TX_PAD)
             @ series(block)
             @ channel_matrix(trace, unit))
    load = input_impedance(params, frequency)

    # V_source = (A + B / Z_load) V_pad
    return 1 / (chain[:, 0, 0] + chain[:, 0, 1] / load)


# ----------------------------------------------------------------------------
# Pulse response and waveform
# ----------------------------------------------------------------------------
# A pulse is (time_s, volts) for a +1 bit over a -1 background (TX_OPEN of
# open-circuit swing), so it peaks at 0.8 V through an ideal matched channel.
# A bit stream is sum a_n p(t - n UI) with a_n = +1/2 for a one and -1/2 for
# a zero, and a long run of ones settles at +0.4 V into a matched 100 ohm.

def pulse_response(params, peak_code, trace=None, pad=None):
    """Slicer-input pulse of one bit launched at time 0, through the given or default trace.

    pad is a precomputed pad_transfer, for callers that sweep the peaking code.
    """
    unit = params["unit_s"]
    time, frequency = grid(unit)
    if pad is None:
        pad = pad_transfer(params, trace, unit)
    spectrum = bit_spectrum(time, unit) * pad * frontend_transfer(params, peak_code, frequency)
    return time, np.fft.irfft(spectrum, time.size)


def cursor(pulse):
    """Time of the main cursor (the pulse's peak), refined by a parabola."""
    time, volts = pulse
    index = int(np.clip(np.argmax(volts), 1, len(volts) - 2))
    before, at, after = volts[index - 1:index + 2]
    curvature = before - 2 * at + after
    shift = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    return float(time[index] + shift * (time[1] - time[0]))


def pulse_centre(pulse):
    """Middle of the span where the pulse stands above half its peak.

    A flat-topped pulse peaks at the end of its top, so this, not the
    cursor, is where the eye is first looked for.
    """
    time, volts = pulse
    peak = int(np.argmax(volts))
    above = measure.run_around(volts > 0.5 * volts[peak], peak)
    return float(0.5 * (time[above[0]] + time[above[-1]]))


def symbols(bits):
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits - 0.5


def waveform(pulse, bits, times, unit=UNIT):
    """Superposition of the pulse for bit n launched at n * unit; 0 V before bit 0."""
    time, volts = pulse
    times = np.asarray(times, float)
    wave = np.zeros(times.shape)
    for index, symbol in enumerate(symbols(bits)):
        wave += symbol * np.interp(times - index * unit, time, volts, left=0.0, right=0.0)
    return wave


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------
# The bits are one period of a repeating pattern, so every bit sees the whole
# pulse. Phase and opening follow the lane's eye measurement: phase in UI
# from -0.5 to 0.5 around each bit's centre, opening min(ones) - max(zeros).

eye_height_width = measure.eye_height_width


def phase_axis(phases):
    return (np.arange(phases) + 0.5) / phases - 0.5


def cursor_span(pulse, centre, unit):
    """Cursor offsets m for which centre + m * unit lies within the pulse, with one spare."""
    time = pulse[0]
    low = int(np.floor((time[0] - centre) / unit)) - 1
    high = int(np.ceil((time[-1] - centre) / unit)) + 1
    return np.arange(low, high + 1)


def cursors(pulse, centre, phase, unit=UNIT):
    """c[phase, m] = p(centre + (phase + m) UI) over the pulse's span, and the offsets m."""
    offsets = cursor_span(pulse, centre, unit)
    instants = centre + (phase[:, None] + offsets[None, :]) * unit
    return np.interp(instants, *pulse, left=0.0, right=0.0), offsets


def eye(pulse, bits, phases=64, centre=None, unit=UNIT):
    """(phase, opening) of the repeating pattern bits, phase 0 at centre (default pulse_centre)."""
    bits = np.asarray(bits)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("the eye needs both ones and zeros")
    centre = pulse_centre(pulse) if centre is None else centre
    phase = phase_axis(phases)
    values, offsets = cursors(pulse, centre, phase, unit)

    # fold the cursors onto one period, then circular convolution
    #   v_k = sum_m a_(k-m mod L) c_m
    length = len(bits)
    folded = np.zeros((phases, length))
    np.add.at(folded.T, offsets % length, values.T)
    levels = np.fft.irfft(np.fft.rfft(folded, axis=1) * np.fft.rfft(symbols(bits)), length, axis=1)

    opening = levels[:, bits == 1].min(axis=1) - levels[:, bits == 0].max(axis=1)
    return phase, opening


def eye_centre(pulse, bits, unit=UNIT):
    """Time of the eye centre of the bit launched at time 0."""
    rough = pulse_centre(pulse)
    phase, opening = eye(pulse, bits, phases=measure.EYE_PHASES, centre=rough, unit=unit)
    _, _, best = eye_height_width(phase, opening)
    return rough + best * unit


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------
# Random equiprobable bits. The ISI of each phase is the convolution of the
# two-point distributions (+-c_m / 2) of its 48 largest cursors, on a voltage
# grid of sigma / 16. The other cursors, and every cursor under 20 % of the
# noise, add their variance c^2 / 4 to the noise instead; a sum of such
# terms has tails no heavier than that Gaussian, so the lumping errs on the
# high side of the BER. Noise is Gaussian and white at the slicer input
# (noise_mv rms, differential). Jitter moves the sampling instant: Gaussian
# RJ (rj_ui rms), sinusoidal SJ (sj_ui peak to peak, arcsine density) that
# the clock recovery is taken not to track, so its frequency does not
# enter, and the phase error of the clock recovery, given as a density
# (phase_error_density). The three are convolved on one grid of 1/1024 UI,
# and the BER is averaged over the result along the phase axis. A sample
# moved past the bit's edge reads a neighbour and errs half the time, so
# the axis is extended as far as the jitter reaches.

def spread(density, shift):
    """(D shifted by +shift + D shifted by -shift) / 2, each row by its own shift in bins.

    A shift that falls between bins is split linearly over the two, which
    keeps the mean and adds at most step^2 / 4 of variance per cursor.
    """
    rows, width = density.shape
    reach = int(np.ceil(np.max(shift))) + 1
    windows = sliding_window_view(np.pad(density, ((0, 0), (reach, reach))), width, axis=1)
    index = np.arange(rows)

    #   out[i] = D[i - s] is window reach - s
    def moved(by):
        whole = np.floor(by).astype(int)
        part = (by - whole)[:, None]
        return ((1 - part) * windows[index, reach - whole]
                + part * windows[index, reach - whole - 1])

    return 0.5 * (moved(shift) + moved(-shift))


def isi_density(values, sigma):
    """ISI grid (V), probabilities per phase, and each phase's noise with small cursors lumped in.

    values holds the cursors other than the main one, one row per phase.
    """
    order = np.argsort(-np.abs(values), axis=1)
    ranked = np.take_along_axis(np.abs(values), order, axis=1)
    small = (ranked < LUMP_FRACTION * sigma) | (np.arange(ranked.shape[1]) >= EXACT_CURSORS)
    sigmas = np.sqrt(sigma ** 2 + np.sum(np.where(small, ranked, 0.0) ** 2, axis=1) / 4)
    large = np.where(small, 0.0, ranked)
    large = large[:, np.any(large > 0, axis=0)]
    step = sigma / BINS_PER_SIGMA
    half = int(np.ceil(np.max(np.sum(large, axis=1), initial=0.0) / 2 / step)) + 2

    density = np.zeros((values.shape[0], 2 * half + 1))
    density[:, half] = 1.0
    for column in large.T:
        density = spread(density, column / 2 / step)
    return (np.arange(2 * half + 1) - half) * step, density, sigmas


def bit_error_rate(values, offsets, sigma, threshold=0.0):
    """BER per phase (rows of values): a one read as zero or a zero read as one."""
    main = values[:, offsets == 0]
    level, density, sigmas = isi_density(values[:, offsets != 0], sigma)
    return error_rate(main, level, density, sigmas, threshold)


def error_rate(main, level, density, sigmas, threshold):
    ones = np.sum(density * ndtr((threshold - main / 2 - level) / sigmas[:, None]), axis=1)
    zeros = np.sum(density * ndtr((level - main / 2 - threshold) / sigmas[:, None]), axis=1)
    return 0.5 * (ones + zeros)


# ----------------------------------------------------------------------------
# Jitter densities
# ----------------------------------------------------------------------------
# A density is (offsets in UI, weights summing to 1), its offsets on the
# grid of JITTER_STEP. Each weight is the probability of its cell.

def gaussian_density(sigma_ui, step=JITTER_STEP):
    """Gaussian of sigma_ui rms out to 8 sigma; a point at 0 for no sigma."""
    if not sigma_ui > 0:
        return np.zeros(1), np.ones(1)
    half = int(np.ceil(RJ_REACH * sigma_ui / step))
    cells = np.arange(-half, half + 1)
    weights = np.diff(ndtr((np.append(cells, half + 1) - 0.5) * step / sigma_ui))
    return cells * step, weights / weights.sum()


def sinusoid_density(pp_ui, step=JITTER_STEP):
    """Arcsine density of a sinusoid of pp_ui peak to peak; a point at 0 for none."""
    if not pp_ui > 0:
        return np.zeros(1), np.ones(1)
    amplitude = pp_ui / 2
    half = int(np.ceil(amplitude / step))
    cells = np.arange(-half, half + 1)
    edges = np.clip((np.append(cells, half + 1) - 0.5) * step / amplitude, -1, 1)
    weights = np.diff(np.arcsin(edges)) / np.pi
    return cells * step, weights / weights.sum()


def combine(*densities, step=JITTER_STEP):
    """Density of the sum of independent jitters, each given as (offsets, weights) on the grid."""
    first, weights = 0, np.ones(1)
    for offsets, part in densities:
        offsets = np.asarray(offsets, dtype=float)
        part = np.asarray(part, dtype=float)
        cells = np.round(offsets / step).astype(np.int64)
        if (offsets.shape != part.shape or not np.allclose(cells * step, offsets, atol=step * 1e-6)
                or np.any(part < 0) or not np.isclose(part.sum(), 1.0, rtol=1e-9)):
            raise ValueError("a jitter density must be weights summing to 1 on the jitter grid")
        dense = np.zeros(int(cells.max() - cells.min()) + 1)
        np.add.at(dense, cells - cells.min(), part)
        first += int(cells.min())
        weights = np.convolve(weights, dense)
    keep = weights > 0
    return ((first + np.arange(weights.size)) * step)[keep], weights[keep]


def jitter_density(rj_ui=0.0, sj_ui=0.0, phase_error=None):
    """RJ, SJ and a measured phase-error density (or None) combined."""
    if rj_ui < 0 or sj_ui < 0:
        raise ValueError("jitter must not be negative")
    parts = [gaussian_density(rj_ui), sinusoid_density(sj_ui)]
    if phase_error is not None:
        parts.append(phase_error)
    return combine(*parts)


def shifted(density, shift_ui, step=JITTER_STEP):
    """The density moved by shift_ui, rounded to the grid."""
    offsets, weights = density
    cells = np.round(np.asarray(offsets) / step) + np.round(shift_ui / step)
    return cells * step, np.asarray(weights)


# ----------------------------------------------------------------------------
# Phase error of the clock recovery
# ----------------------------------------------------------------------------
# A run of 20,000 to 100,000 correlated updates reaches about 4 to 5 sigma
# of its phase error, while 1e-12 needs about 7, so the samples give the
# error's moments and not its tail. The samples phi_n at times t_n are split
# by least squares as
#
#   phi_n = mu + a sin(w t_n) + b cos(w t_n) + r_n
#
# with w the frequency of the SJ applied in the run (a = b = 0 where none
# was), and the phase error enters the BER as the density
#
#   p(x) = delta(x - mu) * arcsine(x; A) * N(x; 0, sigma^2)
#   A = sqrt(a^2 + b^2),  sigma^2 = mean(r_n^2)
#
# where * is convolution, arcsine(x; A) = 1 / (pi sqrt(A^2 - x^2)). The rms
# rests on N_ind = N / (1 + 2 sum_k rho_k) independent samples, rho_k being
# the residual's autocorrelation at lag k, summed up to the lag before the
# first negative rho_k and over at most a quarter of the samples.

@dataclass(frozen=True)
class PhaseErrorTerms:
    mean_ui: float          # mu
    rms_ui: float           # sigma, about the mean with the sinusoid taken out
    sinusoid_uipp: float    # 2 A
    sinusoid_hz: float      # applied SJ's frequency, 0 where none was applied
    samples: int            # N
    independent: float      # N_ind


def sample_row(values, name):
    """values as a row of two or more finite floats."""
    row = np.asarray(values, dtype=float)
    if row.ndim != 1 or row.size < 2 or not np.all(np.isfinite(row)):
        raise ValueError(f"{name} must be one row of two or more finite values")
    return row


def independent_samples(values):
    """N / (1 + 2 sum_k rho_k), up to the first negative rho_k; a constant row counts N."""
    row = sample_row(values, "the samples")
    centred = row - row.mean()
    size = centred.size
    if not np.any(centred):
        return float(size)
    spectrum = np.fft.rfft(centred, 2 * size)
    correlation = np.fft.irfft(np.abs(spectrum) ** 2, 2 * size)[:size]
    rho = correlation[1:max(1, int(LAG_SHARE * size)) + 1] / correlation[0]
    negative = np.flatnonzero(rho < 0)
    summed = rho[:negative[0]] if negative.size else rho
    return float(size / (1 + 2 * np.sum(summed)))


def sinusoid_frequency(time_s, values):
    """Frequency (Hz) of a sampled sinusoid: a line through its zero crossings against their count.

    Each crossing is interpolated linearly between the two samples about it.
    """
    above = values >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size < 3:
        raise ValueError("the applied SJ crosses zero fewer than three times")
    before, after = values[index], values[index + 1]
    crossing = time_s[index] + (time_s[index + 1] - time_s[index]) * before / (before - after)
    half_period = np.polyfit(np.arange(index.size), crossing - crossing[0], 1)[0]
    return float(1 / (2 * half_period))


def sinusoid_fit(time_s, values, frequency_hz):
    """(mu, a, b) and the residual of values = mu + a sin(w t) + b cos(w t) + residual."""
    angle = 2 * np.pi * frequency_hz * (time_s - time_s[0])
    basis = np.column_stack([np.ones(angle.size), np.sin(angle), np.cos(angle)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return coefficients, values - basis @ coefficients


def phase_error_terms(samples_ui, time_s=None, applied_ui=None):
    """mu, sigma, A and N_ind of phase-error samples (UI).

    time_s and applied_ui are the time and the applied SJ (UI) of each
    sample, for a run that applied SJ; the sinusoid is fitted at the
    frequency of applied_ui.
    """
    samples = sample_row(samples_ui, "the phase error")
    if (time_s is None) != (applied_ui is None):
        raise ValueError("the applied SJ needs both its samples and their times")
    if applied_ui is None:
        mean, residual = float(np.mean(samples)), samples - np.mean(samples)
        amplitude, frequency = 0.0, 0.0
    else:
        time = sample_row(time_s, "the sample times")
        applied = sample_row(applied_ui, "the applied SJ")
        if not time.shape == applied.shape == samples.shape:
            raise ValueError(f"{samples.size} phase-error samples with {time.size} times and "
                             f"{applied.size} SJ samples")
        if not np.all(np.diff(time) > 0):
            raise ValueError("the sample times must rise")
        frequency = sinusoid_frequency(time, applied)
        (_, *wave), left = sinusoid_fit(time, applied, frequency)
        if not np.sqrt(np.mean(left ** 2)) <= SINUSOID_FIT * np.hypot(*wave):
            raise ValueError("the applied SJ is not a sinusoid")
        (mean, *wave), residual = sinusoid_fit(time, samples, frequency)
        amplitude = float(np.hypot(*wave))
    return PhaseErrorTerms(mean_ui=float(mean), rms_ui=float(np.sqrt(np.mean(residual ** 2))),
                           sinusoid_uipp=2 * amplitude, sinusoid_hz=frequency,
                           samples=samples.size, independent=independent_samples(residual))


def phase_error_density(terms):
    """p(x) of the phase error from its terms, on the jitter grid."""
    spread = combine(sinusoid_density(terms.sinusoid_uipp), gaussian_density(terms.rms_ui))
    return shifted(spread, terms.mean_ui)


# ----------------------------------------------------------------------------
# BER against phase
# ----------------------------------------------------------------------------

def jittered_ber(pulse, noise_mv, targets, density, phases, centre, unit):
    """BER at the target phases (UI from centre), averaged over the jitter density.

    The BER without jitter is taken on a grid of 1/phases UI that the
    jitter can reach, and interpolated on the Q scale, where noise edges
    are straight.
    """
    if not noise_mv > 0:
        raise ValueError(f"the statistical eye needs noise above 0 mV, not {noise_mv!r}")
    offsets, weights = density
    targets = np.asarray(targets, dtype=float)
    origin = phase_axis(phases)[0]
    low = int(np.floor((targets.min() + offsets.min() - origin) * phases)) - 1
    high = int(np.ceil((targets.max() + offsets.max() - origin) * phases)) + 1
    extended = origin + np.arange(low, high + 1) / phases
    values, cursor_offsets = cursors(pulse, centre, extended, unit)
    clean = bit_error_rate(values, cursor_offsets, noise_mv * 1e-3)
    q_scale = -ndtri(np.clip(clean, 1e-300, 1 - 1e-16))
    moved = np.interp(targets[:, None] + offsets[None, :], extended, q_scale)
    return ndtr(-moved) @ weights


def statistical_eye(pulse, noise_mv, rj_ui=0.0, sj_ui=0.0, phases=64, centre=None, unit=UNIT,
                    phase_error=None):
    """(phase, ber) with phase in UI from the centre (default pulse_centre).

    phase_error is a density of the clock recovery's phase error, or None.
    """
    centre = pulse_centre(pulse) if centre is None else centre
    phase = phase_axis(phases)
    density = jitter_density(rj_ui, sj_ui, phase_error)
    return phase, jittered_ber(pulse, noise_mv, phase, density, phases, centre, unit)


def ber_log10(pulse, noise_mv, rj_ui=0.0, sj_ui=0.0, phases=64, centre=None, unit=UNIT,
              phase_error=None):
    """log10 of the BER, not below -40.

    Without phase_error the BER is taken at the best phase. A phase error
    measured against the eye's middle at centre carries the loop's own
    sampling phase, so with it the BER is taken at centre itself.
    """
    if phase_error is None:
        _, ber = statistical_eye(pulse, noise_mv, rj_ui, sj_ui, phases, centre, unit)
        least = ber.min()
    else:
        centre = pulse_centre(pulse) if centre is None else centre
        density = jitter_density(rj_ui, sj_ui, phase_error)
        least = jittered_ber(pulse, noise_mv, [0.0], density, phases, centre, unit)[0]
    return float(max(np.log10(max(least, 1e-300)), BER_FLOOR_LOG10))


# ----------------------------------------------------------------------------
# Eye at a BER
# ----------------------------------------------------------------------------

def width_at(phase, ber, target=BER_TARGET):
    """Width (UI) of the span around the least BER where it is target or less.

    Each edge is interpolated on log10 BER between its two phases.
    """
    phase = np.asarray(phase, dtype=float)
    level = np.log10(np.maximum(np.asarray(ber, dtype=float), 1e-300))
    limit = np.log10(target)
    best = int(np.argmin(level))
    if level[best] > limit:
        return 0.0
    span = measure.run_around(level <= limit, best)
    step = float(phase[1] - phase[0])
    edges = []
    for inside, outside in ((span[0], span[0] - 1), (span[-1], span[-1] + 1)):
        if not 0 <= outside < len(phase):
            edges.append(phase[inside] + (step / 2 if outside > inside else -step / 2))
            continue
        part = (limit - level[inside]) / (level[outside] - level[inside])
        edges.append(phase[inside] + part * (phase[outside] - phase[inside]))
    return float(edges[1] - edges[0])


def height_at(pulse, noise_mv, phase, rj_ui=0.0, target=BER_TARGET, centre=None, unit=UNIT):
    """Vertical span (V) of decision thresholds with a BER of target or less, at one phase.

    RJ is averaged cursor by cursor at each of its cells.
    """
    centre = pulse_centre(pulse) if centre is None else centre
    offsets, weights = gaussian_density(rj_ui, HEIGHT_RJ_STEP)
    values, cursor_offsets = cursors(pulse, centre, phase + offsets, unit)
    main = values[:, cursor_offsets == 0]
    level, density, sigmas = isi_density(values[:, cursor_offsets != 0], noise_mv * 1e-3)

    def rate(threshold):
        return float(error_rate(main, level, density, sigmas, threshold) @ weights)

    if rate(0.0) > target:
        return 0.0
    reach = float(np.max(np.abs(main)) / 2 + np.max(np.abs(level)) + 8 * np.max(sigmas))
    edges = []
    for far in (reach, -reach):
        good, bad = 0.0, far
        for _ in range(THRESHOLD_STEPS):
            middle = 0.5 * (good + bad)
            good, bad = (middle, bad) if rate(middle) <= target else (good, middle)
        edges.append(good)
    return float(edges[0] - edges[1])


def eye_at(pulse, noise_mv, rj_ui=0.0, target=BER_TARGET, phases=128, centre=None, unit=UNIT,
           phase_error=None):
    """(height V, width UI) of the statistical eye where the BER is target or less.

    The width is taken with the RJ and the phase error given, the height at
    the phase of least BER with the noise and RJ only.
    """
    centre = pulse_centre(pulse) if centre is None else centre
    phase, ber = statistical_eye(pulse, noise_mv, rj_ui, 0.0, phases, centre, unit, phase_error)
    width = width_at(phase, ber, target)
    height = height_at(pulse, noise_mv, phase[int(np.argmin(ber))], rj_ui, target, centre, unit)
    return height, width


# ----------------------------------------------------------------------------
# Width left at 1e-12
# ----------------------------------------------------------------------------

def ring_noise_term(pulse, noise_mv, rj_ui, phase_error, target=BER_TARGET, phases=128,
                    centre=None, unit=UNIT):
    """Width (UI) that the loop's measured phase error takes from the eye at target.

    phase_error is the density of phase_error_density. The random part is
    the width lost when that density, its mean taken out, is convolved with
    the eye of noise and RJ alone, so it adds to RJ as random jitter does.
    The mean is the loop's offset from the eye's middle and is added once,
    as the other offsets are.
    """
    centre = pulse_centre(pulse) if centre is None else centre
    offsets, weights = phase_error
    mean = float(np.sum(offsets * weights))
    centred = shifted(phase_error, -mean)
    phase, clean = statistical_eye(pulse, noise_mv, rj_ui, 0.0, phases, centre, unit)
    _, noisy = statistical_eye(pulse, noise_mv, rj_ui, 0.0, phases, centre, unit, centred)
    return width_at(phase, clean, target) - width_at(phase, noisy, target) + abs(mean)


def width_left(width_ui, sj_term_ui, ring_term_ui, offset_terms_ui):
    """Width (UI) left at 1e-12 after every term of the jitter budget.

    width_ui is the statistical eye's width at 1e-12 with the input noise
    and the transmitter's RJ. From it are subtracted, each as a width taken
    whole from the eye:
      sj_term_ui, the peak to peak that the sinusoidal jitter adds through
        the closed loop (model.loop.tracking_figures, sj_closed_uipp);
      ring_term_ui, the width the loop's measured phase error takes
        (ring_noise_term: its random part by convolution with the eye, its
        mean once);
      offset_terms_ui, the fixed offsets, each once: the kickback shift of
        the eye's middle, the phase spacing error and the start error.
    """
    return float(width_ui - sj_term_ui - ring_term_ui - sum(offset_terms_ui))
