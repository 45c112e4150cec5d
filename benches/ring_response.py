# ============================================================================
# ring_response.py  ring's response to a one-cycle fine code kick
# ============================================================================

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks_sims  # noqa: E402
import measure  # noqa: E402
from model.ring import FineResponse  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

KICK_AT = 0.75e-9           # after the start, once vring has taken the new code
KICK_S = 1e-9               # one clk1g cycle
TAIL_WINDOW = 2e-9          # after the kick, fitted for the tail
STOP_MARGIN = 0.1e-9
NULL_SHIFT = 125e-12        # floor run's breakpoints, half a ring period later
CARRY_BITS = 5
FINE_CODES = 1024
FINE_BITS = 10
TAU_LEAST = 1e-12           # tail's time constants searched from here to a third of the window
TAU_POINTS = 400
TAIL_SAMPLES = 6
RESOLVED = 5                # total at least this many floors
RECORD = "ring_fine.json"

# The edges are those of ck0 taken at the ring nodes that its buffer takes.
# The buffer adds a fixed delay, and its sharp edge on the 2 ps grid
# interpolates to about 50 fs against 10 fs at the ring.
EDGE_PAIR = ("xck.p1", "xck.n1")


class ResponseError(blocks_sims.BlockError):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def kick_codes(fine, codes=FINE_CODES):
    """Base codes of the two kicks nearest fine: (even, carry).

    A one-LSB kick up from an even code moves bit 0 alone. From a code
    64m + 31 it clears bits 0 to 4 and sets bit 5, a carry through five bits
    and no further.
    """
    if isinstance(fine, bool) or not isinstance(fine, (int, np.integer)) or not 0 <= fine < codes:
        raise ResponseError(f"fine code {fine!r} is not a code from 0 to {codes - 1}")
    even = min(int(fine) - int(fine) % 2, codes - 2)
    carries = np.arange(2 ** CARRY_BITS - 1, codes - 1, 2 ** (CARRY_BITS + 1))
    carry = int(carries[np.argmin(np.abs(carries - fine))])
    return even, carry


def toggled_bits(base):
    """Fine bits that a one-LSB kick up from base changes."""
    return [bit for bit in range(FINE_BITS) if ((base ^ (base + 1)) >> bit) & 1]


# ----------------------------------------------------------------------------
# Edge analysis
# ----------------------------------------------------------------------------

def pair_edges(waves):
    """Rising and falling zero crossings of the ring pair behind ck0."""
    difference = blocks_sims.vector(waves, EDGE_PAIR[0]) - blocks_sims.vector(waves, EDGE_PAIR[1])
    return {rising: measure.crossings(waves["time"], difference, 0.0, rising)
            for rising in (True, False)}


def lead_of(reference, kicked, period):
    """How far the kicked run's edges lead the reference's, at the reference's edges.

    Both hold edge times by direction; edges pair by their index, since no
    shift reaches a quarter period. Returns (times, lead) in time order.
    """
    times, lead = [], []
    if set(reference) != set(kicked) or not reference:
        raise ResponseError("the two runs have edges of different directions")
    for direction, first in reference.items():
        first = np.asarray(first, dtype=float)
        second = np.asarray(kicked[direction], dtype=float)
        for edges in (first, second):
            if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)) \
                    or np.any(np.diff(edges) <= 0):
                raise ResponseError("edge times must be two or more rising finite values")
        if abs(len(first) - len(second)) > 1:
            raise ResponseError(f"the runs hold {len(first)} and {len(second)} edges")
        count = min(len(first), len(second))
        shift = first[:count] - second[:count]
        if np.any(np.abs(shift) >= period / 4):
            raise ResponseError(f"an edge moved {np.max(np.abs(shift)) * 1e12:.1f} ps, a quarter "
                                "period or more, so the edges do not pair")
        times.append(first[:count])
        lead.append(shift)
    times, lead = np.concatenate(times), np.concatenate(lead)
    order = np.argsort(times)
    return times[order], lead[order]


def lead_at(times, lead, at, after):
    """Lead at a time, carried on from the last two edges between after and it."""
    inside = np.nonzero((times > after) & (times < at))[0]
    if len(inside) < 2:
        raise ResponseError(f"fewer than two edges between {after:.4e} and {at:.4e} s")
    last, before = inside[-1], inside[-2]
    slope = (lead[last] - lead[before]) / (times[last] - times[before])
    return float(lead[last] + slope * (at - times[last]))


