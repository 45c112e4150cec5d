# ============================================================================
# params.py  block parameter sets for the slice model
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np

PEAK_CODES = 16
BANDS = 16
FINE_CODES = 1024
RING_PHASES = 8
NOISE_KEYS = ("ring_kappa_s", "dac_kappa_s", "dac_corner_hz", "dac_floor_kappa_s")
RESPONSE_KEYS = ("share", "tau_s", "kick_s")
EXPONENT_KEYS = ("current_exponent_local", "current_exponent_fit")

# A kappa of 1e-5 sqrt(s) walks 10 ns every microsecond, and no corner lies
# outside 1 kHz to 1 THz, so a value past these was written in other units.
KAPPA_MAX = 1e-5
CORNER_RANGE = (1e3, 1e12)

# A share outside these bounds comes from a fit gone wrong, a time of a
# microsecond or more was written in other units, and no ring's frequency
# rises with its current faster than the fifth power.
SHARE_RANGE = (-1.0, 2.0)
RESPONSE_TIME_MAX = 1e-6
EXPONENT_MAX = 5.0


# ----------------------------------------------------------------------------
# Synthetic set
# ----------------------------------------------------------------------------
# An ideal two-stage CTLE, one zero and two poles per peaking code, with a DC
# gain of 1:
#   H(s) = (1 + s / wz) / ((1 + s / wp1) (1 + s / wp2)),  fz = 8 GHz / (1 + code / 3)
# The boost at 8 GHz rises from 1.6 dB at code 0 to 14.3 dB at code 15.
# The ring is linear in the fine code, 0.02 % per LSB, and 4 % per band:
#   f = 4 GHz (1 + 0.04 (band - 8)) (1 + 0.0002 (fine - 256))
# A one-cycle fine kick gains 80 % of its phase by its end and the rest with
# 0.3 ns, and the local current exponent equals the fitted one.

SYNTHETIC_ZERO = 8e9
SYNTHETIC_POLES = (16e9, 24e9)
SYNTHETIC_TERMINATION = 100.0
SYNTHETIC_INPUT_CAP = 140e-15


def complex_pairs(values):
    return [[float(value.real), float(value.imag)] for value in values]


def synthetic_ctle(frequency, code):
    s = 2j * np.pi * np.asarray(frequency, float)
    zero = 2 * np.pi * SYNTHETIC_ZERO / (1 + code / 3)
    poles = [2 * np.pi * pole for pole in SYNTHETIC_POLES]
    return (1 + s / zero) / ((1 + s / poles[0]) * (1 + s / poles[1]))


def synthetic_ring_table():
    band = np.arange(BANDS)[:, None]
    fine = np.arange(FINE_CODES)[None, :]
    return 4e9 * (1 + 0.04 * (band - 8)) * (1 + 0.0002 * (fine - 256))


def synthetic():
    """Typed-in parameter set in the params.json format, for tests and the logic bench."""
    frequency = np.geomspace(1e6, 100e9, 101)
    omega = 2 * np.pi * frequency
    zin = SYNTHETIC_TERMINATION / (1 + 1j * omega * SYNTHETIC_TERMINATION * SYNTHETIC_INPUT_CAP)
    table = synthetic_ring_table()
    step = np.abs(np.diff(table, axis=1)) / table[:, :-1]
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25, "source": "synthetic, typed in",
        "unit_s": 62.5e-12,
        "frontend": {
            "gain_code":    2,
            "frequency_hz": frequency.tolist(),
            "transfer":     {str(code): complex_pairs(synthetic_ctle(frequency, code))
                             for code in range(PEAK_CODES)},
            "zin_ohm":      complex_pairs(zin),
        },
        "slicer": {
            "sampling_delay_s": 10e-12,
            "resolve_s":        40e-12,
            "input_cm_v":       0.45,
        },
        "ring": {
            "frequency_hz":           table.tolist(),
            "tau_s":                  2.5e-9,
            "supply_pct_per_mv":      0.3,
            "phase_error_ui":         [0.0] * RING_PHASES,
            "dac_step_pct":           float(100 * step.max()),
            "fine_response":          {"share": 0.8, "tau_s": 0.3e-9, "kick_s": 1e-9},
            "current_exponent_local": 0.9,
            "current_exponent_fit":   0.9,
        },
        "demux": {
            "latency_cycles": 2,
            "setup_s":        400e-12,
            "hold_s":         100e-12,
        },
    }


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def field(tree, path):
    node = tree
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ValueError(f"params: {path} is missing")
        node = node[key]
    return node


