# ============================================================================
# test_model_noise.py  ring noise, tracking loop and the eye at 1e-12
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtri

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_runs  # noqa: E402
import harness  # noqa: E402
import logic_params  # noqa: E402
from model import eye, loop, params  # noqa: E402
from model.ring import FineResponse, RingNoise  # noqa: E402
from model.slice import SliceModel  # noqa: E402

UNIT = 62.5e-12
PERIOD = 1e-9
STEP = UNIT / 256
TT_NOISE = {"ring_kappa_s": 3.0e-8, "dac_kappa_s": 1.7e-7, "dac_corner_hz": 90e6}
STEP_RESPONSE = FineResponse(share=1.0, tau_s=0.3e-9, kick_s=1e-9)
TT_RESPONSE = FineResponse(share=0.8, tau_s=0.335e-9, kick_s=1e-9)


def noisy(noise):
    synthetic = params.synthetic()
    synthetic["ring"]["noise"] = dict(noise)
    return synthetic


def kappa_from_walk(durations, lag):
    """kappa from the growth of the edge-time variance between lag and 2 lag cycles."""
    edges = np.cumsum(durations - PERIOD)
    spread = [np.var(edges[cycles:] - edges[:-cycles]) for cycles in (lag, 2 * lag)]
    return math.sqrt((spread[1] - spread[0]) / (lag * PERIOD))


def hand_pulse(top_mv, slope_mv_per_ui=0.0):
    """One UI wide pulse centred at time 0, with a tilt."""
    time = np.arange(-2e-9, 2e-9, STEP)
    offset = time / UNIT
    volts = np.where(np.abs(offset) < 0.5, top_mv + slope_mv_per_ui * offset, 0.0)
    return time, 1e-3 * volts


# ----------------------------------------------------------------------------
# Noise model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("term", ["ring_kappa_s", "dac_kappa_s"])
def test_walk_gives_back_each_kappa(term):
    noise = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6,
             term: TT_NOISE[term]}
    durations = RingNoise(noise, seed=7).durations(PERIOD, 400_000)
    assert kappa_from_walk(durations, 200) == pytest.approx(TT_NOISE[term], rel=0.1)


def test_kappas_add_as_variances():
    durations = RingNoise(TT_NOISE, seed=11).durations(PERIOD, 400_000)
    assert kappa_from_walk(durations, 200) == pytest.approx(math.hypot(3.0e-8, 1.7e-7), rel=0.1)


def test_floor_walks_like_white_frequency_noise():
    # the floor alone: twice its kappa, twice the walk's growth in rms
    found = []
    for floor in (4e-8, 8e-8):
        noise = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6,
                 "dac_floor_kappa_s": floor}
        found.append(kappa_from_walk(RingNoise(noise, seed=7).durations(PERIOD, 400_000), 200))
    assert found[0] == pytest.approx(4e-8, rel=0.1)
    assert found[1] / found[0] == pytest.approx(2.0, rel=1e-9)

    # beside the ring's own walk and the DAC's low-pass, in quadrature
    noise = {**TT_NOISE, "dac_floor_kappa_s": 5e-8}
    total = math.sqrt(3.0e-8 ** 2 + 5e-8 ** 2 + 1.7e-7 ** 2)
    durations = RingNoise(noise, seed=11).durations(PERIOD, 400_000)
    assert kappa_from_walk(durations, 200) == pytest.approx(total, rel=0.1)


