# ============================================================================
# test_model_ring.py  ring frequency table of the slice model
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import params  # noqa: E402
from model.ring import RingModel  # noqa: E402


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
