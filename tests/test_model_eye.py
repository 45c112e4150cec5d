# ============================================================================
# test_model_eye.py  known answers for the pulse, eye and BER model
# ============================================================================

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.special import erfc

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel, eye, params  # noqa: E402

UNIT = 62.5e-12
STEP = UNIT / 256


def q_function(x):
    return 0.5 * erfc(x / math.sqrt(2))


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

def flat_params(zin_ohm=100.0):
    """Synthetic set with a CTLE of exactly 1 and a resistive input."""
    flat = copy.deepcopy(params.synthetic())
    points = len(flat["frontend"]["frequency_hz"])
    for code in flat["frontend"]["transfer"]:
        flat["frontend"]["transfer"][code] = [[1.0, 0.0]] * points
    flat["frontend"]["zin_ohm"] = [[zin_ohm, 0.0]] * points
    return flat


@pytest.fixture(scope="module")
def short_trace():
    """1 mm of nearly lossless 50 ohm line per leg, 6.5 ps of delay."""
    return channel.Trace(length=1e-3, loss_tangent=1e-9, width=1.0, thickness=1.0)


def hand_pulse(top_mv, slope_mv_per_ui=0.0, post_mv=0.0):
    """One UI wide pulse centred at time 0, with a tilt and a one-UI post-cursor."""
    time = np.arange(-2e-9, 2e-9, STEP)
    offset = time / UNIT
    volts = np.where(np.abs(offset) < 0.5, top_mv + slope_mv_per_ui * offset, 0.0)
    volts += np.where(np.abs(offset - 1) < 0.5, post_mv, 0.0)
    return time, 1e-3 * volts


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def test_matched_pulse_height_is_half_the_open_circuit_swing(short_trace):
    # 1.6 V open circuit over 100 ohm into 100 ohm: 1.6 * 100 / 200 = 0.8 V
    pulse = eye.pulse_response(flat_params(), 6, trace=short_trace)
    assert pulse[1].max() == pytest.approx(0.800, abs=0.004)
    # a flat top peaks at its end: one UI and the 6.5 ps of line after the launch
    assert eye.cursor(pulse) == pytest.approx(UNIT + 6.5e-12, abs=4e-12)
    # half-height centre: the ramp's middle, half a UI, the line and the 5 ps
    # of 100 fF at the TX pad against 50 ohm
    assert eye.pulse_centre(pulse) == pytest.approx(12.5e-12 + 0.5 * UNIT + 6.5e-12 + 5e-12,
                                                    abs=2e-12)


def test_low_input_impedance_divides_a_run_of_ones(short_trace):
    # 0.8 V open circuit over 100 ohm into 50 ohm: 0.8 * 50 / 150 = 0.2667 V
    pulse = eye.pulse_response(flat_params(50.0), 6, trace=short_trace)
    wave = eye.waveform(pulse, [1] * 20, [15 * UNIT])
    assert wave[0] == pytest.approx(0.2667, abs=0.002)


def test_chain_matches_mixed_mode_sdd21(monkeypatch):
    # with no TX pad, source and load of 100 ohm: V_pad / V_source = Sdd21 / 2
    monkeypatch.setattr(eye, "TX_PAD", 0.0)
    trace = channel.default_trace()
    _, frequency = eye.grid()
    transfer = eye.pad_transfer(flat_params(), trace)
    pick = np.searchsorted(frequency, [0.5e9, 4e9, 8e9, 16e9])
    sdd21 = channel.mixed_mode(channel.differential(trace, frequency[pick])).s[:, 1, 0]
    assert np.allclose(transfer[pick], sdd21 / 2, rtol=1e-3, atol=1e-5)
    assert -20 * math.log10(abs(sdd21[2])) == pytest.approx(15.0, abs=0.1)


def test_ctle_code_scales_the_pulse(short_trace):
    doubled = flat_params()
    points = len(doubled["frontend"]["frequency_hz"])
    doubled["frontend"]["transfer"]["3"] = [[-2.0, 0.0]] * points
    pulse = eye.pulse_response(doubled, 3, trace=short_trace)
    assert pulse[1].min() == pytest.approx(-1.600, abs=0.008)


def test_long_run_of_ones_settles_at_half_the_pulse(short_trace):
    pulse = eye.pulse_response(flat_params(), 6, trace=short_trace)
    wave = eye.waveform(pulse, [1] * 20, [15 * UNIT])
    assert wave[0] == pytest.approx(0.400, abs=0.002)


def test_clean_channel_eye_is_open_about_one_ui(short_trace):
    pulse = eye.pulse_response(flat_params(), 6, trace=short_trace)
    phase, opening = eye.eye(pulse, eye.measure.prbs7(127))
    height, width, best = eye.eye_height_width(phase, opening)
    assert height == pytest.approx(0.800, abs=0.006)
    assert width >= 0.95