def test_zero_floor_keeps_the_draws():
    plain = RingNoise(TT_NOISE, seed=11).durations(PERIOD, 20_000)
    zero = RingNoise({**TT_NOISE, "dac_floor_kappa_s": 0.0}, seed=11).durations(PERIOD, 20_000)
    assert np.array_equal(plain, zero)
    floored = RingNoise({**TT_NOISE, "dac_floor_kappa_s": 2e-8}, seed=11)
    assert not np.array_equal(plain, floored.durations(PERIOD, 20_000))

    # a floor alone turns the noise on, on the same draws as a ring walk of that kappa
    alone = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
    assert np.array_equal(RingNoise({**alone, "dac_floor_kappa_s": 2e-8}).durations(PERIOD, 300),
                          RingNoise({**alone, "ring_kappa_s": 2e-8}).durations(PERIOD, 300))
    assert not np.all(RingNoise({**alone, "dac_floor_kappa_s": 2e-8}).durations(PERIOD, 300)
                      == PERIOD)


def test_floor_key_is_optional_and_checked():
    assert params.check(noisy(TT_NOISE))["ring"]["noise"] == TT_NOISE
    floored = {**TT_NOISE, "dac_floor_kappa_s": 3e-8}
    assert params.check(noisy(floored))["ring"]["noise"] == floored
    for value in (-1e-9, float("nan"), "3e-8", True, 2e-5):
        with pytest.raises(ValueError, match="dac_floor_kappa_s"):
            params.check(noisy({**TT_NOISE, "dac_floor_kappa_s": value}))
    with pytest.raises(ValueError):
        RingNoise({**TT_NOISE, "dac_floor_kappa_s": -1e-9})


def test_model_figures_name_the_floor():
    floored = loop_runs.noise_figures({**TT_NOISE, "dac_floor_kappa_s": 3e-8})
    assert floored["model_dac_floor_kappa_ps_rtns"] == pytest.approx(0.9487, rel=1e-3)
    assert floored["model_dac_kappa_ps_rtns"] == pytest.approx(5.376, rel=1e-3)
    assert floored["model_ring_kappa_ps_rtns"] == pytest.approx(0.9487, rel=1e-3)
    assert loop_runs.noise_figures(TT_NOISE)["model_dac_floor_kappa_ps_rtns"] == 0.0


def test_cycle_by_cycle_draws_match_the_array():
    one, other = RingNoise(TT_NOISE), RingNoise(TT_NOISE)
    single = np.array([one.duration(PERIOD) for _ in range(5000)])
    assert np.array_equal(single, other.durations(PERIOD, 5000))
    assert one.y == other.y


def test_dac_noise_is_low_passed():
    # the first-order process keeps exp(-2 pi f_c P) of itself from one cycle to the next
    noise = {"ring_kappa_s": 0.0, "dac_kappa_s": 1.7e-7, "dac_corner_hz": 90e6}
    deviation = PERIOD / RingNoise(noise, seed=3).durations(PERIOD, 200_000) - 1
    correlation = np.corrcoef(deviation[1:], deviation[:-1])[0, 1]
    assert correlation == pytest.approx(math.exp(-2 * math.pi * 90e6 * PERIOD), abs=0.02)
    assert np.std(deviation) == pytest.approx(1.7e-7 * math.sqrt(math.pi * 90e6), rel=0.05)


def test_zero_kappas_reproduce_the_noiseless_model():
    quiet = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
    models = [SliceModel(params.synthetic(), tx_ppm=300.0),
              SliceModel(noisy(quiet), tx_ppm=300.0),
              SliceModel(noisy(TT_NOISE), tx_ppm=300.0, ring_noise=False)]
    runs = [[model.cycle(8, 256 + cycle % 3, 6, 2) for cycle in range(300)] for model in models]
    for model, run in zip(models[1:], runs[1:]):
        assert run == runs[0]
        assert model.history == models[0].history


def test_noise_moves_the_ring_and_its_seed_repeats():
    first, second = SliceModel(noisy(TT_NOISE)), SliceModel(noisy(TT_NOISE))
    other = SliceModel(noisy(TT_NOISE), ring_seed=5)
    periods = [[model.cycle(8, 256, 6, 2)[0] for _ in range(200)]
               for model in (first, second, other)]
    assert periods[0] == periods[1]
    assert periods[0] != periods[2]
    # at a fixed code every cycle is the ring's period with the noise of the same draws
    expected = RingNoise(TT_NOISE).durations(4 / 4e9, 200)
    assert np.allclose(periods[0], expected, rtol=1e-12, atol=0)