def _number(tree, path, positive=False):
    value = field(tree, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"params: {path} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ValueError(f"params: {path} must be positive: {value!r}")
    return value


def _integer(tree, path, low, high):
    value = field(tree, path)
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ValueError(f"params: {path} is not an integer from {low} to {high}: {value!r}")
    return value


def _text(tree, path):
    value = field(tree, path)
    if not isinstance(value, str):
        raise ValueError(f"params: {path} is not text: {value!r}")
    return value


def _array(tree, path, shape):
    """Numeric array of the given shape (None matches any length), every value finite."""
    value = field(tree, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"params: {path} is not a numeric array") from None
    if array.ndim != len(shape) or any(want is not None and have != want
                                       for have, want in zip(array.shape, shape)):
        expected = "x".join("n" if want is None else str(want) for want in shape)
        raise ValueError(f"params: {path} has shape {array.shape}, expected {expected}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"params: {path} holds a value that is not finite")
    return array


def check(params):
    """Raise ValueError naming the first missing or garbled entry; return params."""
    if not isinstance(params, dict):
        raise ValueError("params: the top level is not an object")

    # header
    _text(params, "corner")
    _text(params, "source")
    _number(params, "vdd", positive=True)
    _number(params, "temp")
    _number(params, "unit_s", positive=True)

    # front end
    _integer(params, "frontend.gain_code", 0, 7)
    frequency = _array(params, "frontend.frequency_hz", (None,))
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("params: frontend.frequency_hz must be positive and rising")
    if frequency[0] > 1.01e6 or frequency[-1] < 0.99 * 100e9:
        raise ValueError("params: frontend.frequency_hz must span 1 MHz to 100 GHz")
    points = frequency.size
    transfer = field(params, "frontend.transfer")
    if not isinstance(transfer, dict):
        raise ValueError("params: frontend.transfer is not an object")
    extra = sorted(set(transfer) - {str(code) for code in range(PEAK_CODES)})
    if extra:
        raise ValueError(f"params: frontend.transfer has unknown codes {extra}")
    for code in range(PEAK_CODES):
        _array(params, f"frontend.transfer.{code}", (points, 2))
    zin = _array(params, "frontend.zin_ohm", (points, 2))
    if np.any(zin[:, 0] <= 0):
        raise ValueError("params: frontend.zin_ohm has a real part that is not positive")

    # slicer
    _number(params, "slicer.sampling_delay_s")
    _number(params, "slicer.resolve_s", positive=True)
    _number(params, "slicer.input_cm_v", positive=True)

    # ring
    table = _array(params, "ring.frequency_hz", (BANDS, FINE_CODES))
    if np.any(table <= 0):
        raise ValueError("params: ring.frequency_hz holds a frequency that is not positive")
    _number(params, "ring.tau_s", positive=True)
    _number(params, "ring.supply_pct_per_mv")
    _array(params, "ring.phase_error_ui", (RING_PHASES,))
    _number(params, "ring.dac_step_pct", positive=True)
    if "noise" in params["ring"]:
        ring_noise(params)
    if "fine_response" in params["ring"]:
        fine_response(params)
    if any(key in params["ring"] for key in EXPONENT_KEYS):
        current_exponents(params)

    # demux
    _integer(params, "demux.latency_cycles", 1, 64)
    _number(params, "demux.setup_s")
    _number(params, "demux.hold_s")
    return params


def ring_noise(params):
    """The ring's noise entry, checked; a set without one has a noiseless ring."""
    noise = field(params, "ring.noise")
    if not isinstance(noise, dict):
        raise ValueError("params: ring.noise is not an object")
    extra = sorted(set(noise) - set(NOISE_KEYS) - {"source"})
    if extra:
        raise ValueError(f"params: ring.noise has unknown keys {extra}")
    # sets from blocks runs before the floor was fitted have no floor
    kappas = ("ring_kappa_s", "dac_kappa_s") + (("dac_floor_kappa_s",)
                                                if "dac_floor_kappa_s" in noise else ())
    for key in kappas:
        value = _number(params, f"ring.noise.{key}")
        if not 0 <= value < KAPPA_MAX:
            raise ValueError(f"params: ring.noise.{key} is not a kappa in sqrt(s): {value!r}")
    corner = _number(params, "ring.noise.dac_corner_hz", positive=True)
    if not CORNER_RANGE[0] <= corner <= CORNER_RANGE[1]:
        raise ValueError(f"params: ring.noise.dac_corner_hz is not a corner in Hz: {corner!r}")
    if "source" in noise:
        _text(params, "ring.noise.source")
    return noise


def fine_response(params):
    """The ring's fine response entry, checked; sets from older blocks runs have none."""
    entry = field(params, "ring.fine_response")
    if not isinstance(entry, dict):
        raise ValueError("params: ring.fine_response is not an object")
    extra = sorted(set(entry) - set(RESPONSE_KEYS))
    if extra:
        raise ValueError(f"params: ring.fine_response has unknown keys {extra}")
    share = _number(params, "ring.fine_response.share")
    if not SHARE_RANGE[0] < share < SHARE_RANGE[1]:
        raise ValueError(f"params: ring.fine_response.share is not a share: {share!r}")
    for key in ("tau_s", "kick_s"):
        value = _number(params, f"ring.fine_response.{key}", positive=True)
        if value >= RESPONSE_TIME_MAX:
            raise ValueError(f"params: ring.fine_response.{key} is not a time in s: {value!r}")
    return entry


def current_exponents(params):
    """Local and fitted exponents of the ring's frequency against its current, checked."""
    values = []
    for key in EXPONENT_KEYS:
        value = _number(params, f"ring.{key}", positive=True)
        if value >= EXPONENT_MAX:
            raise ValueError(f"params: ring.{key} is not an exponent: {value!r}")
        values.append(value)
    return tuple(values)


def load(path):
    """Parameter set of one corner from a params.json, checked."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"params: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"params: {path} is not JSON: {error}") from None
    return check(params)
