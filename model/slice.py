# ============================================================================
# slice.py  receiver slice driven cycle by cycle from the logic
# ============================================================================

import bisect
import math
from collections import deque

import numpy as np

from . import eye
from .ring import RING_NOISE_SEED, RingModel, RingNoise, fine_response

STOPPED_PERIOD = 100e-9     # returned while ring_en is low
RING_CYCLES = 4             # ring periods per clk1g period
BITS_PER_RING = 4           # quarter rate
SAMPLES = 16                # data (and edge) samples per clk1g period
PATTERN = 127               # PRBS7 period in bits
TABLE_STEPS = 64            # settled-waveform points per transmitted bit
WINDOW = 2e-6               # default averaging window of the trained figures

# sampling points in ring periods from the clk1g edge, bit order 4j + p
DATA_POINTS = np.arange(SAMPLES) // 4 + (np.arange(SAMPLES) % 4) / 4
EDGE_POINTS = DATA_POINTS + 1 / 8


# ----------------------------------------------------------------------------
# Per peaking code
# ----------------------------------------------------------------------------
# The pattern repeats every 127 bits, so once every bit within the pulse's
# span has been sent, the slicer input is one period of a table:
#   w(t) = sum_n a_(n mod 127) p(t - n T),  with period 127 T
# It is built by circular convolution on a grid of T / 64 and read by
# linear interpolation. Only the first pulse span after the start and after
# each idle change is summed bit by bit.

class Equalised:
    def __init__(self, pulse, symbols, bit_period, unit):
        self.pulse = pulse
        self.first, self.last = pulse[0][0], pulse[0][-1]
        self.centre = eye.eye_centre(pulse, symbols > 0, unit)

        step = bit_period / TABLE_STEPS
        length = PATTERN * TABLE_STEPS
        index = np.arange(int(np.floor(self.first / step)), int(np.ceil(self.last / step)) + 1)
        folded = np.zeros(length)
        np.add.at(folded, index % length,
                  np.interp(index * step, *pulse, left=0.0, right=0.0))
        upsampled = np.zeros(length)
        upsampled[::TABLE_STEPS] = symbols
        table = np.fft.irfft(np.fft.rfft(folded) * np.fft.rfft(upsampled), length)
        self.table = np.append(table, table[0])
        self.table_time = np.arange(length + 1) * step
        self.table_period = length * step


# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