def test_missing_noise_entry_is_noiseless_and_garbled_ones_fail():
    assert "noise" not in params.check(params.synthetic())["ring"]
    assert params.check(noisy(TT_NOISE))["ring"]["noise"] == TT_NOISE
    garbled = [
        "quiet",
        {"ring_kappa_s": 3e-8, "dac_kappa_s": 1.7e-7},
        {**TT_NOISE, "ring_kappa_s": -3e-8},
        {**TT_NOISE, "dac_kappa_s": "1.7e-7"},
        {**TT_NOISE, "dac_kappa_s": float("nan")},
        {**TT_NOISE, "dac_kappa_s": 5.4},
        {**TT_NOISE, "dac_corner_hz": 90.0},
        {**TT_NOISE, "dac_corner_hz": 0.0},
        {**TT_NOISE, "ring_kappa": 3e-8},
    ]
    for entry in garbled:
        with pytest.raises(ValueError):
            params.check(noisy(entry) if isinstance(entry, dict) else
                         {**params.synthetic(), "ring": {**params.synthetic()["ring"],
                                                         "noise": entry}})


def test_parameter_file_carries_the_noise(tmp_path):
    source, target = tmp_path / "params.json", tmp_path / "logic.json"
    source.write_text(json.dumps(noisy(TT_NOISE)))
    assert logic_params.main([str(source), str(target)]) == 0
    written = json.loads(target.read_text())
    assert written["ring"]["noise"] == TT_NOISE
    assert "ring noise" in written["generated"]
    source.write_text(json.dumps(noisy({**TT_NOISE, "dac_corner_hz": -1.0})))
    assert logic_params.main([str(source), str(tmp_path / "bad.json")]) == 1
    assert not (tmp_path / "bad.json").exists()


# ----------------------------------------------------------------------------
# Phase error figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sequence", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_peak_and_rms_of_a_typed_in_phase_error(sequence):
    figures = loop.error_figures(sequence)
    assert figures["peak_ui"] == pytest.approx(0.3)
    assert figures["rms_ui"] == pytest.approx(math.sqrt((0.01 + 0.09 + 0.04) / 3))
    assert figures["mean_ui"] == pytest.approx(0.0)
    assert figures["slips"] == 0


@pytest.mark.parametrize("sequence", [[0.3, -0.1, 0.05], [0.05, -0.1, 0.3]])
def test_peak_is_of_either_sign(sequence):
    assert loop.error_figures(sequence)["peak_ui"] == pytest.approx(0.3)
    assert loop.error_figures([-value for value in sequence])["peak_ui"] == pytest.approx(0.3)


def test_cycle_slips_count_each_wrap():
    # 0.4 -> -0.45 is +0.15 past the edge, -0.4 -> 0.45 back, then two more the same way
    assert loop.error_figures([0.4, -0.45, -0.4, 0.45])["slips"] == 2
    assert loop.error_figures([0.0, 0.3, 0.45, -0.4, -0.1, 0.3, -0.3])["slips"] == 2
    assert loop.error_figures([0.45, 0.4, 0.3])["slips"] == 0


def test_garbled_phase_error_fails():
    for garbled in ([], [0.1], [0.1, float("nan")], [[0.1, 0.2], [0.3, 0.4]]):
        with pytest.raises(ValueError):
            loop.error_figures(garbled)


def test_tracking_share_of_typed_in_states():
    states = [(0.0, 3), (10.0, 4), (12.0, 5), (14.0, 6), (20.0, 3), (21.0, 4), (30.0, 6)]
    # from 11 to 31: 9 in 11..20, none in 20..21, 10 in 21..31
    assert loop_runs.state_share(states, 11.0, 31.0) == pytest.approx(19 / 20)
    assert loop_runs.state_share(states, 1.0, 11.0) == pytest.approx(1 / 10)
    assert loop_runs.state_share(states, 20.0, 21.0) == 0.0
    with pytest.raises(ValueError):
        loop_runs.state_share(states, 5.0, 5.0)