def tail_fit(times, lead, end, window, slow_tau=None):
    """Tail after end: settled lead, amplitude, slow amplitude, time constant, rms residual.

    lead = settled - amplitude exp(-(t - end) / tau) - slow exp(-(t - end) / slow_tau)
    over (end, end + window], the slow term only where slow_tau is given. tau
    is searched on a grid and the rest by least squares. A best tau at the
    grid's top means that the tail does not settle in the window.
    """
    kept = (times > end) & (times <= end + window)
    if np.count_nonzero(kept) < TAIL_SAMPLES:
        raise ResponseError(f"fewer than {TAIL_SAMPLES} edges in the tail's window")
    since, values = times[kept] - end, lead[kept]
    taus = np.geomspace(TAU_LEAST, window / 3, TAU_POINTS)
    best = None
    for index, tau in enumerate(taus):
        columns = [np.ones_like(since), -np.exp(-since / tau)]
        if slow_tau is not None:
            columns.append(-np.exp(-since / slow_tau))
        basis = np.column_stack(columns)
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, index, coefficients)
    error, index, coefficients = best
    if index == len(taus) - 1:
        raise ResponseError(f"the tail does not settle within {window * 1e9:.2g} ns")
    slow = float(coefficients[2]) if slow_tau is not None else 0.0
    return (float(coefficients[0]), float(coefficients[1]), slow, float(taus[index]),
            float(np.sqrt(error / len(since))))


def tail_of(times, lead, end, window, slow_tau, floor):
    """The tail alone, or with the mirror bias's slow mode where the tail needs it.

    The slow mode, at the ring's tau, is taken where its fit settles and the
    tail alone does not: or where the tail alone leaves more than the
    numerical floor in rms and the slow mode halves that.
    """
    fits = []
    for tau in (None, slow_tau):
        try:
            fits.append(tail_fit(times, lead, end, window, tau))
        except ResponseError as error:
            if "settle" not in str(error):
                raise
            fits.append(None)
    alone, with_slow = fits
    if with_slow is not None and (alone is None or (alone[4] > floor
                                                     and with_slow[4] < alone[4] / 2)):
        return with_slow
    if alone is not None:
        return alone
    raise ResponseError(f"the tail does not settle within {window * 1e9:.2g} ns, with or "
                        "without the slow mode")


def kick_response(times, lead, start, length, window, static, slow_tau, floor):
    """Share, tail, tail's time constant, slow part and total of one kick.

    static is the lead that the static step gives over the kick, its sign
    the kick's. The share is the lead by the kick's end over the total, and
    slow the part of the total that the slow mode of time constant slow_tau
    adds after the kick's end, negative where it gives phase back. floor is
    the numerical floor of the runs.
    """
    if not (np.isfinite(static) and static != 0):
        raise ResponseError(f"the static step's lead {static!r} is not a nonzero number")
    if not (np.isfinite(slow_tau) and slow_tau > 0):
        raise ResponseError(f"the slow mode's time constant {slow_tau!r} is not positive")
    if not (np.isfinite(floor) and floor >= 0):
        raise ResponseError(f"the numerical floor {floor!r} is not a lead")
    times = np.asarray(times, dtype=float)
    lead = np.asarray(lead, dtype=float)
    if times.shape != lead.shape or not np.all(np.isfinite(lead)):
        raise ResponseError("edge times and leads must be finite and of one length")
    end = start + length
    at_end = lead_at(times, lead, end, start)
    total, _, slow, tau, residual = tail_of(times, lead, end, window, slow_tau, floor)
    if not total / static > 0:
        raise ResponseError(f"the kick moves the phase by {total * 1e15:.0f} fs, against its "
                            f"code step's {static * 1e15:.0f} fs")
    share = at_end / total
    return {"share": share, "tail": 1 - share, "tau_s": tau, "slow": slow / total,
            "total_s": total, "static_s": float(static), "vs_static": total / static,
            "fit_rms_s": residual}


def floor_of(times, lead, first):
    """Largest lead from first on, of two runs that differ only in their time grids."""
    kept = np.asarray(times) >= first
    if not np.any(kept) or not np.all(np.isfinite(np.asarray(lead)[kept])):
        raise ResponseError("no finite lead after the floor run's breakpoints")
    return float(np.max(np.abs(np.asarray(lead)[kept])))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def kick_driver(bench, net, level, kicked, at, length=KICK_S):
    """Kit inverter on a fine bit, at kicked over [at, at + length] and at level otherwise.

    The breakpoints are there even where the level does not change, so the
    reference run takes the same time grid up to the kick.
    """
    ramp = blocks_sims.CLOCK_RAMP
    points = [(0.0, level), (at - ramp / 2, level), (at + ramp / 2, kicked),
              (at + length - ramp / 2, kicked), (at + length + ramp / 2, level)]
    text = " ".join(f"{time:.5e} {bench.vdd * (1 - value):.4f}" for time, value in points)
    return [f"vpw_{net} pin_{net} 0 pwl({text})",
            f"xdrv_{net}_0 0 vdd_dig pin_{net} {net} {blocks_sims.KIT_INVERTER}"]


