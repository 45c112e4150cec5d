# ============================================================================
# test_measure.py  known answers for the lane measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UNIT = 62.5e-12


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def nrz(bits, amplitude=0.1, delay=0.0, jitter=0.0, step=0.5e-12, edge=1e-12):
    """NRZ with steep edges; every other transition moves by +/- jitter UI."""
    bits = np.asarray(bits)
    time = np.arange(0, (len(bits) + 2) * UNIT, step)
    points_t, points_v = [0.0], [amplitude * (2 * bits[0] - 1)]
    flips = 0
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        shift = jitter * UNIT * (1 if flips % 2 else -1)
        flips += 1
        at = index * UNIT + shift
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [amplitude * (2 * bits[index - 1] - 1), amplitude * (2 * bits[index] - 1)]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return time + delay, np.interp(time, points_t, points_v)


def raw_file(path, names, rows):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(blob + np.asarray(rows, dtype="<f8").tobytes())


# ----------------------------------------------------------------------------
# PRBS7
# ----------------------------------------------------------------------------

def test_prbs7_period_and_weight():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:8]) == [1] * 7 + [0]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, 0)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time = np.linspace(0, 1e-9, 2001)
    wave = np.sin(2 * np.pi * 4e9 * time)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    assert rising[:2] == pytest.approx([250e-12, 500e-12], abs=0.05e-12)
    assert falling[0] == pytest.approx(125e-12, abs=0.05e-12)


def test_frequency_of_edges():
    assert measure.frequency(np.arange(10) * 250e-12 + 3e-12) == pytest.approx(4e9)
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_phase_drift_sign():
    edges = np.arange(40) * 4 * UNIT * (1 + 1e-3)
    assert measure.phase_drift(edges, 0.0, UNIT) == pytest.approx(39 * 4 * 1e-3, rel=1e-6)
    edges = np.arange(40) * 4 * UNIT * (1 - 1e-3)
    assert measure.phase_drift(edges, 0.0, UNIT) == pytest.approx(-39 * 4 * 1e-3, rel=1e-6)


# ----------------------------------------------------------------------------
# Words and comparison
# ----------------------------------------------------------------------------

def test_word_stream_bit_order():
    words = np.array([[1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1],
                      [0, 1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]])
    time = np.linspace(0, 3e-9, 3001)
    clock = np.where((time % 1e-9) < 0.5e-9, 0.0, 0.7)
    outputs = []
    for bit in range(16):
        level = np.where(time < 1e-9, words[0][bit], words[1][bit])
        outputs.append(0.7 * level)
    edges, stream = measure.word_stream(time, clock, outputs, 0.35, last=2e-9)
    assert edges == pytest.approx([0.5e-9, 1.5e-9], abs=2e-12)
    assert list(stream) == list(words.reshape(-1))


def test_align_finds_latency_and_errors():
    sent = measure.prbs7(300)
    received = np.concatenate([np.zeros(7, dtype=np.int8), sent])
    received[100] ^= 1
    received[200] ^= 1
    delay, errors, checked = measure.align_and_compare(received, sent, 16, 254)
    assert (delay, errors) == (7, 2)
    assert checked == 300 - 16


@pytest.mark.parametrize("early, late, expected", [(300, 100, 5), (100, 300, 9)])
def test_align_picks_fewest_errors_either_order(early, late, expected):
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, early + late + 20).astype(np.int8)
    first = np.concatenate([np.zeros(5, dtype=np.int8), sent])[:early]
    second = np.concatenate([np.zeros(9, dtype=np.int8), sent])[early:early + late]
    received = np.concatenate([first, second])
    delay, errors, _ = measure.align_and_compare(received, sent, 0, 300)
    assert delay == expected
    assert errors < min(early, late)


def test_align_too_few_bits():
    with pytest.raises(measure.MeasureError):
        measure.align_and_compare(np.ones(100), np.ones(100), 0, 254)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_eye_height_and_width_known():
    bits = measure.prbs7(200)
    time, wave = nrz(bits, amplitude=0.1, jitter=0.15)
    phase, opening = measure.eye_opening(time, wave, 2.5 * UNIT, UNIT, bits[2:190])
    height, width, best = measure.eye_height_width(phase, opening)
    assert height == pytest.approx(0.2, rel=0.01)
    assert width == pytest.approx(0.7, abs=0.04)
    assert abs(best) < 0.3


