# ============================================================================
# dac_linearity.py  fine DAC current at every code
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_sims  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

FINE_BITS     = 10
CODES         = 1 << FINE_BITS
BANDS         = 16
RUN           = "dac_linearity"
RAIL_FRACTION = 0.1         # code level within 10 % of vdd from its rail
NEAR_TRACK    = 2           # codes either side of the tracking code
START_TEMP    = 25.0        # operating point found here, then taken to the corner
RING_FIGURES  = ("ring_track_band", "ring_track_fine", "ring_vring_track_v")

# Sparse 1.3 orders a thousand instances that share their code nets slowly,
# so the run takes KLU.
OPTIONS = ".options klu"


class LinearityError(blocks_sims.BlockError):
    pass


# ----------------------------------------------------------------------------
# Operating point of the ring
# ----------------------------------------------------------------------------

def whole(value, low, high, name):
    """An integer figure within [low, high]; a float must hold an exact integer."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"{name} of {value!r} is not a number") from error
    if not math.isfinite(number) or number != round(number) or not low <= number <= high:
        raise LinearityError(f"{name} of {value!r} is not an integer from {low} to {high}")
    return int(round(number))


def operating_code(ring_figures, vdd):
    """Band, fine code and vring of the tracking code from the ring runs' figures."""
    missing = [name for name in RING_FIGURES if name not in ring_figures]
    if missing:
        raise LinearityError("missing ring figures: " + " ".join(missing))
    band = whole(ring_figures["ring_track_band"], 0, BANDS - 1, "ring_track_band")
    fine = whole(ring_figures["ring_track_fine"], 0, CODES - 1, "ring_track_fine")
    try:
        vring = float(ring_figures["ring_vring_track_v"])
    except (TypeError, ValueError) as error:
        raise LinearityError(f"ring_vring_track_v of {ring_figures['ring_vring_track_v']!r} "
                             "is not a number") from error
    if not (math.isfinite(vring) and 0 < vring < vdd):
        raise LinearityError(f"ring_vring_track_v of {vring!r} V is outside 0 to {vdd:g} V")
    return band, fine, vring


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def temperature_lines(temperature):
    """The analysis that solves the deck at the corner's temperature.

    At ff and -40 C a cold operating point of a thousand ring_dac instances
    falls back to gmin stepping, which takes minutes. The point is found at
    25 C instead and taken to the corner in one step of a temperature sweep.
    The step falls 1 uK short of the span, because a step rounded up past it
    leaves the sweep with its first point alone.
    """
    if not math.isfinite(temperature):
        raise LinearityError(f"temperature {temperature!r} is not finite")
    span = temperature - START_TEMP
    if abs(span) < 1e-3:
        return ["op"]
    step = span - math.copysign(1e-6, span)
    return [f"dc temp {START_TEMP:g} {temperature:g} {step:.6f}"]


def deck_lines(bench, band, vring, temperature):
    """One ring_dac instance a fine code, all at one band, vring held by one source.

    Every instance is solved at its own operating point in one DC run, so no
    code is built from others. The code pins take a kit inverter's high or
    low output, as in the blocks bench's DAC runs.
    """
    body = bench.supplies() + [f"vheld held 0 dc {vring:.6f}"]
    body += ["vin_one in_one 0 dc 0",
             f"xinv_one 0 vdd_dig in_one one {blocks_sims.KIT_INVERTER}",
             f"vin_zero in_zero 0 dc {bench.vdd:.6f}",
             f"xinv_zero 0 vdd_dig in_zero zero {blocks_sims.KIT_INVERTER}",
             "cw_one one 0 {wire_cap}", "cw_zero zero 0 {wire_cap}", OPTIONS]

    # The kit inverters' rail outputs stall Newton from a cold start, so they
    # get nodesets. ngspice clears the row of every nodeset node against every
    # node of the circuit, so nodesets on each instance's nodes cost minutes.
    body.append(f".nodeset v(one)={bench.vdd:.6f} v(zero)=0")

    # one instance a code
    saved = ["v(one)", "v(zero)"]
    bands = ["one" if (band >> bit) & 1 else "zero" for bit in range(3, -1, -1)]
    for fine in range(CODES):
        label = f"c{fine}"
        pins = bands + ["one" if (fine >> bit) & 1 else "zero"
                        for bit in range(FINE_BITS - 1, -1, -1)]
        body += [f"x{label} {' '.join(pins)} one vring_{label} enb_{label} vdd_rx 0 ring_dac",
                 f"vh_{label} vring_{label} held dc 0"]
        saved.append(f"i(vh_{label})")
    body += [".save " + " ".join(saved[first:first + 40])
             for first in range(0, len(saved), 40)]
    return body + [".control", "set filetype=binary", *temperature_lines(temperature),
                   f"write {RUN}.raw", f"echo {blocks_sims.FINISHED}", ".endc"]