def kick_run(bench, name, start, band, base, during, at, stop):
    """The clocking block alone at base, the kicked bits at during's levels from at for a cycle.

    The run starts from the state of a ring run, the DAC's nodes left to the
    operating point at the new code. Returns the edges of the ring pair.
    """
    levels = blocks_sims.code_levels(band, base)
    kicked = {f"fine{bit}" for bit in toggled_bits(base)}
    body = bench.supplies() + [f"xck {blocks_sims.BAND_PINS} {blocks_sims.FINE_PINS} ring_en "
                               f"{blocks_sims.CLOCKS} vdd_rx 0 clocking"]
    body += [f"cw_ck{phase} ck{phase} 0 {{wire_cap}}" for phase in range(8)]
    body += bench.static_drivers({net: level for net, level in levels.items() if net not in kicked})
    for net in sorted(kicked):
        bit = int(net[len("fine"):])
        body += kick_driver(bench, net, levels[net], (during >> bit) & 1, at)
    body += [f"cw_{net} {net} 0 {{wire_cap}}" for net in levels]
    ic = [entry for entry in start["state"] if not entry.startswith("v(xck.xdac.")]
    nodeset = blocks_sims.code_state(levels, bench.vdd)
    bench.run(name, body + bench.transient(stop, f"{name}.raw", ic=ic, nodeset=nodeset))
    return pair_edges(blocks_sims.waves_of(bench, name))


def fine_response(bench, start, band, fine, table, step_scale, slow_tau):
    """Kicks of one LSB for one cycle at bit 0 and across a five-bit carry, near (band, fine).

    Each kick is compared with a reference run at its base code, and a run
    whose breakpoints lie half a ring period later gives the numerical floor.
    The static expectation takes the table's step at the base code times
    step_scale, the local over the fitted current exponent; slow_tau is the
    ring's tau, the mirror bias's own mode. Returns the ring entry's
    fine_response, from the bit-0 kick, and the figures.
    """
    table = np.asarray(table, dtype=float)
    codes = dict(zip(("bit0", "carry"), kick_codes(fine, table.shape[1])))
    stop = KICK_AT + KICK_S + TAIL_WINDOW + STOP_MARGIN
    period = 1 / table[band, fine]
    # the four kicks and their references side by side, and beside them the
    # floor: the bit-0 reference against itself on another time grid
    with ThreadPoolExecutor(max_workers=blocks_sims.CORNER_WORKERS) as pool:
        futures = {(label, kind): pool.submit(kick_run, bench, f"ring_fine_{label}_{kind}",
                                              start, band, base, during, KICK_AT, stop)
                   for label, base in codes.items()
                   for kind, during in (("reference", base), ("kick", base + 1))}
        null = pool.submit(kick_run, bench, "ring_fine_bit0_null", start, band, codes["bit0"],
                           codes["bit0"], KICK_AT + NULL_SHIFT, stop)
        runs = {key: future.result() for key, future in futures.items()}
        null = null.result()
    times, lead = lead_of(runs["bit0", "reference"], null, period)
    floor = floor_of(times, lead, KICK_AT)

    results, record = {}, {}
    for label, base in codes.items():
        times, lead = lead_of(runs[label, "reference"], runs[label, "kick"], period)
        static = KICK_S * (table[band, base + 1] / table[band, base] - 1) * step_scale
        results[label] = kick_response(times, lead, KICK_AT, KICK_S, TAIL_WINDOW, static,
                                       slow_tau, floor)
        if abs(results[label]["total_s"]) < RESOLVED * floor:
            raise ResponseError(f"the {label} kick's {results[label]['total_s'] * 1e15:.1f} fs "
                                f"lies within {RESOLVED} numerical floors of "
                                f"{floor * 1e15:.1f} fs")
        record[label] = {"base": base, "times_s": times.tolist(), "lead_s": lead.tolist(),
                         **results[label]}
    record.update(floor_s=floor, band=band, window_s=TAIL_WINDOW, kick_at_s=KICK_AT)
    (bench.workdir / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    entry = {"share": results["bit0"]["share"], "tau_s": results["bit0"]["tau_s"],
             "kick_s": KICK_S}
    model = FineResponse(**entry)
    figures = {"ring_fine_floor_fs": 1e15 * floor,
               "ring_fine_immediate": model.immediate,
               "ring_fine_delay_ns": 1e9 * model.mean_delay_s()}
    for label, result in results.items():
        figures.update({
            f"ring_fine_{label}_code":      codes[label],
            f"ring_fine_{label}_share":     result["share"],
            f"ring_fine_{label}_tail":      result["tail"],
            f"ring_fine_{label}_tau_ns":    1e9 * result["tau_s"],
            f"ring_fine_{label}_slow":      result["slow"],
            f"ring_fine_{label}_total_fs":  1e15 * result["total_s"],
            f"ring_fine_{label}_static_fs": 1e15 * result["static_s"],
            f"ring_fine_{label}_vs_static": result["vs_static"],
            f"ring_fine_{label}_fit_fs":    1e15 * result["fit_rms_s"],
        })
    return entry, figures
