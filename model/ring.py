# ============================================================================
# ring.py  ring oscillator frequency against band and fine code
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import signal

BANDS = 16
FINE_CODES = 1024
BAND_SEARCH_FINE = 256

RING_NOISE_SEED = 2_718_281     # seed of the ring's and the DAC's noise draws
NOISE_BLOCK = 4096              # draws taken from the generator at a time
RESPONSE_KEYS = ("share", "tau_s", "kick_s")


class RingModel:
    """Ring frequency from the measured band x fine table, every value times scale."""

    def __init__(self, ring_params, scale=1.0):
        table = np.asarray(ring_params["frequency_hz"], dtype=float)
        if table.shape != (BANDS, FINE_CODES):
            raise ValueError(f"ring table has shape {table.shape}, expected {BANDS}x{FINE_CODES}")
        if not (np.all(np.isfinite(table)) and np.all(table > 0)):
            raise ValueError("ring table holds a frequency that is not positive and finite")
        if not (np.isfinite(scale) and scale > 0):
            raise ValueError(f"ring scale {scale!r} is not positive")
        self.ring_params = ring_params
        self.table = table
        self.scale = float(scale)
        self.tau_s = float(ring_params["tau_s"])

    def frequency(self, band, fine):
        """Hz at integer codes (scalars or arrays)."""
        if isinstance(band, (int, np.integer)) and isinstance(fine, (int, np.integer)):
            if not (0 <= band < BANDS and 0 <= fine < FINE_CODES):
                raise ValueError(f"ring code out of range: band {band}, fine {fine}")
            return float(self.table[band, fine]) * self.scale
        band = np.asarray(band)
        fine = np.asarray(fine)
        if np.any((band < 0) | (band >= BANDS)) or np.any((fine < 0) | (fine >= FINE_CODES)):
            raise ValueError(f"ring code out of range: band {band}, fine {fine}")
        value = self.table[band.astype(int), fine.astype(int)] * self.scale
        return float(value) if value.ndim == 0 else value

    def step_pct(self):
        """Largest one-code fine step over every band, in % of the frequency below it."""
        step = np.abs(np.diff(self.table, axis=1)) / self.table[:, :-1]
        return float(100 * step.max())

    def code_for(self, frequency):
        """(band, fine) for a frequency.

        The band is the one whose frequency at fine code 256 lies nearest, as
        the acquisition's band search picks it, and the fine code is the
        nearest one in that band.
        """
        scaled = self.table * self.scale
        band = int(np.argmin(np.abs(scaled[:, BAND_SEARCH_FINE] - frequency)))
        fine = int(np.argmin(np.abs(scaled[band] - frequency)))
        return band, fine

    def with_slope(self, band, fine, other, ratio):
        """New model whose band has the measured log slope between two fine codes.

        Each code's log distance from (band, fine) is scaled by one factor,
        so the band's frequency at fine is kept and other gets ratio times it.
        """
        if not (np.isfinite(ratio) and ratio > 0):
            raise ValueError(f"measured frequency ratio {ratio!r} is not positive")
        if fine == other:
            raise ValueError("a slope needs two fine codes")
        logs = np.log(self.table[band])
        factor = np.log(ratio) / (logs[other] - logs[fine])
        if not (np.isfinite(factor) and factor > 0):
            raise ValueError(f"measured slope has the wrong sign: ratio {ratio:.6g} from fine "
                             f"{fine} to {other}")
        table = self.table.copy()
        table[band] = np.exp(logs[fine] + factor * (logs - logs[fine]))
        return RingModel(dict(self.ring_params, frequency_hz=table), self.scale), float(factor)

    def corrected(self, measured_hz, band, fine):
        """New model whose table is scaled so that it gives measured_hz at (band, fine)."""
        if not (np.isfinite(measured_hz) and measured_hz > 0):
            raise ValueError(f"measured ring frequency {measured_hz!r} is not positive")
        ratio = measured_hz / self.frequency(band, fine)
        ring_params = dict(self.ring_params, frequency_hz=self.table * ratio)
        return RingModel(ring_params, self.scale)


# ----------------------------------------------------------------------------
# Fine code response
# ----------------------------------------------------------------------------
# A fine code step of d moves the ring frequency by s d at once and by the
# rest with one time constant:
#   f(t) = f_new - (1 - s) d exp(-t / tau)
# A kick of length T gains by its end the share of its total phase d T
#   share = 1 - (1 - s) tau (1 - exp(-T / tau)) / T
# which is what the blocks bench measures, so s follows from share, tau and
# T. The step's mean delay is (1 - s) tau.

@dataclass(frozen=True)
class FineResponse:
    share: float        # phase of a kick gained by its end, fraction of its total
    tau_s: float        # tail's time constant
    kick_s: float       # length of the measured kick

    def __post_init__(self):
        values = (self.share, self.tau_s, self.kick_s)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError(f"fine response terms must be finite numbers: {values!r}")
        if not (self.tau_s > 0 and self.kick_s > 0):
            raise ValueError(f"fine response times must be positive: {values!r}")
        for name, value in zip(RESPONSE_KEYS, values):
            object.__setattr__(self, name, float(value))

    @property
    def immediate(self):
        """Share of a code step that the frequency takes at once."""
        held = -math.expm1(-self.kick_s / self.tau_s)
        return 1 - (1 - self.share) * self.kick_s / (self.tau_s * held)

    def mean_delay_s(self):
        return (1 - self.immediate) * self.tau_s


