# ============================================================================
# test_phase_error_ber.py  BER from the phase error's mean, rms and sinusoid
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.signal import lfilter
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loop_runs  # noqa: E402
from model import eye, params  # noqa: E402

UNIT = 62.5e-12
STEP = UNIT / 256
SLOPE = 200.0           # mV per UI of the tilted pulse
SAMPLES = 200_000
DECADE = 0.5            # agreement asked of the estimate, decades


# ----------------------------------------------------------------------------
# Known eye
# ----------------------------------------------------------------------------
# A one-UI pulse of top + SLOPE x mV at x UI from its centre, with no other
# cursor. With 1 mV of noise its clean BER is Q((top + SLOPE x) / 2) inside
# the bit and 1/2 outside, where the sample reads a neighbour. The estimate
# is held to the integral of that over a Gaussian phase of loop_runs.RJ_UI
# and the phase error's own rms about its mean, taken here by quad.

def tilted_pulse(top_mv):
    time = np.arange(-2e-9, 2e-9, STEP)
    offset = time / UNIT
    return time, 1e-3 * np.where(np.abs(offset) < 0.5, top_mv + SLOPE * offset, 0.0)


def clean_ber(top_mv, phase_ui):
    if abs(phase_ui) >= 0.5:
        return 0.5
    return ndtr(-(top_mv + SLOPE * phase_ui) / 2 / loop_runs.NOISE_MV)


def expected_log10(top_mv, mean_ui, rms_ui, sinusoid_ui=0.0):
    """log10 of E[clean BER] over mean + A sin(theta) + N(0, rms^2 + RJ^2), by quad."""
    sigma = math.hypot(rms_ui, loop_runs.RJ_UI)

    def gaussian(centre):
        def weighted(phase):
            density = math.exp(-0.5 * ((phase - centre) / sigma) ** 2) / sigma
            return density / math.sqrt(2 * math.pi) * clean_ber(top_mv, phase)

        pieces = ((-np.inf, -0.5), (-0.5, 0.5), (0.5, np.inf))
        return sum(quad(weighted, low, high, epsabs=0.0, epsrel=1e-9, limit=400)[0]
                   for low, high in pieces)

    if sinusoid_ui == 0:
        return math.log10(gaussian(mean_ui))
    total = quad(lambda angle: gaussian(mean_ui + sinusoid_ui * math.sin(angle)),
                 -math.pi / 2, math.pi / 2, epsabs=0.0, epsrel=1e-7, limit=200)[0]
    return math.log10(total / math.pi)


def ar1(count, rho, rms_ui, seed):
    """Gaussian samples of rms_ui with lag-one correlation rho."""
    drawn = np.random.default_rng(seed).standard_normal(count)
    return lfilter([math.sqrt(1 - rho ** 2) * rms_ui], [1, -rho], drawn)


def estimate(top_mv, terms):
    return loop_runs.ber_estimate(tilted_pulse(top_mv), 0.0, terms, 0.0)


def histogram_estimate(top_mv, samples):
    cells = np.round(samples / eye.JITTER_STEP).astype(np.int64)
    counts = np.bincount(cells - cells.min())
    density = ((cells.min() + np.arange(counts.size)) * eye.JITTER_STEP, counts / samples.size)
    return eye.ber_log10(tilted_pulse(top_mv), loop_runs.NOISE_MV, loop_runs.RJ_UI,
                         centre=0.0, phase_error=density)


# ----------------------------------------------------------------------------
# Gaussian phase error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rho", [0.0, 0.9])
def test_gaussian_phase_error_gives_the_integrated_ber(rho):
    # 0.06 UI rms on a pulse of 86 mV: near 1e-12, some 7 sigma out
    samples = ar1(SAMPLES, rho, 0.06, 3)
    terms = eye.phase_error_terms(samples)
    expected = expected_log10(86.0, 0.0, 0.06)
    assert -12.5 < expected < -11.0
    assert estimate(86.0, terms) == pytest.approx(expected, abs=DECADE)

    # the samples' own histogram has no tail there
    assert histogram_estimate(86.0, samples) < expected - 5


def test_mean_shift_and_its_sign():
    expected = {sign: expected_log10(86.0, sign * 0.03, 0.06) for sign in (1, -1)}
    assert expected[1] < expected[-1] - 2
    for sign in (1, -1):
        terms = eye.phase_error_terms(sign * 0.03 + ar1(SAMPLES, 0.9, 0.06, 5))
        assert terms.mean_ui == pytest.approx(sign * 0.03, abs=0.003)
        assert terms.rms_ui == pytest.approx(0.06, rel=0.03)
        assert estimate(86.0, terms) == pytest.approx(expected[sign], abs=DECADE)


