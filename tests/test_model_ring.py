# ============================================================================
# test_model_ring.py  ring frequency table of the slice model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import params  # noqa: E402
from model.ring import FineResponse, RingModel, fine_response  # noqa: E402


def ring_params(table):
    return {"frequency_hz": table, "tau_s": 2.5e-9}


def stepped_table(steps):
    """4 GHz everywhere, with relative steps {(band, fine): x} up from fine + 1."""
    table = np.full((16, 1024), 4e9)
    for (band, fine), step in steps.items():
        table[band, fine + 1:] *= 1 + step
    return table


@pytest.fixture(scope="module")
def synthetic():
    return RingModel(params.synthetic()["ring"])


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_frequency_at_typed_in_codes(synthetic):
    # 4 GHz (1 + 0.04 (band - 8)) (1 + 0.0002 (fine - 256))
    assert synthetic.frequency(8, 256) == pytest.approx(4e9, rel=1e-12)
    assert synthetic.frequency(0, 0) == pytest.approx(4e9 * 0.68 * 0.9488, rel=1e-12)
    assert synthetic.frequency(15, 1023) == pytest.approx(4e9 * 1.28 * 1.1534, rel=1e-12)
    assert synthetic.frequency(9, 512) == pytest.approx(4e9 * 1.04 * 1.0512, rel=1e-12)
    assert synthetic.tau_s == 2.5e-9


def test_scale_multiplies_every_code():
    scaled = RingModel(params.synthetic()["ring"], scale=1.001)
    assert scaled.frequency(8, 256) == pytest.approx(4.004e9, rel=1e-12)
    assert np.allclose(scaled.frequency(np.array([0, 15]), np.array([0, 1023])),
                       1.001 * np.array([4e9 * 0.68 * 0.9488, 4e9 * 1.28 * 1.1534]))


def test_codes_out_of_range(synthetic):
    for band, fine in ((16, 0), (-1, 0), (0, 1024), (0, -1)):
        with pytest.raises(ValueError):
            synthetic.frequency(band, fine)


def test_table_shape_and_values():
    with pytest.raises(ValueError):
        RingModel(ring_params(np.full((16, 1023), 4e9)))
    table = np.full((16, 1024), 4e9)
    table[3, 7] = np.nan
    with pytest.raises(ValueError):
        RingModel(ring_params(table))


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def test_step_of_the_synthetic_table(synthetic):
    # largest at fine 0 of each band: 0.0002 / (1 - 0.0512)
    assert synthetic.step_pct() == pytest.approx(100 * 0.0002 / 0.9488, rel=1e-9)


def test_worst_step_in_both_orders():
    low_first = RingModel(ring_params(stepped_table({(2, 10): 0.015, (2, 900): 0.005})))
    high_first = RingModel(ring_params(stepped_table({(2, 10): 0.005, (2, 900): 0.015})))
    other_bands = RingModel(ring_params(stepped_table({(0, 500): 0.005, (15, 500): 0.015})))
    assert low_first.step_pct() == pytest.approx(1.5, rel=1e-9)
    assert high_first.step_pct() == pytest.approx(1.5, rel=1e-9)
    assert other_bands.step_pct() == pytest.approx(1.5, rel=1e-9)


def test_falling_step_counts():
    ring = RingModel(ring_params(stepped_table({(4, 300): -0.02})))
    assert ring.step_pct() == pytest.approx(2.0, rel=1e-9)


# ----------------------------------------------------------------------------
# Codes and correction
# ----------------------------------------------------------------------------

def test_code_for_a_frequency(synthetic):
    assert synthetic.code_for(4e9) == (8, 256)
    # band 9 at fine 256 is 4.16 GHz, nearer 4.1 GHz than band 8's 4.0 GHz;
    # 4.16 (1 + 0.0002 (fine - 256)) = 4.1 at fine 183.9
    assert synthetic.code_for(4.1e9) == (9, 184)


def test_corrected_meets_the_measurement(synthetic):
    corrected = synthetic.corrected(4.02e9, 8, 256)
    assert corrected.frequency(8, 256) == pytest.approx(4.02e9, rel=1e-12)
    assert corrected.frequency(3, 700) == pytest.approx(1.005 * synthetic.frequency(3, 700),
                                                        rel=1e-12)
    assert synthetic.frequency(8, 256) == pytest.approx(4e9, rel=1e-12)
    assert corrected.tau_s == synthetic.tau_s


def test_corrected_keeps_the_scale():
    scaled = RingModel(params.synthetic()["ring"], scale=0.99)
    corrected = scaled.corrected(3.97e9, 8, 256)
    assert corrected.frequency(8, 256) == pytest.approx(3.97e9, rel=1e-12)
    assert corrected.scale == 0.99