def test_tracking_window_starts_at_the_measurement(tmp_path):
    phase = np.array([0.4, -0.4, 0.1, -0.2, 0.05, 0.0])
    np.savez_compressed(tmp_path / "cycles.npz", time_ps=np.arange(6) * 1000,
                        period_s=np.full(6, 1e-9), phase_ui=phase, fine=np.zeros(6))
    run = {"measure_start_ps": 2000, "measure_start_us": 2e-3, "measure_from": "lock",
           "end_us": 6e-3, "states": [(0.0, 6)], "lock_falls_us": [1e-3, 4.5e-3]}
    figures, window = loop_runs.tracking_run_figures(run, tmp_path)
    assert np.array_equal(window, phase[2:])
    assert figures["phase_error_peak_ui"] == pytest.approx(0.2)
    assert figures["phase_error_updates"] == 2
    assert figures["lock_losses_tracking"] == 1
    with pytest.raises(ValueError):
        loop_runs.tracking_run_figures(run, tmp_path / "none")


def test_dither_ends_at_the_first_loss_of_lock(tmp_path):
    phase = np.array([0.3, 0.01, -0.02, 0.015, -0.01, 0.4, -0.3, 0.0])
    np.savez_compressed(tmp_path / "cycles.npz", time_ps=np.arange(8) * 1000,
                        period_s=np.full(8, 1e-9), phase_ui=phase, fine=np.zeros(8))
    run = {"measure_start_ps": 1000, "lock_falls_us": [0.5e-3, 5e-3, 6.5e-3], "lock_us": 0.9e-3,
           "freq_error_pct": -0.01}
    figures = loop_runs.dither_figures(run, tmp_path)
    assert figures["dither_uipp"] == pytest.approx(0.035)
    assert figures["dither_updates"] == 2
    assert figures["lock_losses_noiseless"] == 2
    assert figures["phase_slips_noiseless"] == 1
    assert figures["freq_error_pct_noiseless"] == pytest.approx(0.01)


# ----------------------------------------------------------------------------
# Measured run in the harness
# ----------------------------------------------------------------------------

def bench(lock_rises=(), states=(), cycles=100):
    made = object.__new__(harness.Bench)
    made.stop = dict(harness.DEFAULT_STOP, max_us=60.0, measure_cycles=50)
    made.releases = [100_000]
    made.lock_rises = list(lock_rises)
    made.states = list(states)
    made.cycles_time = [100_000 + 1000 * cycle for cycle in range(cycles)]
    made.measure_start = made.measure_from = made.measure_index = None
    return made


def test_measurement_starts_at_lock():
    made = bench(lock_rises=[120_000], states=[(110_000, 4)])
    assert made.measured(125_000)
    assert (made.measure_start, made.measure_from, made.measure_index) == (120_000, "lock", 20)
    short = bench(lock_rises=[160_000])
    assert not short.measured(200_000)


def test_measurement_without_lock_waits_for_max_us():
    tracking = bench(states=[(105_000, 3), (130_000, 4)])
    assert not tracking.measured(150_000)
    assert tracking.measure_start is None
    tracking.measured(100_000 + 60_000_000)
    assert (tracking.measure_start, tracking.measure_from) == (130_000, "tracking")
    acquiring = bench(states=[(105_000, 3)])
    assert not acquiring.measured(100_000 + 60_000_000)
    assert (acquiring.measure_from, acquiring.measure_index) == ("acquisition", 100)


# ----------------------------------------------------------------------------
# Tracking loop
# ----------------------------------------------------------------------------