def test_default_trace_loses_height_and_peaking_wins_it_back():
    synthetic = params.synthetic()
    pad = eye.pad_transfer(synthetic)
    heights = []
    for code in (0, 6):
        pulse = eye.pulse_response(synthetic, code, pad=pad)
        phase, opening = eye.eye(pulse, eye.measure.prbs7(127))
        heights.append(eye.eye_height_width(phase, opening)[0])
        # flight delay 1.60 ns, plus the bit's own centre
        assert 1.6e-9 < eye.cursor(pulse) < 1.8e-9
    assert heights[0] < 0.05 < 0.25 < heights[1] < 0.8


# ----------------------------------------------------------------------------
# Eye against hand-made pulses
# ----------------------------------------------------------------------------

def test_eye_height_is_main_less_twice_the_post_cursor():
    # ones lowest with a zero before: 10/2 - 2/2 = 4 mV; zeros highest: -4 mV
    pulse = hand_pulse(10.0, post_mv=2.0)
    phase, opening = eye.eye(pulse, eye.measure.prbs7(127), centre=0.0)
    height, width, best = eye.eye_height_width(phase, opening)
    assert height == pytest.approx(8e-3, abs=1e-5)
    assert width == pytest.approx(1.0, abs=0.02)


def test_eye_width_of_a_narrow_pulse():
    # open only where the pulse is: 0.5 UI wide
    time = np.arange(-2e-9, 2e-9, STEP)
    volts = np.where(np.abs(time) < 0.25 * UNIT, 10e-3, 0.0)
    phase, opening = eye.eye((time, volts), eye.measure.prbs7(127), centre=0.0)
    height, width, best = eye.eye_height_width(phase, opening)
    assert height == pytest.approx(10e-3, abs=1e-5)
    assert width == pytest.approx(0.5, abs=0.02)
    assert best == pytest.approx(0.0, abs=0.02)


def test_eye_needs_ones_and_zeros():
    with pytest.raises(ValueError):
        eye.eye(hand_pulse(10.0), [1] * 16, centre=0.0)


# ----------------------------------------------------------------------------
# Statistical eye
# ----------------------------------------------------------------------------

def test_clean_pulse_ber_is_the_noise_tail():
    # 10 mV pulse, 1 mV noise: Q(5) = 0.5 erfc(5 / sqrt 2) = 2.8665e-7
    pulse = hand_pulse(10.0)
    _, ber = eye.statistical_eye(pulse, 1.0, centre=0.0)
    assert np.max(ber) == pytest.approx(2.8665e-7, rel=0.01)
    assert eye.ber_log10(pulse, 1.0, centre=0.0) == pytest.approx(-6.5426, abs=0.005)


def test_post_cursor_splits_the_ber():
    # levels 5 +- 1 mV: (Q(6) + Q(4)) / 2 = 1.5836e-5
    _, ber = eye.statistical_eye(hand_pulse(10.0, post_mv=2.0), 1.0, centre=0.0)
    assert np.max(ber) == pytest.approx(1.5836e-5, rel=0.01)


def test_random_jitter_on_a_tilted_pulse():
    # main cursor 10 + 20 phase mV: Q(5 + 10 phase), and over Gaussian jitter
    # of 0.05 UI, E[Q(a + b x)] = Q(a / sqrt(1 + b^2 s^2)) = Q(a / sqrt(1.25))
    pulse = hand_pulse(10.0, slope_mv_per_ui=20.0)
    phase, ber = eye.statistical_eye(pulse, 1.0, rj_ui=0.05, centre=0.0)
    middle = np.argmin(np.abs(phase))
    expected = q_function((5 + 10 * phase[middle]) / math.sqrt(1.25))
    assert ber[middle] == pytest.approx(expected, rel=0.03)


def test_sinusoidal_jitter_is_peak_to_peak():
    pulse = hand_pulse(10.0, slope_mv_per_ui=20.0)
    phase, ber = eye.statistical_eye(pulse, 1.0, sj_ui=0.2, centre=0.0)
    middle = np.argmin(np.abs(phase))
    expected = quad(lambda angle: q_function(5 + 10 * (phase[middle] + 0.1 * math.sin(angle))),
                    -math.pi / 2, math.pi / 2)[0] / math.pi
    assert ber[middle] == pytest.approx(expected, rel=0.03)


def test_jitter_past_the_bit_edge_errs_half_the_time():
    # SJ of 0.6 UIpp at phase x: outside for |x + 0.3 sin| > 0.5
    pulse = hand_pulse(10.0)
    phase, ber = eye.statistical_eye(pulse, 1.0, sj_ui=0.6, phases=256, centre=0.0)
    index = np.argmin(np.abs(phase - 0.3))
    outside = (math.pi / 2 - math.asin((0.5 - phase[index]) / 0.3)) / math.pi
    assert ber[index] == pytest.approx(0.5 * outside, rel=0.05)


def test_statistical_eye_rejects_no_noise():
    with pytest.raises(ValueError):
        eye.statistical_eye(hand_pulse(10.0), 0.0, centre=0.0)


def test_ber_floor():
    assert eye.ber_log10(hand_pulse(100.0), 1.0, centre=0.0) == -40.0