def test_corrected_rejects_a_bad_measurement(synthetic):
    for measured in (0.0, -4e9, float("nan")):
        with pytest.raises(ValueError):
            synthetic.corrected(measured, 8, 256)


def test_with_slope_meets_the_measured_ratio(synthetic):
    before = synthetic.frequency(8, 416) / synthetic.frequency(8, 400)
    sloped, factor = synthetic.with_slope(8, 400, 416, before ** 1.3)
    assert factor == pytest.approx(1.3, rel=1e-9)
    assert sloped.frequency(8, 400) == pytest.approx(synthetic.frequency(8, 400), rel=1e-12)
    assert sloped.frequency(8, 416) / sloped.frequency(8, 400) == pytest.approx(before ** 1.3,
                                                                              rel=1e-12)
    assert sloped.frequency(8, 380) < synthetic.frequency(8, 380)
    assert sloped.frequency(9, 400) == synthetic.frequency(9, 400)


def test_with_slope_downward_step(synthetic):
    before = synthetic.frequency(8, 384) / synthetic.frequency(8, 400)
    _, factor = synthetic.with_slope(8, 400, 384, before ** 0.8)
    assert factor == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), 0.999])
def test_with_slope_rejects_a_bad_ratio(synthetic, ratio):
    with pytest.raises(ValueError):
        synthetic.with_slope(8, 400, 416, ratio)


def test_with_slope_needs_two_codes(synthetic):
    with pytest.raises(ValueError):
        synthetic.with_slope(8, 400, 400, 1.001)


# ----------------------------------------------------------------------------
# Fine code response
# ----------------------------------------------------------------------------

def kick_share(immediate, tau, kick, steps=200_001):
    """Phase of a one-kick pulse by its end over its total, by quadrature of the step response."""
    time = np.linspace(0.0, kick, steps)
    frequency = 1 - (1 - immediate) * np.exp(-time / tau)
    return float(np.sum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time)) / kick)


@pytest.mark.parametrize("immediate, tau", [(0.3, 0.3e-9), (0.0, 0.5e-9), (0.9, 0.1e-9),
                                            (-0.2, 0.2e-9)])
def test_immediate_share_inverts_the_kick_share(immediate, tau):
    share = kick_share(immediate, tau, 1e-9)
    response = FineResponse(share=share, tau_s=tau, kick_s=1e-9)
    assert response.immediate == pytest.approx(immediate, abs=1e-6)
    assert response.mean_delay_s() == pytest.approx((1 - immediate) * tau, rel=1e-5)


def test_fine_response_known_answer():
    # share 0.8 with 0.3 ns over 1 ns: 1 - 0.2 / (0.3 (1 - exp(-10 / 3))) = 0.3087,
    # mean delay 0.2 / (1 - exp(-10 / 3)) ns = 0.2074 ns; a whole share is a step
    response = FineResponse(share=0.8, tau_s=0.3e-9, kick_s=1e-9)
    assert response.immediate == pytest.approx(0.30867, abs=1e-5)
    assert response.mean_delay_s() == pytest.approx(0.20740e-9, rel=1e-4)
    assert FineResponse(share=1.0, tau_s=0.3e-9, kick_s=1e-9).immediate == 1.0
    assert FineResponse(share=1.0, tau_s=0.3e-9, kick_s=1e-9).mean_delay_s() == 0.0
    doubled = FineResponse(share=0.8, tau_s=0.6e-9, kick_s=1e-9)
    assert doubled.mean_delay_s() > 1.1 * response.mean_delay_s()
    assert type(FineResponse(share=np.float64(0.8), tau_s=0.3e-9, kick_s=1e-9).share) is float


def test_fine_response_of_the_typed_in_set():
    response = fine_response(params.synthetic()["ring"])
    assert (response.share, response.tau_s, response.kick_s) == (0.8, 0.3e-9, 1e-9)
    assert math.isclose(response.immediate, 1 - 0.2 / (0.3 * (1 - math.exp(-1 / 0.3))))


def test_fine_response_missing_fails_where_required():
    ring = dict(params.synthetic()["ring"])
    del ring["fine_response"]
    assert fine_response(ring, required=False) is None
    with pytest.raises(ValueError, match="ring.fine_response is missing"):
        fine_response(ring)


@pytest.mark.parametrize("entry", [{"share": 0.8, "tau_s": 0.3e-9},
                                   {"share": 0.8, "tau_s": 0.0, "kick_s": 1e-9},
                                   {"share": float("inf"), "tau_s": 0.3e-9, "kick_s": 1e-9},
                                   {"share": "0.8", "tau_s": 0.3e-9, "kick_s": 1e-9},
                                   [0.8, 0.3e-9, 1e-9]])
def test_fine_response_garbled_fails(entry):
    with pytest.raises(ValueError):
        fine_response({"fine_response": entry})
