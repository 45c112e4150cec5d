# ============================================================================
# test_model_slice.py  cycle model of the slice and its parameter sets
# ============================================================================

import json
import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import eye, params  # noqa: E402
from model.slice import SliceModel  # noqa: E402

UNIT = 62.5e-12
BAND, FINE, PEAK, GAIN = 8, 256, 6, 2     # 4 GHz exactly in the synthetic set


@pytest.fixture(scope="module")
def synthetic():
    return params.synthetic()


def run(model, cycles, **codes):
    codes = {"band": BAND, "fine": FINE, "peak": PEAK, "gain": GAIN} | codes
    results = [model.cycle(**codes) for _ in range(cycles)]
    return results


def phase_track(model, cycles):
    track = []
    for _ in range(cycles):
        model.cycle(BAND, FINE, PEAK, GAIN)
        track.append(model.phase_ui)
    return np.unwrap(2 * np.pi * np.array(track)) / (2 * np.pi)


# ----------------------------------------------------------------------------
# Phase against the transmitter
# ----------------------------------------------------------------------------

def test_ring_at_the_transmitter_rate_holds_phase(synthetic):
    model = SliceModel(synthetic)
    track = phase_track(model, 100)
    assert np.ptp(track) < 1e-9
    assert -0.5 <= model.phase_ui < 0.5
    assert model.frequency_error_pct() == pytest.approx(0.0, abs=1e-9)


def test_faster_transmitter_moves_the_samples_late(synthetic):
    # 16 bits a cycle at 300 ppm: 16 * 300e-6 = 0.0048 UI a cycle, 0.24 UI in 50
    model = SliceModel(synthetic, tx_ppm=300.0)
    track = phase_track(model, 51)
    assert track[-1] - track[0] == pytest.approx(0.24, abs=1e-4)
    assert model.frequency_error_pct() == pytest.approx(100 * (1 / 1.0003 - 1), rel=1e-6)


def test_faster_ring_moves_the_samples_early(synthetic):
    # a 1 ns / 1.001 cycle holds 16 / 1.001 bits: -0.01598 UI a cycle, -0.3197 UI in 20
    model = SliceModel(synthetic, ring_scale=1.001)
    track = phase_track(model, 21)
    assert track[-1] - track[0] == pytest.approx(20 * (16 / 1.001 - 16), abs=1e-4)


def test_band_step_settles_with_the_ring_time_constant(synthetic):
    # one band of 4 %; after five cycles the rest is exp(-elapsed / 2.5 ns)
    model = SliceModel(synthetic)
    run(model, 2)
    periods = [period for period, _, _ in run(model, 5, band=BAND + 1)]
    rest = math.exp(-sum(periods) / 2.5e-9)
    assert sum(periods) == pytest.approx(5e-9, rel=0.05)
    assert model.ring_hz == pytest.approx(4e9 * (1.04 - 0.04 * rest), rel=1e-12)
    run(model, 60, band=BAND + 1)
    assert model.ring_hz == pytest.approx(4e9 * 1.04, rel=1e-9)


def test_fine_step_follows_the_fine_response(synthetic):
    # 64 LSB of 0.02 %: 1.28 %, the immediate share 1 - 0.2 / (0.3 (1 - exp(-1 / 0.3)))
    # = 0.3087 at once and the rest with 0.3 ns
    immediate = 1 - 0.2 / (0.3 * (1 - math.exp(-1 / 0.3)))
    assert immediate == pytest.approx(0.3087, abs=1e-4)
    model = SliceModel(synthetic)
    run(model, 2)
    period, _, _ = model.cycle(BAND, FINE + 64, PEAK, GAIN)
    step = 4e9 * 0.0128
    assert model.ring_hz == pytest.approx(4e9 * 1.0128 - (1 - immediate) * step
                                          * math.exp(-period / 0.3e-9), rel=1e-12)

    # the cycle holds four ring periods of the lagging frequency
    time = np.linspace(0.0, period, 20001)
    frequency = 4e9 * 1.0128 - (1 - immediate) * step * np.exp(-time / 0.3e-9)
    turns = np.sum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))
    assert turns == pytest.approx(4.0, abs=1e-8)
    run(model, 10, fine=FINE + 64)
    assert model.ring_hz == pytest.approx(4e9 * 1.0128, rel=1e-12)