class SliceModel:
    """Transmitter, channel, front end, slicers, ring and demux, one clk1g cycle a call.

    Units: seconds, Hz, mV for offsets and noise, UI for jitter and phase.
    The transmitter sends bit n at n * UI / (1 + tx_ppm 1e-6), PRBS7 from the
    seed 0x7F at bit 0 (0 V before it), or nothing while idle. The PRBS
    keeps its place while idle, so it resumes where a running pattern would be.
    Samples take Gaussian noise (noise_mv rms) and sampling jitter (rj_ui
    rms, sj_ui peak to peak at sj_hz). The far end's sinusoidal jitter is
    applied at the sampling instants with the opposite sign, which moves
    the samples against the data as the jittered data would, since the SJ's
    period is long against the pulse. phase_ui is the sampling phase
    against the eye that the slicers see, SJ included, and sj_phase_ui the
    SJ's share of it in the cycle. The measured front-end transfer is for
    the gain code of the parameter set, so the gain argument is only checked.
    The ring carries the noise of the parameter set's ring.noise entry, drawn
    from ring_seed, unless ring_noise is false; a set without the entry has a
    noiseless ring. A fine code change follows the set's ring.fine_response;
    a set from blocks runs that predate it lags every change with tau_s.
    """

    def __init__(self, params, *, tx_ppm=0.0, ring_scale=1.0, offsets_mv=(0.0,) * 8,
                 idle=False, noise_mv=1.0, rj_ui=0.0, sj_ui=0.0, sj_hz=20e6,
                 trace=None, seed=1, ring_noise=True, ring_seed=RING_NOISE_SEED):
        if len(offsets_mv) != 8:
            raise ValueError("offsets_mv needs data phases 0..3 then edge phases 0..3")
        if noise_mv < 0 or rj_ui < 0 or sj_ui < 0:
            raise ValueError("noise and jitter must not be negative")
        self.params = params
        self.unit = float(params["unit_s"])
        self.ring = RingModel(params["ring"], ring_scale)
        self.response = fine_response(params["ring"], required=False)
        self.ring_noise = RingNoise(params["ring"].get("noise") if ring_noise else None, ring_seed)
        self.tx_hz = (1 + tx_ppm * 1e-6) / self.unit
        self.bit_period = 1 / self.tx_hz
        self.latency = int(params["demux"]["latency_cycles"])
        self.noise = noise_mv * 1e-3
        self.rj = rj_ui * self.unit
        self.sj = sj_ui / 2 * self.unit
        self.sj_hz = sj_hz
        self.rng = np.random.default_rng(seed)
        self.pad = eye.pad_transfer(params, trace, self.unit)
        self.symbols = eye.measure.prbs7(PATTERN) - 0.5
        self.codes = {}

        # slicer offsets and clock phase errors, data then edge
        offsets = np.asarray(offsets_mv, float) * 1e-3
        errors = np.asarray(params["ring"]["phase_error_ui"], float) * self.unit
        delay = float(params["slicer"]["sampling_delay_s"])
        self.offsets = np.concatenate([np.tile(offsets[:4], 4), np.tile(offsets[4:], 4)])
        self.skew = delay + np.concatenate([np.tile(errors[0::2], 4), np.tile(errors[1::2], 4)])
        self.points = np.concatenate([DATA_POINTS, EDGE_POINTS]) / RING_CYCLES
        self.data_point = float(DATA_POINTS.mean()) / RING_CYCLES
        self.data_skew = float(self.skew[:SAMPLES].mean())

        # state
        self.time_s = 0.0
        self.ring_hz = 0.0
        self.code = None            # band and fine of the last cycle
        self.target_hz = 0.0
        self.fine_lag = 0.0         # frequency less its target at the cycle's start, Hz,
        self.band_lag = 0.0         # from the fine response's tail and from tau_s
        self.phase_ui = math.nan
        self.sj_phase_ui = 0.0
        self.switch_bits = [0]
        self.switch_active = [not idle]
        self.words = deque([(0, 0)] * self.latency)
        self.history = {"time": [], "period": [], "phase": []}

    # ------------------------------------------------------------------------
    # Transmitter state

    @property
    def idle(self):
        return not self.switch_active[-1]

    @idle.setter
    def idle(self, value):
        """Takes effect from the first bit launched at or after time_s."""
        bit = max(0, math.ceil(self.time_s / self.bit_period))
        if bit == self.switch_bits[-1]:
            self.switch_active[-1] = not value
        elif self.idle != bool(value):
            self.switch_bits.append(bit)
            self.switch_active.append(not value)

    def equalised(self, peak):
        if peak not in self.codes:
            pulse = eye.pulse_response(self.params, peak, pad=self.pad)
            self.codes[peak] = Equalised(pulse, self.symbols, self.bit_period, self.unit)
        return self.codes[peak]

    # ------------------------------------------------------------------------
    # Slicer input

    def slicer_input(self, instants, code):
        """Differential slicer input at the instants, V."""
        # the instants run in time order, give or take far less than a bit
        low = math.floor((instants[0] - code.last) / self.bit_period) - 2
        high = math.ceil((instants[-1] - code.first) / self.bit_period) + 2
        first = bisect.bisect_right(self.switch_bits, low) - 1
        last = bisect.bisect_right(self.switch_bits, high) - 1
        if first == last and first >= 0:
            if not self.switch_active[first]:
                return np.zeros(instants.shape)
            return np.interp(instants % code.table_period, code.table_time, code.table)

        # start or idle change within the span: sum bit by bit
        bits = np.arange(max(low, 0), high + 1)
        state = np.searchsorted(self.switch_bits, bits, side="right") - 1
        active = np.asarray(self.switch_active)[state]
        bits = bits[active]
        delays = instants[:, None] - bits[None, :] * self.bit_period
        pulses = np.interp(delays, *code.pulse, left=0.0, right=0.0)
        return pulses @ self.symbols[bits % PATTERN]

    # ------------------------------------------------------------------------
    # Ring
    # The ring frequency is its code's target plus two first-order lags:
    #   f(t) = f_code + a exp(-t / tau_fine) + b exp(-t / tau)
    # A change of the fine code alone by d adds -(1 - s) d to a, s being the
    # response's immediate share; any other change adds -d to b, so a band
    # step keeps the bias's tau. The clk1g period P holds four ring periods:
    #   f_code P + a tau_fine (1 - exp(-P / tau_fine)) + b tau (1 - exp(-P / tau)) = 4
    # The noise then changes the cycle's duration but not the lags' state.

    def ring_period(self, band, fine):
        target = self.ring.frequency(band, fine)
        if self.code is None:
            self.fine_lag = self.band_lag = 0.0
        elif self.response is not None and band == self.code[0]:
            self.fine_lag -= (1 - self.response.immediate) * (target - self.target_hz)
        else:
            self.band_lag -= target - self.target_hz
        self.code = (band, fine)
        self.target_hz = target

        lags = [(self.band_lag, self.ring.tau_s)]
        if self.response is not None:
            lags.append((self.fine_lag, self.response.tau_s))
        period = RING_CYCLES / (target + self.fine_lag + self.band_lag)
        for _ in range(4):
            turns, rate = target * period, target
            for lag, tau in lags:
                decay = math.exp(-period / tau)
                turns += lag * tau * (1 - decay)
                rate += lag * decay
            period -= (turns - RING_CYCLES) / rate
        self.band_lag *= math.exp(-period / self.ring.tau_s)
        if self.response is not None:
            self.fine_lag *= math.exp(-period / self.response.tau_s)
        self.ring_hz = target + self.fine_lag + self.band_lag
        return period

    # ------------------------------------------------------------------------
    # One clk1g cycle

    def cycle(self, band, fine, peak, gain, ring_en=1, ctle_en=1):
        """(period of the clk1g cycle starting now, data16, edge16 to drive after this edge)."""
        if not 0 <= peak <= 15 or not 0 <= gain <= 7:
            raise ValueError(f"CTLE code out of range: peak {peak}, gain {gain}")
        if not ring_en:
            self.time_s += STOPPED_PERIOD
            self.ring_hz = 0.0
            self.code = None
            self.words = deque([(0, 0)] * self.latency)
            return STOPPED_PERIOD, 0, 0

        start = self.time_s
        period = self.ring_noise.duration(self.ring_period(band, fine))
        code = self.equalised(int(peak))

        # sampling instants: ring phases, clock errors, jitter; the phases are
        # spread evenly over the cycle, because the frequency moves by under
        # 0.05 % within one for a one-LSB step
        nominal = start + self.points * period + self.skew
        random = self.rng.standard_normal(4 * SAMPLES)
        instants = nominal + self.rj * random[:2 * SAMPLES]
        sj_mean = 0.0
        if self.sj > 0:
            sinusoid = self.sj * np.sin(2 * np.pi * self.sj_hz * nominal)
            instants += sinusoid
            sj_mean = float(sinusoid[:SAMPLES].mean())

        # decisions
        signal = self.slicer_input(instants, code) if ctle_en else np.zeros(2 * SAMPLES)
        decided = (signal + self.noise * random[2 * SAMPLES:] + self.offsets) > 0
        octets = np.packbits(decided, bitorder="little").tolist()
        self.words.append((octets[0] | octets[1] << 8, octets[2] | octets[3] << 8))
        data16, edge16 = self.words.popleft()

        # phase of the data instants with SJ and without RJ from the eye
        # centres, positive when late; the 16 instants sample bits n to
        # n + 15, so their mean lies 7.5 bits after bit n's centre
        mean = start + self.data_point * period + self.data_skew + sj_mean
        turns = (mean - code.centre) / self.bit_period - (SAMPLES - 1) / 2
        self.phase_ui = (turns + 0.5) % 1.0 - 0.5
        self.sj_phase_ui = sj_mean / self.bit_period

        self.time_s = start + period
        self.history["time"].append(self.time_s)
        self.history["period"].append(period)
        self.history["phase"].append(self.phase_ui)
        return period, data16, edge16

    # ------------------------------------------------------------------------
    # Trained figures

    def recent(self, window_s):
        time = np.asarray(self.history["time"])
        if time.size == 0:
            raise ValueError("no clk1g cycle has run")
        return time > time[-1] - window_s

    def trained_phase(self, window_s=WINDOW):
        """Circular mean of phase_ui over the last window_s of running cycles, UI."""
        phase = np.asarray(self.history["phase"])[self.recent(window_s)]
        mean = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
        return float((mean + 0.5) % 1.0 - 0.5)

    def frequency_error_pct(self, window_s=WINDOW):
        """Ring frequency against a quarter of the bit rate over the last window_s, %."""
        period = np.asarray(self.history["period"])[self.recent(window_s)]
        ring = RING_CYCLES * period.size / period.sum()
        return float(100 * (BITS_PER_RING * ring / self.tx_hz - 1))