def fine_response(ring_params, required=True):
    """The ring entry's fine response; None where it has none and none is required."""
    entry = ring_params.get("fine_response")
    if entry is None:
        if required:
            raise ValueError("params: ring.fine_response is missing; the blocks runs that made "
                             "this set predate the fine-code kick runs, so rerun them")
        return None
    if not isinstance(entry, dict) or set(entry) != set(RESPONSE_KEYS):
        raise ValueError(f"params: ring.fine_response needs exactly {', '.join(RESPONSE_KEYS)}")
    return FineResponse(**{key: entry[key] for key in RESPONSE_KEYS})


# ----------------------------------------------------------------------------
# Ring noise
# ----------------------------------------------------------------------------
# Each clk1g cycle of nominal duration P gets a white walk, an independent
# Gaussian term of sigma K_w sqrt(P), and is divided by 1 + y,
# the DAC's fractional frequency deviation, a first-order low-pass process
# with corner f_c:
#   y[k+1] = a y[k] + sqrt(1 - a^2) sigma_y w[k],  a = exp(-2 pi f_c P)
#   sigma_y^2 = S_y pi f_c / 2,  S_y = 2 K_d^2
# The white walk holds the ring's own noise and the DAC's floor, which is
# white frequency noise past the reference's corner:
#   K_w^2 = K_r^2 + K_f^2
# Over times long against 1 / (2 pi f_c) the edge-time variance grows as
# (K_w^2 + K_d^2) tau. y starts from its stationary distribution.

class RingNoise:
    """Seeded noise of the ring's clk1g cycles from its own devices and its DAC."""

    def __init__(self, noise, seed=RING_NOISE_SEED):
        noise = noise or {}
        self.ring_kappa = float(noise.get("ring_kappa_s", 0.0))
        self.dac_kappa = float(noise.get("dac_kappa_s", 0.0))
        self.floor_kappa = float(noise.get("dac_floor_kappa_s", 0.0))
        self.corner_hz = float(noise.get("dac_corner_hz", 1.0))
        if not all(math.isfinite(value) and value >= 0
                   for value in (self.ring_kappa, self.dac_kappa, self.floor_kappa)):
            raise ValueError(f"ring noise kappas must be finite and not negative: {noise!r}")
        if not (math.isfinite(self.corner_hz) and self.corner_hz > 0):
            raise ValueError(f"ring noise corner must be positive: {noise!r}")
        self.walk_kappa = math.hypot(self.ring_kappa, self.floor_kappa)
        self.active = self.walk_kappa > 0 or self.dac_kappa > 0
        self.sigma_y = self.dac_kappa * math.sqrt(math.pi * self.corner_hz)
        self.rng = np.random.default_rng(seed)
        self.draws = np.zeros((0, 2))
        self.index = 0
        self.y = self.sigma_y * self.rng.standard_normal() if self.active else 0.0

    def draw(self):
        if self.index == len(self.draws):
            self.draws = self.rng.standard_normal((NOISE_BLOCK, 2))
            self.index = 0
        ring, dac = self.draws[self.index]
        self.index += 1
        return ring, dac

    def duration(self, period):
        """The cycle's duration with noise, for a nominal duration period; exact when quiet."""
        if not self.active:
            return period
        ring, dac = self.draw()
        noisy = period / (1 + self.y) + self.walk_kappa * math.sqrt(period) * ring
        decay = math.exp(-2 * math.pi * self.corner_hz * period)
        self.y = decay * self.y + math.sqrt(1 - decay * decay) * self.sigma_y * dac
        return noisy

    def durations(self, period, cycles):
        """Durations of cycles with noise, each of nominal duration period, as an array.

        Draws the same numbers in the same order as cycles calls of duration().
        """
        divisor, walk = self.terms(period, cycles)
        return float(period) / divisor + walk

    def terms(self, period, cycles):
        """(1 + y, the white walk in s) of cycles of nominal duration period, as arrays."""
        period = float(period)
        if not self.active:
            return np.ones(cycles), np.zeros(cycles)
        draws = np.empty((cycles, 2))
        taken = 0
        while taken < cycles:
            if self.index == len(self.draws):
                self.draws = self.rng.standard_normal((NOISE_BLOCK, 2))
                self.index = 0
            count = min(cycles - taken, len(self.draws) - self.index)
            draws[taken:taken + count] = self.draws[self.index:self.index + count]
            self.index += count
            taken += count

        # y[k] for every cycle, then the next cycle's start value
        decay = math.exp(-2 * math.pi * self.corner_hz * period)
        drive = math.sqrt(1 - decay * decay) * self.sigma_y * draws[:, 1]
        y = np.empty(cycles + 1)
        y[0] = self.y
        y[1:] = signal.lfilter([1.0], [1.0, -decay], drive, zi=[decay * self.y])[0]
        self.y = float(y[-1])
        return 1 + y[:-1], self.walk_kappa * math.sqrt(period) * draws[:, 0]