def test_rms_is_taken_whole():
    # 0.03 UI rms on a pulse of 46 mV is near 1e-12; half or twice it is not
    samples = ar1(SAMPLES, 0.9, 0.03, 7)
    terms = eye.phase_error_terms(samples)
    assert terms.rms_ui == pytest.approx(0.03, rel=0.03)
    expected = expected_log10(46.0, 0.0, 0.03)
    assert -13 < expected < -11
    assert estimate(46.0, terms) == pytest.approx(expected, abs=DECADE)
    assert expected_log10(46.0, 0.0, 0.06) > expected + 5
    assert expected_log10(46.0, 0.0, 0.015) < expected - 5


# ----------------------------------------------------------------------------
# Applied SJ
# ----------------------------------------------------------------------------

def sj_run(count=SAMPLES, amplitude_ui=0.1, tracked=0.7, lag=0.8, seed=9):
    """Cycle times near 1 ns, the applied 20 MHz SJ and a phase error that follows part of it."""
    rng = np.random.default_rng(seed)
    time_s = np.cumsum(1e-9 * (1 + 1e-3 * rng.standard_normal(count)))
    angle = 2 * np.pi * 20e6 * time_s + 0.3
    applied = amplitude_ui * np.sin(angle)
    phase = 0.01 + tracked * amplitude_ui * np.sin(angle - lag) + ar1(count, 0.9, 0.03, seed)
    return time_s, applied, phase


def test_projection_recovers_the_sinusoid_and_leaves_the_residual():
    time_s, applied, phase = sj_run()
    terms = eye.phase_error_terms(phase, time_s, applied)
    assert terms.sinusoid_hz == pytest.approx(20e6, rel=1e-5)
    assert terms.sinusoid_uipp == pytest.approx(2 * 0.07, abs=0.002)
    assert terms.mean_ui == pytest.approx(0.01, abs=0.002)
    assert terms.rms_ui == pytest.approx(0.03, rel=0.03)
    assert terms.independent == pytest.approx(SAMPLES * 0.1 / 1.9, rel=0.2)

    # the sinusoid enters as its arcsine density, the rest as a Gaussian
    expected = expected_log10(60.0, 0.01, 0.03, 0.07)
    assert -14 < expected < -10
    assert estimate(60.0, terms) == pytest.approx(expected, abs=DECADE)
    assert expected_log10(60.0, 0.01, 0.03, 0.14) > expected + 2


def test_held_clock_is_the_sinusoid_alone():
    time_s, applied, _ = sj_run(count=20_000)
    terms = eye.phase_error_terms(applied, time_s, applied)
    assert terms.sinusoid_uipp == pytest.approx(0.2, rel=1e-6)
    assert terms.rms_ui < 1e-6


def test_sj_counts_once():
    time_s, applied, phase = sj_run(count=20_000)
    terms = eye.phase_error_terms(phase, time_s, applied)
    with pytest.raises(ValueError, match="carries its applied SJ"):
        loop_runs.ber_estimate(tilted_pulse(60.0), 0.0, terms, 0.2)


# ----------------------------------------------------------------------------
# Independent samples
# ----------------------------------------------------------------------------

def test_white_noise_is_independent():
    count = eye.independent_samples(np.random.default_rng(11).standard_normal(SAMPLES))
    assert 0.95 * SAMPLES <= count <= SAMPLES


@pytest.mark.parametrize("rho", [0.5, 0.9])
def test_ar1_counts_its_correlation_time(rho):
    count = eye.independent_samples(ar1(SAMPLES, rho, 1.0, 13))
    assert count == pytest.approx(SAMPLES * (1 - rho) / (1 + rho), rel=0.15)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [[], [0.01], [0.01, math.nan, 0.0], [0.0, math.inf],
                                 np.zeros((100, 2))])
def test_garbled_phase_error_fails(bad):
    with pytest.raises(ValueError):
        eye.phase_error_terms(bad)
    with pytest.raises(ValueError):
        eye.independent_samples(bad)


def test_mismatched_or_garbled_sj_fails():
    time_s, applied, phase = sj_run(count=4000)
    for arguments in ((phase, time_s, None), (phase, None, applied),
                      (phase, time_s[:-1], applied[:-1]), (phase[:-1], time_s[:-1], applied),
                      (phase, time_s[::-1], applied),
                      (phase, time_s, np.zeros(phase.size)),
                      (phase, time_s, applied + 0.02 * np.random.default_rng(1).standard_normal(
                          phase.size)),
                      (phase, time_s, np.where(np.arange(phase.size) == 9, math.nan, applied))):
        with pytest.raises(ValueError):
            eye.phase_error_terms(*arguments)


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------

def test_model_figures_print_the_independent_samples():
    phase_error = 0.004 + ar1(20_000, 0.9, 0.02, 17)
    figures = loop_runs.model_figures(params.synthetic(), 6, phase_error, 0.1)
    assert figures["ber_independent_samples"] == pytest.approx(20_000 * 0.1 / 1.9, rel=0.25)
    assert figures["ber_phase_error_rms_ui"] == pytest.approx(0.02, rel=0.05)
    assert figures["ber_phase_error_mean_ui"] == pytest.approx(0.004, abs=0.003)
    assert figures["ber_log10"] > figures["ber_log10_no_sj"]
    assert figures["width_ring_term_ui"] > 0