def plain_loop(demux_cycles):
    """Kick at every update over both cycles, no lag, no integrator."""
    return loop.Loop(lsb_pct=0.03, demux_cycles=demux_cycles, response=STEP_RESPONSE,
                     logic_cycles=0,
                     kick_every=1, kick_cycles=2, integral_lsb=0.0)


def test_latency_in_ns():
    # demux cycle, the rest of the sampling cycle, two logic cycles and the
    # response's mean delay, 0.2 ns / (1 - exp(-1 / 0.335))
    made = loop.Loop(lsb_pct=0.03, demux_cycles=1, response=TT_RESPONSE)
    delay = 0.2 / (1 - math.exp(-1 / 0.335))
    assert delay == pytest.approx(0.2107, abs=1e-4)
    assert made.latency_ns() == pytest.approx(1 + (1 - 0.46875) + 2 + delay)
    assert made.step_pct() == pytest.approx(0.03)
    stepped = loop.Loop(lsb_pct=0.03, demux_cycles=1, response=STEP_RESPONSE)
    assert stepped.latency_ns() == pytest.approx(1 + (1 - 0.46875) + 2)


def cycle_moves(samples, start_ui):
    """Phase (UI) that each cycle moves, from samples taken DATA_POINT into their cycles."""
    moves, phase = [], start_ui
    for sample in samples:
        moves.append((sample - phase) / loop.DATA_POINT)
        phase += moves[-1]
    return np.array(moves)


def test_a_kick_follows_the_fine_response():
    # The first update votes late and kicks one cycle by 0.01 %, and no
    # other update kicks: 1 ns at 1e-4 moves the ring 16 (1 - 1 / 1.0001) UI.
    # The kicked cycle takes the share, the next 0.2 (1 - exp(-1 / 0.335)).
    cycles = 16
    quiet = [1.0] * cycles, [0.0] * cycles, [0.0] * cycles
    total = 16 * (1 - 1 / 1.0001)
    moved = {}
    for label, response in (("tt", TT_RESPONSE), ("step", STEP_RESPONSE)):
        made = loop.Loop(lsb_pct=1.0, demux_cycles=1, response=response, integral_lsb=0.0,
                         kick_every=1000)
        moved[label] = -cycle_moves(loop.track(made, 1e-4, quiet, cycles, 1e-6), 1e-6)
    assert np.sum(moved["step"]) == pytest.approx(total, rel=1e-9)
    assert np.sum(moved["tt"]) == pytest.approx(total, rel=1e-4)
    assert np.count_nonzero(np.abs(moved["step"]) > 1e-12) == 1
    kick = int(np.argmax(moved["step"]))
    assert kick == 1 + 1 + 1 + 2
    assert moved["tt"][kick] / total == pytest.approx(0.8, abs=1e-3)
    assert moved["tt"][kick + 1] / total == pytest.approx(0.2 * (1 - math.exp(-1 / 0.335)),
                                                          abs=1e-3)
    assert np.all(moved["tt"][:kick] == 0.0)


def test_tracking_loop_takes_the_local_exponent_and_the_response():
    # synthetic step at band 8, fine 256: 0.0002 / 1.0000 of the frequency
    synthetic = params.synthetic()
    made = loop_runs.tracking_loop(synthetic, 8, 256)
    assert made.lsb_pct == pytest.approx(0.02, rel=1e-9)
    assert made.response == FineResponse(share=0.8, tau_s=0.3e-9, kick_s=1e-9)
    steeper = json.loads(json.dumps(synthetic))
    steeper["ring"]["current_exponent_local"] = 1.125
    assert loop_runs.tracking_loop(steeper, 8, 256).lsb_pct == pytest.approx(0.025, rel=1e-9)
    shallower = json.loads(json.dumps(synthetic))
    shallower["ring"]["current_exponent_fit"] = 1.8
    assert loop_runs.tracking_loop(shallower, 8, 256).lsb_pct == pytest.approx(0.01, rel=1e-9)


