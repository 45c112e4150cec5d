# ============================================================================
# measure.py  lane measurements from simulated waveforms
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1); the all-ones seed starts on the run of seven ones."""
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed {seed} is not a nonzero 7-bit state")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


# ----------------------------------------------------------------------------
# Edges and sampling
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    return np.interp(instants, time, value)


def word_stream(time, clock, words, threshold, first=None, last=None):
    """Bits of parallel outputs at each rising clock edge, bit 0 oldest.

    words is the list of output waveforms in bit order. Only edges within
    [first, last] are used.
    """
    edges = crossings(time, clock, threshold, rising=True)
    if first is not None:
        edges = edges[edges >= first]
    if last is not None:
        edges = edges[edges <= last]
    if len(edges) == 0:
        raise MeasureError("no clock edge in the window")
    levels = np.array([sample(time, wave, edges) for wave in words])
    bits = (levels > threshold).astype(np.int8)
    return edges, bits.T.reshape(-1)


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def align_and_compare(received, sent, first_sent=0, min_bits=1):
    """Best latency between received and sent bits, and the errors at it.

    received[k] is compared with sent[k - delay] for every k whose sent index
    lies at or after first_sent. Returns (delay, errors, checked) for the
    delay with the fewest errors among those that check min_bits or more.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    best = None
    for delay in range(-len(sent), len(received)):
        start = max(0, first_sent + delay)
        stop = min(len(received), len(sent) + delay)
        checked = stop - start
        if checked < min_bits:
            continue
        errors = int(np.count_nonzero(received[start:stop] != sent[start - delay:stop - delay]))
        if best is None or errors < best[1] or (errors == best[1] and checked > best[2]):
            best = (delay, errors, checked)
    if best is None:
        raise MeasureError(f"fewer than {min_bits} bits overlap at any latency")
    return best


# ----------------------------------------------------------------------------
# Eye at the slicer input
# ----------------------------------------------------------------------------

EYE_PHASES = 256        # 0.004 UI, fine enough for the start phase of a lane run


def eye_opening(time, value, start, unit, bits, phases=EYE_PHASES):
    """Inner eye opening against phase, for bit k centred near start + k*unit.

    Returns (phase, opening): phase in UI from -0.5 to 0.5 around each bit's
    nominal centre, opening as min(ones) - max(zeros).
    """
    bits = np.asarray(bits, dtype=np.int8)
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("the eye needs both ones and zeros")
    phase = (np.arange(phases) + 0.5) / phases - 0.5
    centres = start + np.arange(len(bits)) * unit
    opening = np.empty(phases)
    for index, offset in enumerate(phase):
        levels = sample(time, value, centres + offset * unit)
        opening[index] = levels[bits == 1].min() - levels[bits == 0].max()
    return phase, opening


def eye_height_width(phase, opening):
    """Height at the best phase, and width of the open span around it in UI."""
    opening = np.asarray(opening, dtype=float)
    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return height, 0.0, float(phase[best])
    step = float(phase[1] - phase[0])
    span = run_around(opening > 0, best)
    top = run_around(opening >= height - 1e-3 * abs(height), best)
    return height, len(span) * step, float(np.mean(phase[top]))


def eye_middle(phase, opening):
    """Middle of the open span around the best phase, edges interpolated, in the phase's unit.

    Unlike the best phase, it does not jump between two humps of nearly
    equal height.
    """
    phase = np.asarray(phase, dtype=float)
    opening = np.asarray(opening, dtype=float)
    best = int(np.argmax(opening))
    if not opening[best] > 0:
        raise MeasureError("the eye is closed, so it has no middle")
    span = run_around(opening > 0, best)

    def edge(inside, outside):
        if outside < 0 or outside >= len(phase):
            return float(phase[inside])
        weight = opening[inside] / (opening[inside] - opening[outside])
        return float(phase[inside] + weight * (phase[outside] - phase[inside]))

    return 0.5 * (edge(span[0], span[0] - 1) + edge(span[-1], span[-1] + 1))


def run_around(mask, index):
    """Indices of the run of True in mask that holds index."""
    low = high = index
    while low > 0 and mask[low - 1]:
        low -= 1
    while high < len(mask) - 1 and mask[high + 1]:
        high += 1
    return np.arange(low, high + 1)


def bit_centres(time, value, launch, unit, sent, search=64, phases=32):
    """Whole-UI latency and phase of the eye centre of a bit stream.

    Bit k of sent is launched at launch + k*unit. Returns the time of the eye
    centre of bit 0 at this node.
    """
    sent = np.asarray(sent, dtype=np.int8)
    symbols = 2.0 * sent - 1.0
    span = len(sent) - search
    if span < 16:
        raise MeasureError("too few bits to find the latency")
    lags = (np.arange(search * phases) + 0.5) / phases
    scores = np.array([np.dot(sample(time, value, launch + (np.arange(span) + lag) * unit),
                              symbols[:span]) for lag in lags])
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasureError("no latency at which the node follows the bits sent")
    top = run_around(scores >= scores[best] - 1e-6 * abs(scores[best]), best)
    rough = launch + float(np.mean(lags[top])) * unit
    phase, opening = eye_opening(time, value, rough, unit, sent[:span], phases=EYE_PHASES)
    _, _, centre = eye_height_width(phase, opening)
    return rough + centre * unit


# ----------------------------------------------------------------------------
# Clock phase and power
# ----------------------------------------------------------------------------