def test_one_cycle_kick_gains_the_measured_share(synthetic):
    # kicked one LSB for the 1 ns cycle at 4 GHz, the ring gains 80 % of the
    # kick's phase by the cycle's end and the rest in the tail
    kicked, quiet = SliceModel(synthetic), SliceModel(synthetic)
    for model in (kicked, quiet):
        run(model, 3)
    kicked.cycle(BAND, FINE + 1, PEAK, GAIN)
    quiet.cycle(BAND, FINE, PEAK, GAIN)
    early = quiet.time_s - kicked.time_s
    for model in (kicked, quiet):
        run(model, 20)
    total = quiet.time_s - kicked.time_s
    assert total == pytest.approx(1e-9 * 0.0002, rel=0.01)
    assert early / total == pytest.approx(0.8, abs=0.005)


def test_set_without_fine_response_lags_fine_steps_with_tau(synthetic):
    older = json.loads(json.dumps(synthetic))
    del older["ring"]["fine_response"]
    model = SliceModel(older)
    run(model, 2)
    periods = [period for period, _, _ in run(model, 5, fine=FINE + 64)]
    rest = math.exp(-sum(periods) / 2.5e-9)
    assert model.ring_hz == pytest.approx(4e9 * (1.0128 - 0.0128 * rest), rel=1e-12)


def test_trained_phase_is_the_recent_mean(synthetic):
    model = SliceModel(synthetic, tx_ppm=300.0)
    track = phase_track(model, 101)
    # the last 11 cycles end within 10.5 ns; the track passes 0.5 UI there
    expected = (np.mean(track[-11:]) + 0.5) % 1.0 - 0.5
    assert model.trained_phase(window_s=10.5e-9) == pytest.approx(expected, abs=1e-6)


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def test_words_carry_the_prbs7(synthetic):
    model = SliceModel(synthetic, noise_mv=1.0, rj_ui=0.01, sj_ui=0.02)
    words = [data for _, data, _ in run(model, 120)]
    bits = np.array([(word >> bit) & 1 for word in words for bit in range(16)], dtype=np.int8)
    sent = eye.measure.prbs7(len(bits))
    delay, errors, checked = eye.measure.align_and_compare(bits, sent, first_sent=16,
                                                           min_bits=1500)
    assert errors == 0
    # two cycles of demux latency and about 1.7 ns of flight: 32 + 27 bits
    assert 55 <= delay <= 62


def word_vote(data, edge):
    """+1 when the word's edge samples call the phase late, -1 when early, 0 on a tie."""
    d = [(data >> bit) & 1 for bit in range(16)]
    e = [(edge >> bit) & 1 for bit in range(16)]
    late = sum(d[i] != d[i + 1] and e[i] == d[i + 1] for i in range(15))
    early = sum(d[i] != d[i + 1] and e[i] == d[i] for i in range(15))
    return np.sign(late - early)


def test_edges_vote_late_when_the_phase_is_late(synthetic):
    # late: the edge sample between d[i] and d[i+1] already equals d[i+1]
    model = SliceModel(synthetic, tx_ppm=3000.0)
    phases, votes = [], []
    for _ in range(300):
        _, data, edge = model.cycle(BAND, FINE, PEAK, GAIN)
        phases.append(model.phase_ui)
        votes.append(word_vote(data, edge))
    phases = np.array(phases[:-2])     # words lag their samples by two cycles
    votes = np.array(votes[2:])
    assert np.all(votes[(phases > 0.1) & (phases < 0.4)] == 1)
    assert np.all(votes[(phases < -0.1) & (phases > -0.4)] == -1)


def sj_track(model, cycles):
    phases, shares, votes = [], [], []
    for _ in range(cycles):
        _, data, edge = model.cycle(BAND, FINE, PEAK, GAIN)
        phases.append(model.phase_ui)
        shares.append(model.sj_phase_ui)
        votes.append(word_vote(data, edge))
    return np.array(phases), np.array(shares), np.array(votes)