@pytest.mark.parametrize("key", ["fine_response", "current_exponent_local",
                                 "current_exponent_fit"])
def test_tracking_loop_fails_on_a_set_without_the_new_entries(key):
    older = params.synthetic()
    del older["ring"][key]
    with pytest.raises(ValueError, match=f"ring.{key} is missing"):
        loop_runs.tracking_loop(older, 8, 256)


def test_noiseless_loop_leaves_its_dither():
    # a bang-bang loop with N updates of delay swings 2N + 1 steps; the
    # samples lie up to 1.5 cycles into their update, which adds under a step
    step = 32 * (1 - 1 / 1.0003)
    for demux, updates in ((9, 5), (19, 10)):
        made = plain_loop(demux)
        phase = loop.simulate(made, [0.03], None, 20_000)[loop.SETTLE_CYCLES:, 0]
        swing = loop.error_figures(phase)["pp_ui"] / step
        assert 2 * updates + 1 <= swing <= 2 * updates + 2
    quiet = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
    made = loop.Loop(lsb_pct=0.03, demux_cycles=1, response=TT_RESPONSE)
    assert np.array_equal(loop.simulate(made, [0.03], quiet, 5000),
                          loop.simulate(made, [0.03], None, 5000))


def test_open_loop_walks_with_kappa():
    made = loop.Loop(lsb_pct=0.03, demux_cycles=1, response=TT_RESPONSE, integral_lsb=0.0)
    noise = {"ring_kappa_s": 2e-8, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
    phase = loop.simulate(made, [0.0], noise, 100_000)[:, 0]
    edges = np.unwrap(2 * np.pi * phase) / (2 * np.pi) * UNIT
    spread = [np.var(edges[lag:] - edges[:-lag]) for lag in (100, 200)]
    assert math.sqrt((spread[1] - spread[0]) / (100 * PERIOD)) == pytest.approx(2e-8, rel=0.1)


def test_walk_held_by_the_loop_is_laplace():
    # drift of one step d an update against a walk of sigma an update:
    # density exp(-2 d |x| / sigma^2), rms sigma^2 / (sqrt 2 d), four times
    # as much for twice the kappa
    made = plain_loop(0)
    kappa = 5.6e-9
    sigma = kappa * math.sqrt(2 * PERIOD) / UNIT
    step = sigma / 8
    for scale in (1, 2):
        noise = {"ring_kappa_s": scale * kappa, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
        phase = loop.simulate(made, [100 * step / 32], noise, 800_000)[loop.SETTLE_CYCLES:, 0]
        expected = (scale * sigma) ** 2 / (math.sqrt(2) * step)
        assert loop.error_figures(phase)["rms_ui"] == pytest.approx(expected, rel=0.12)


def test_sweep_finds_the_step_near_the_walk():
    made = loop.Loop(lsb_pct=0.03, demux_cycles=1, response=TT_RESPONSE)
    noise = {"ring_kappa_s": 1e-8, "dac_kappa_s": 0.0, "dac_corner_hz": 90e6}
    swept = loop.sweep(made, noise, cycles=60_000)
    assert swept["best_rms_ui"] == pytest.approx(np.min(swept["rms_ui"]))
    # the kick lasts one cycle at every second update: per update half a cycle
    per_update = swept["best_step_pct"] / 100 * PERIOD / 2
    assert 0.4 <= per_update / (1e-8 * math.sqrt(2 * PERIOD)) <= 1.0
    assert swept["best_rms_ui"] < 0.025


def test_loop_rejects_a_negative_step():
    with pytest.raises(ValueError):
        loop.simulate(plain_loop(1), [-0.01], None, 100)


# ----------------------------------------------------------------------------
# Eye with the phase error
# ----------------------------------------------------------------------------

def test_gaussian_phase_error_adds_to_the_rj():
    pulse = hand_pulse(10.0, slope_mv_per_ui=20.0)
    for sigma in (0.02, 0.05):
        convolved = eye.ber_log10(pulse, 1.0, rj_ui=0.03, centre=0.0,
                                  phase_error=eye.gaussian_density(sigma))
        added = eye.ber_log10(pulse, 1.0, rj_ui=math.hypot(0.03, sigma), centre=0.0,
                              phase_error=eye.gaussian_density(0.0))
        assert convolved == pytest.approx(added, abs=0.01)


def test_phase_error_is_taken_where_the_loop_samples():
    # a phase error of a fixed 0.203125 UI (on the jitter grid) reads the
    # tilted pulse at 10 + 20 * 0.203125 mV, or 10 - 20 * 0.203125 mV early
    pulse = hand_pulse(10.0, slope_mv_per_ui=20.0)
    for sign in (1, -1):
        offset = (np.array([sign * 0.203125]), np.ones(1))
        half = (10.0 + sign * 20 * 0.203125) / 2
        expected = math.log10(0.5 * math.erfc(half / math.sqrt(2)))
        assert eye.ber_log10(pulse, 1.0, centre=0.0, phase_error=offset) == pytest.approx(
            expected, abs=0.02)


def test_garbled_phase_error_density_fails():
    for garbled in ((np.array([0.0, 0.1]), np.array([0.5, 0.6])),
                    (np.array([0.0003]), np.ones(1)),
                    (np.array([0.0, 1 / 1024]), np.array([1.5, -0.5]))):
        with pytest.raises(ValueError):
            eye.jitter_density(0.01, 0.0, garbled)


def test_height_at_1e12_of_a_clean_pulse():
    # ones at +10 mV and zeros at -10 mV with 1 mV of noise: the threshold
    # may move until Q((10 - v) / 1 mV) / 2 reaches 1e-12 on either side
    pulse = hand_pulse(20.0)
    reach = 10.0 - ndtri(1 - 2e-12)
    height, width = eye.eye_at(pulse, 1.0, centre=0.0)
    assert 1e3 * height == pytest.approx(2 * reach, abs=0.02)
    assert width == pytest.approx(1.0, abs=2 / 128)


def test_width_at_typed_in_ber():
    phase = eye.phase_axis(8)
    ber = np.array([0.5, 1e-6, 1e-13, 1e-20, 1e-20, 1e-14, 1e-10, 0.5])
    # left edge a tenth past -0.1875, right edge half past 0.1875 on log10
    left = -0.1875 - 0.125 * (1 / 7)
    right = 0.1875 + 0.125 * (2 / 4)
    assert eye.width_at(phase, ber) == pytest.approx(right - left)
    assert eye.width_at(phase, ber[::-1]) == pytest.approx(right - left)
    assert eye.width_at(phase, np.full(8, 1e-9)) == 0.0


def test_ring_noise_term_of_a_point_and_of_an_offset():
    pulse = hand_pulse(10.0, slope_mv_per_ui=20.0)
    point = eye.ring_noise_term(pulse, 1.0, 0.01, (np.zeros(1), np.ones(1)), target=1e-5,
                                centre=0.0)
    assert point == pytest.approx(0.0, abs=1e-9)
    shifted = eye.ring_noise_term(pulse, 1.0, 0.01, (np.array([0.03125]), np.ones(1)),
                                  target=1e-5, centre=0.0)
    assert shifted == pytest.approx(0.03125, abs=1e-9)
    spread = eye.ring_noise_term(pulse, 1.0, 0.01, eye.gaussian_density(0.05), target=1e-5,
                                 centre=0.0)
    assert spread > 0.1


def test_width_left_subtracts_every_term_once():
    assert eye.width_left(0.7, 0.2, 0.05, (0.04, 0.02, 0.05)) == pytest.approx(0.34)
    assert eye.width_left(0.7, 0.05, 0.2, (0.05, 0.02, 0.04)) == pytest.approx(0.34)