def test_eye_inverted_is_closed():
    bits = measure.prbs7(200)
    time, wave = nrz(bits)
    phase, opening = measure.eye_opening(time, -wave, 2.5 * UNIT, UNIT, bits[2:190])
    height, width, _ = measure.eye_height_width(phase, opening)
    assert height < 0 and width == 0


def test_eye_width_picks_span_around_best():
    phase = (np.arange(8) + 0.5) / 8 - 0.5
    for opening in ([-1, 1, 2, 1, -1, 3, -1, -1], [-1, 3, -1, 1, 2, 1, -1, -1]):
        height, width, best = measure.eye_height_width(phase, np.array(opening, float))
        assert height == 3 and width == pytest.approx(1 / 8)


def test_bit_centres_finds_delay():
    bits = measure.prbs7(160)
    time, wave = nrz(bits, delay=7.3 * UNIT)
    centre = measure.bit_centres(time, wave, 0.0, UNIT, bits)
    assert centre == pytest.approx(7.8 * UNIT, abs=0.05 * UNIT)


def test_bit_centres_rejects_inverted_node():
    bits = measure.prbs7(160)
    time, wave = nrz(bits, delay=3 * UNIT)
    with pytest.raises(measure.MeasureError):
        measure.bit_centres(time, -wave + 0.5, 0.0, UNIT, bits, search=8)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_energy_per_bit_known():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    current[50:] = 3e-3
    energy = measure.energy_per_bit(time, current, 0.7, 0.0, 10e-9, 16e9)
    assert energy == pytest.approx(0.7 * 2e-3 / 16e9 * 1e12, rel=0.02)


def test_energy_rejects_bad_window_and_sign():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.full_like(time, 1e-3), 0.7, 5e-9, 20e-9, 16e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, np.full_like(time, -1e-3), 0.7, 0, 10e-9, 16e9)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_read_raw_round_trip(tmp_path):
    path = tmp_path / "run.raw"
    raw_file(path, ["time", "v(a)", "i(vdd)"], [[0, 1, 2], [1, 3, 4]])
    waves = measure.read_raw(path)
    assert list(waves) == ["time", "v(a)", "i(vdd)"]
    assert list(waves["v(a)"]) == [1, 3]