def test_sj_with_the_ring_held_still_is_the_phase_error(synthetic):
    # 0.4 UIpp at 20 MHz against a ring at the transmitter's rate: 0.2 UI peak, 8 periods in 400 ns
    model = SliceModel(synthetic, sj_ui=0.4, sj_hz=20e6)
    phases, shares, _ = sj_track(model, 400)
    track = np.unwrap(2 * np.pi * phases) / (2 * np.pi)
    assert np.ptp(track - shares) < 1e-9
    assert np.ptp(track) / 2 == pytest.approx(0.2, abs=2e-3)
    assert np.max(np.abs(shares)) == pytest.approx(0.2, abs=2e-3)
    spectrum = np.abs(np.fft.rfft(shares))
    rate = np.fft.rfftfreq(shares.size, 1e-9)[np.argmax(spectrum[1:]) + 1]
    assert rate == pytest.approx(20e6)


def test_edges_follow_the_phase_against_the_jittered_data(synthetic):
    model = SliceModel(synthetic, sj_ui=0.7, sj_hz=20e6)
    phases, _, votes = sj_track(model, 600)
    # words lag their samples by two cycles, and the first bits arrive after about two
    phases, votes = phases[8:-2], votes[10:]
    late = (phases > 0.1) & (phases < 0.4)
    early = (phases < -0.1) & (phases > -0.4)
    assert np.count_nonzero(late) > 50 and np.count_nonzero(early) > 50
    assert np.all(votes[late] == 1)
    assert np.all(votes[early] == -1)


def test_slicer_input_follows_the_superposition(synthetic):
    model = SliceModel(synthetic)
    code = model.equalised(PEAK)
    for start in (5e-9, 120e-9):
        instants = start + np.arange(32) * UNIT / 2
        bits = eye.measure.prbs7(int(start / UNIT) + 40)
        expected = eye.waveform(code.pulse, bits, instants, unit=model.bit_period)
        assert np.allclose(model.slicer_input(instants, code), expected, atol=2e-4)


def test_idle_words_follow_the_offsets(synthetic):
    # data offsets +,-,+,- give 0101 per nibble; edge offsets -,-,+,+ give 1100
    offsets = (10.0, -10.0, 10.0, -10.0, -10.0, -10.0, 10.0, 10.0)
    model = SliceModel(synthetic, idle=True, offsets_mv=offsets, noise_mv=1.0)
    results = run(model, 40)
    assert results[0][1:] == (0, 0) and results[1][1:] == (0, 0)
    assert {result[1:] for result in results[2:]} == {(0x5555, 0xCCCC)}


def test_idle_mutes_the_transmitter(synthetic):
    model = SliceModel(synthetic)
    run(model, 60)
    model.idle = True
    run(model, 40)
    code = model.equalised(PEAK)
    assert np.all(model.slicer_input(model.time_s + np.arange(32) * UNIT, code) == 0)
    model.idle = False
    run(model, 40)
    assert np.ptp(model.slicer_input(model.time_s + np.arange(32) * UNIT, code)) > 0.2


def test_stopped_ring(synthetic):
    model = SliceModel(synthetic)
    run(model, 3)
    assert model.cycle(BAND, FINE, PEAK, GAIN, ring_en=0) == (100e-9, 0, 0)
    assert model.ring_hz == 0.0
    period, data, edge = model.cycle(BAND, FINE, PEAK, GAIN)
    assert period == pytest.approx(1e-9, rel=1e-12) and (data, edge) == (0, 0)


def test_codes_out_of_range(synthetic):
    model = SliceModel(synthetic)
    for codes in ((16, 0, 6, 2), (8, 1024, 6, 2), (8, 256, 16, 2), (8, 256, 6, 8)):
        with pytest.raises(ValueError):
            model.cycle(*codes)


def test_cycle_time(synthetic):
    model = SliceModel(synthetic, rj_ui=0.01, sj_ui=0.02)
    run(model, 40)
    started = time.perf_counter()
    run(model, 1000)
    assert (time.perf_counter() - started) / 1000 < 1e-3


# ----------------------------------------------------------------------------
# Parameter sets
# ----------------------------------------------------------------------------

def write(path, content):
    path.write_text(json.dumps(content))
    return path


def test_load_reads_a_good_set(tmp_path, synthetic):
    loaded = params.load(write(tmp_path / "params.json", synthetic))
    assert loaded["demux"]["latency_cycles"] == 2
    assert np.asarray(loaded["ring"]["frequency_hz"]).shape == (16, 1024)