def phase_drift(edges, reference, unit):
    """Change of an edge train's phase against a grid reference + k*unit, in UI."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("phase drift needs two edges or more")
    phase = np.unwrap(2 * np.pi * (edges - reference) / unit) / (2 * np.pi)
    return float(phase[-1] - phase[0])


def frequency(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("frequency needs three edges or more")
    periods = np.arange(len(edges))
    slope = np.polyfit(periods, edges, 1)[0]
    return 1.0 / slope


def cycle_frequency(edges, group=4):
    """Mean frequency over the most whole groups of periods that end at the last edge.

    The ring's periods repeat with the divider's loads every four, so a mean
    over whole groups carries none of that pattern.
    """
    edges = np.asarray(edges, dtype=float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not rise")
    periods = (len(edges) - 1) // group * group
    if periods < group:
        raise MeasureError(f"a cycle frequency needs {group + 1} edges or more")
    return periods / (edges[-1] - edges[-1 - periods])


def mean_over(time, value, first, last):
    """Time average of a waveform over [first, last], trapezoidal."""
    if not last > first:
        raise MeasureError("empty averaging window")
    if first < time[0] or last > time[-1]:
        raise MeasureError("averaging window outside the waveform")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    wave = np.interp(grid, time, value)
    return float(np.trapezoid(wave, grid) / (last - first))


def energy_per_bit(time, current, supply, first, last, bit_rate):
    """Energy per bit in pJ from a supply's current (into the circuit, A)."""
    power = supply * mean_over(time, current, first, last)
    if power <= 0:
        raise MeasureError(f"supply power {power} W is not positive")
    return power / bit_rate * 1e12


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a real binary ngspice raw file, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, rest = line.partition(":")
        fields[key.strip().lower()] = rest.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header without sizes") from error
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size < count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} x {points}")
    data = data[:count * points].reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settled(times, values, taus=None):
    """Final value of a first-order settling, from a fit of v(t) = final + a*exp(-t/tau).

    The time constant is searched on a grid and the other two terms are fitted
    by least squares. Returns (final, tau).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 4 or len(times) != len(values):
        raise MeasureError("a settling fit needs four points or more")
    if taus is None:
        span = times[-1] - times[0]
        taus = span * np.geomspace(0.05, 20, 200)
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(times), np.exp(-(times - times[0]) / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = float(np.sum((basis @ coefficients - values) ** 2))
        if best is None or error < best[0]:
            best = (error, float(coefficients[0]), float(tau))
    return best[1], best[2]


# ----------------------------------------------------------------------------
# Clock recovery loop
# ----------------------------------------------------------------------------

def grid_phase(edges, reference, unit):
    """Mean phase of edges against the grid reference + k*unit, in UI from -0.5 to 0.5."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("grid phase needs an edge")
    mean = np.mean(np.exp(2j * np.pi * (edges - reference) / unit))
    if abs(mean) < 1e-6:
        raise MeasureError("edges spread evenly over the unit interval")
    return float(np.angle(mean) / (2 * np.pi))


def edge_phases(edges, reference, unit):
    """Phase of each edge against the grid reference + k*unit, in UI from -0.5 to 0.5."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge phases need one or more finite edges")
    if not unit > 0:
        raise MeasureError(f"edge phases need a positive unit, not {unit!r}")
    return (edges - reference) / unit - np.round((edges - reference) / unit)


def wrap_ui(phase):
    """A phase in UI wrapped to -0.5 up to 0.5."""
    return float((phase + 0.5) % 1.0 - 0.5)


def word_votes(data, edge, previous=None):
    """Late minus early votes of one word, bit 0 oldest.

    Edge i lies between data i and i+1. A transition whose edge sample equals
    the later bit is late, one that equals the earlier bit is early. The
    previous word's last data and edge bits close the transition into bit 0.
    """
    data = np.asarray(data, dtype=int)
    edge = np.asarray(edge, dtype=int)
    before = data[:-1]
    after = data[1:]
    samples = edge[:-1]
    if previous is not None:
        before = np.concatenate(([previous[0]], before))
        after = np.concatenate(([data[0]], after))
        samples = np.concatenate(([previous[1]], samples))
    moving = before != after
    late = np.count_nonzero(moving & (samples == after))
    early = np.count_nonzero(moving & (samples == before))
    return late - early


def loop_delay_cycles(data_words, edge_words, codes, longest=12):
    """Clock cycles from the word whose votes kick the loop to the kicked code.

    data_words and edge_words hold one word a clk1g cycle; codes is the fine
    code after each cycle's edge. Votes of two consecutive words make one
    update, with either pairing. The kick is the code less the median of its
    five neighbours. Returns the delay in cycles, from the later word of the
    pair, at which the vote signs and the kicks agree best.
    """
    data_words = np.asarray(data_words, dtype=int)
    edge_words = np.asarray(edge_words, dtype=int)
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if data_words.shape != edge_words.shape or len(data_words) != count or count < longest + 6:
        raise MeasureError("loop delay needs equal word and code counts over enough cycles")
    votes = np.zeros(count)
    for index in range(count):
        previous = None
        if index:
            previous = (data_words[index - 1][-1], edge_words[index - 1][-1])
        votes[index] = word_votes(data_words[index], edge_words[index], previous)
    padded = np.pad(codes, 2, mode="edge")
    kick = codes - np.median(np.lib.stride_tricks.sliding_window_view(padded, 5), axis=1)
    if not np.any(kick):
        raise MeasureError("the fine code shows no kick")
    best = None
    for pairing in (0, 1):
        pair = np.zeros(count)
        for index in range(1 + pairing, count, 2):
            pair[index] = np.sign(votes[index - 1] + votes[index])
        for delay in range(1, longest + 1):
            score = float(np.dot(pair[:count - delay], np.sign(kick[delay:])))
            if best is None or score > best[0]:
                best = (score, delay)
    if best[0] <= 0:
        raise MeasureError("no delay at which the kicks follow the votes")
    return best[1]