def read_currents(bench, temperature):
    """DAC current of every fine code at the corner, A, out of the DAC into the held node."""
    waves = blocks_sims.waves_of(bench, RUN)
    sweep = waves.get("temp-sweep")
    if sweep is None:
        points = len(waves.get("v(one)", []))
        if abs(temperature - START_TEMP) >= 1e-3 or points != 1:
            raise LinearityError(f"an operating point of {points} points at {temperature:g} C")
    elif len(sweep) != 2 or abs(sweep[-1] - temperature) > 1e-3:
        raise LinearityError(f"the temperature sweep ends at {sweep[-1]:g} C, not at "
                             f"{temperature:g} C, after {len(sweep)} points")
    for net, level in (("one", bench.vdd), ("zero", 0.0)):
        value = blocks_sims.vector(waves, net)
        if abs(value[-1] - level) > RAIL_FRACTION * bench.vdd:
            raise LinearityError(f"code level {net} of {value[-1]:.4f} V is not at its rail")
    currents = []
    for fine in range(CODES):
        names = [name for name in (f"i(vh_c{fine})", f"vh_c{fine}#branch") if name in waves]
        if not names or len(waves[names[0]]) != len(waves["v(one)"]):
            raise LinearityError(f"no current of fine code {fine} at every point of the run")
        currents.append(waves[names[0]][-1])
    return np.array(currents)


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def linearity(currents):
    """Steps, DNL and INL in LSB of a current at every fine code.

    The LSB is the mean step over the range, taken by magnitude, so a
    falling DAC shows steps of -1 LSB, a DNL of -2 and is not monotonic.
    Step k runs from code k-1 to code k; the worst code is the code that the
    worst step reaches. INL is against the line through both end codes.

    Every step into an odd code turns fine bit 0 alone on, so the spread of
    those steps about their median is the run's numerical floor.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,):
        raise LinearityError(f"{currents.shape} DAC currents, not {CODES}")
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise LinearityError("DAC currents that are not finite or do not flow into vring")
    lsb = abs(currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 1e-9 * currents.max():
        raise LinearityError("the DAC current does not change over the fine range")
    steps = np.diff(currents) / lsb
    dnl = steps - 1
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    worst = int(np.argmax(np.abs(dnl)))
    bit_zero = dnl[0::2]
    return {"lsb": float(lsb), "steps": steps, "dnl": dnl, "inl": inl,
            "worst_code": worst + 1, "worst_lsb": float(dnl[worst]),
            "dnl_max": float(abs(dnl[worst])), "inl_max": float(np.max(np.abs(inl))),
            "floor": float(np.max(np.abs(bit_zero - np.median(bit_zero)))),
            "monotonic": int(np.all(np.diff(currents) > 0))}


def near_code(dnl, fine, span=NEAR_TRACK):
    """Largest |DNL| of the steps that reach codes within span of the fine code."""
    dnl = np.asarray(dnl, dtype=float)
    first = max(fine - span, 1)
    last = min(fine + span, len(dnl))
    if first > last:
        raise LinearityError(f"no step near fine code {fine}")
    return float(np.max(np.abs(dnl[first - 1:last])))


def figures_of(result, band, fine, vring):
    return {"dac_dnl_max_lsb": result["dnl_max"],
            "dac_dnl_worst_lsb": result["worst_lsb"],
            "dac_dnl_worst_code": result["worst_code"],
            "dac_dnl_track_lsb": near_code(result["dnl"], fine),
            "dac_dnl_inl_max_lsb": result["inl_max"],
            "dac_dnl_floor_lsb": result["floor"],
            "dac_dnl_lsb_na": 1e9 * result["lsb"],
            "dac_monotonic": result["monotonic"],
            "dac_dnl_band": band,
            "dac_dnl_fine": fine,
            "dac_dnl_vring_v": vring}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def measure_linearity(bench, ring_figures):
    """DNL, INL and monotonicity of the fine DAC at the tracking code's band and vring."""
    band, fine, vring = operating_code(ring_figures, bench.vdd)
    temperature = blocks_sims.temperature(bench.header)
    bench.run(RUN, deck_lines(bench, band, vring, temperature))
    figures = figures_of(linearity(read_currents(bench, temperature)), band, fine, vring)
    figures["dac_dnl_cpu_s"] = bench.cpu[RUN]
    return figures