def test_load_rejects_a_missing_key(tmp_path, synthetic):
    broken = json.loads(json.dumps(synthetic))
    del broken["ring"]["tau_s"]
    with pytest.raises(ValueError, match="ring.tau_s is missing"):
        params.load(write(tmp_path / "params.json", broken))


@pytest.mark.parametrize("entry, message", [
    ("text", "ring.fine_response is not an object"),
    ({"share": 0.8, "tau_s": 0.3e-9}, "ring.fine_response.kick_s is missing"),
    ({"share": 0.8, "tau_s": 0.3e-9, "kick_s": 1e-9, "gain": 4}, "unknown keys"),
    ({"share": 3.0, "tau_s": 0.3e-9, "kick_s": 1e-9}, "is not a share"),
    ({"share": 0.8, "tau_s": 0.3, "kick_s": 1e-9}, "tau_s is not a time"),
    ({"share": 0.8, "tau_s": -0.3e-9, "kick_s": 1e-9}, "tau_s must be positive"),
    ({"share": float("nan"), "tau_s": 0.3e-9, "kick_s": 1e-9}, "share is not a finite"),
])
def test_load_rejects_a_garbled_fine_response(tmp_path, synthetic, entry, message):
    broken = json.loads(json.dumps(synthetic))
    broken["ring"]["fine_response"] = entry
    with pytest.raises(ValueError, match=message):
        params.load(write(tmp_path / "params.json", broken))


def test_load_takes_a_set_without_fine_response_or_exponents(tmp_path, synthetic):
    older = json.loads(json.dumps(synthetic))
    for key in ("fine_response", "current_exponent_local", "current_exponent_fit"):
        del older["ring"][key]
    assert "fine_response" not in params.load(write(tmp_path / "params.json", older))["ring"]


def test_load_rejects_half_or_garbled_exponents(tmp_path, synthetic):
    for key, value, message in (("current_exponent_fit", None, "current_exponent_fit is missing"),
                                ("current_exponent_local", -0.9, "must be positive"),
                                ("current_exponent_local", 90.0, "is not an exponent")):
        broken = json.loads(json.dumps(synthetic))
        if value is None:
            del broken["ring"][key]
        else:
            broken["ring"][key] = value
        with pytest.raises(ValueError, match=message):
            params.load(write(tmp_path / "params.json", broken))


def test_load_rejects_a_missing_code(tmp_path, synthetic):
    broken = json.loads(json.dumps(synthetic))
    del broken["frontend"]["transfer"]["15"]
    with pytest.raises(ValueError, match="frontend.transfer.15 is missing"):
        params.load(write(tmp_path / "params.json", broken))


def test_load_rejects_a_wrong_shape(tmp_path, synthetic):
    broken = json.loads(json.dumps(synthetic))
    broken["ring"]["frequency_hz"] = broken["ring"]["frequency_hz"][:15]
    with pytest.raises(ValueError, match="ring.frequency_hz has shape"):
        params.load(write(tmp_path / "params.json", broken))
    broken = json.loads(json.dumps(synthetic))
    broken["frontend"]["transfer"]["4"] = broken["frontend"]["transfer"]["4"][:-1]
    with pytest.raises(ValueError, match="frontend.transfer.4 has shape"):
        params.load(write(tmp_path / "params.json", broken))


def test_load_rejects_a_nan(tmp_path, synthetic):
    broken = json.loads(json.dumps(synthetic))
    broken["frontend"]["zin_ohm"][40][1] = float("nan")
    with pytest.raises(ValueError, match="frontend.zin_ohm holds a value that is not finite"):
        params.load(write(tmp_path / "params.json", broken))
    broken = json.loads(json.dumps(synthetic))
    broken["slicer"]["sampling_delay_s"] = float("nan")
    with pytest.raises(ValueError, match="slicer.sampling_delay_s"):
        params.load(write(tmp_path / "params.json", broken))


def test_load_rejects_garbled_files(tmp_path, synthetic):
    with pytest.raises(ValueError):
        params.load(tmp_path / "absent.json")
    (tmp_path / "text.json").write_text("{not json")
    with pytest.raises(ValueError):
        params.load(tmp_path / "text.json")
    broken = json.loads(json.dumps(synthetic))
    broken["demux"]["latency_cycles"] = 1.5
    with pytest.raises(ValueError, match="demux.latency_cycles"):
        params.load(write(tmp_path / "params.json", broken))
