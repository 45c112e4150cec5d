# ============================================================================
# ring.py  ring oscillator frequency against band and fine code
# ============================================================================

import numpy as np

BANDS = 16
FINE_CODES = 1024
BAND_SEARCH_FINE = 256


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