def test_read_raw_truncated(tmp_path):
    path = tmp_path / "run.raw"
    raw_file(path, ["time", "v(a)"], [[0, 1], [1, 3]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_read_raw_garbled_and_missing(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text("Title: nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.08, -0.08])
def test_settled_final_value_either_direction(amplitude):
    times = np.linspace(1e-9, 5e-9, 40)
    values = 4.0 + amplitude * np.exp(-times / 2.5e-9)
    final, tau = measure.settled(times, values)
    assert final == pytest.approx(4.0, abs=2e-4)
    assert tau == pytest.approx(2.5e-9, rel=0.05)


def test_settled_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.settled([0, 1, 2], [1, 2, 3])


# ----------------------------------------------------------------------------
# Clock recovery loop
# ----------------------------------------------------------------------------

def test_grid_phase_known_offset_and_sign():
    unit = 62.5e-12
    edges = 1e-9 + 0.2 * unit + np.arange(8) * 4 * unit
    assert measure.grid_phase(edges, 1e-9, unit) == pytest.approx(0.2, abs=1e-9)
    assert measure.grid_phase(edges - 0.4 * unit, 1e-9, unit) == pytest.approx(-0.2, abs=1e-9)
    assert measure.grid_phase(edges + 0.4 * unit, 1e-9, unit) == pytest.approx(-0.4, abs=1e-9)


def test_grid_phase_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.grid_phase([], 0.0, 1.0)


def test_word_votes_late_and_early():
    data = [0, 1, 1, 0, 0, 1]
    assert measure.word_votes(data, [1, 1, 0, 0, 1, 0]) == 3
    assert measure.word_votes(data, [0, 1, 1, 0, 0, 0]) == -3
    assert measure.word_votes(data, [1, 1, 1, 0, 1, 0]) == 1
    assert measure.word_votes(data, [0, 1, 0, 0, 0, 0]) == -1
    # the previous word's last bits close the transition into bit 0
    assert measure.word_votes(data, [1, 1, 0, 0, 1, 0], previous=(1, 0)) == 4
    assert measure.word_votes(data, [1, 1, 0, 0, 1, 0], previous=(1, 1)) == 2


def synthetic_loop(delay, count=40, seed=3):
    rng = np.random.default_rng(seed)
    data = rng.integers(0, 2, size=(count, 16))
    signs = rng.choice([-1, 1], size=count // 2)
    edge = np.empty_like(data)
    codes = np.full(count, 300)
    for update, sign in enumerate(signs):
        for index in (2 * update, 2 * update + 1):
            later = np.concatenate((data[index][1:], [0]))
            edge[index] = later if sign > 0 else data[index]
        kicked = 2 * update + 1 + delay
        if kicked < count:
            codes[kicked] += sign
    return data, edge, codes


@pytest.mark.parametrize("delay", [2, 5])
def test_loop_delay_known(delay):
    data, edge, codes = synthetic_loop(delay)
    assert measure.loop_delay_cycles(data, edge, codes) == delay


def test_loop_delay_without_kicks_fails():
    data, edge, _ = synthetic_loop(3)
    with pytest.raises(measure.MeasureError):
        measure.loop_delay_cycles(data, edge, np.full(len(data), 300))


def test_loop_delay_unequal_lengths_fail():
    data, edge, codes = synthetic_loop(3)
    with pytest.raises(measure.MeasureError):
        measure.loop_delay_cycles(data, edge[:-1], codes)


@pytest.mark.parametrize("phase, wrapped", [(0.2, 0.2), (-0.2, -0.2), (0.7, -0.3), (-0.7, 0.3)])
def test_wrap_ui(phase, wrapped):
    assert measure.wrap_ui(phase) == pytest.approx(wrapped)


# ----------------------------------------------------------------------------
# Cycle frequency
# ----------------------------------------------------------------------------

def test_cycle_frequency_ignores_a_pattern_of_four():
    pattern = np.array([0.0, 3e-12, -1e-12, -2e-12])
    periods = 250e-12 + np.tile(pattern, 5)
    edges = np.concatenate(([1e-9], 1e-9 + np.cumsum(periods)))
    assert measure.cycle_frequency(edges) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(edges) != pytest.approx(4e9, rel=1e-6)


def test_cycle_frequency_takes_the_last_whole_groups():
    early = np.arange(3) * 200e-12
    late = early[-1] + np.arange(1, 9) * 250e-12
    assert measure.cycle_frequency(np.concatenate((early, late))) == pytest.approx(4e9)


def test_cycle_frequency_needs_a_group():
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequency(np.arange(4) * 250e-12)


def test_cycle_frequency_rejects_falling_edges():
    with pytest.raises(measure.MeasureError):
        measure.cycle_frequency(np.arange(9)[::-1] * 250e-12)


# ----------------------------------------------------------------------------
# Eye middle
# ----------------------------------------------------------------------------

def test_eye_middle_of_a_shifted_triangle():
    phase = np.linspace(-0.5, 0.5, 65)
    opening = 0.2 - np.abs(phase - 0.1)
    assert measure.eye_middle(phase, opening) == pytest.approx(0.1, abs=1e-9)


def test_eye_middle_ignores_which_hump_is_taller():
    phase = np.linspace(-0.5, 0.5, 129)
    base = 0.3 - np.abs(phase - 0.05) * 0.8
    dent = 0.02 * np.exp(-((phase - 0.05) / 0.05) ** 2)
    left = base - dent + 0.003 * (phase < 0.05)
    right = base - dent + 0.003 * (phase > 0.05)
    assert measure.eye_height_width(phase, left)[2] < 0.05 < measure.eye_height_width(phase, right)[2]
    assert measure.eye_middle(phase, left) == pytest.approx(measure.eye_middle(phase, right), abs=0.005)


def test_eye_middle_of_a_closed_eye_fails():
    with pytest.raises(measure.MeasureError):
        measure.eye_middle(np.linspace(-0.5, 0.5, 11), -np.ones(11))


def test_edge_phases_known_offsets_and_sign():
    unit = 62.5e-12
    edges = 1e-9 + unit * np.array([4.2, 8.0, 11.7, 16.45])
    phases = measure.edge_phases(edges, 1e-9, unit)
    assert phases == pytest.approx([0.2, 0.0, -0.3, 0.45], abs=1e-9)
    assert measure.edge_phases(edges, 1e-9 + 0.1 * unit, unit) == pytest.approx(
        [0.1, -0.1, -0.4, 0.35], abs=1e-9)


@pytest.mark.parametrize("edges, unit", [([], 62.5e-12), ([1e-9, np.nan], 62.5e-12),
                                         ([[1e-9]], 62.5e-12), ([1e-9], 0.0)])
def test_edge_phases_fail_on_garbled_input(edges, unit):
    with pytest.raises(measure.MeasureError):
        measure.edge_phases(edges, 0.0, unit)
