# ============================================================================
# test_plot_bathtub.py  bathtub of the model
# ============================================================================

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import plot_bathtub  # noqa: E402
from model import eye  # noqa: E402
from model import params as model_params  # noqa: E402


def test_jitter_narrows_the_bathtub():
    params = model_params.synthetic()
    phase, clean = plot_bathtub.bathtub(params, 8, rj_ui=0.0, sj_ui=0.0)
    _, jittered = plot_bathtub.bathtub(params, 8)
    assert len(phase) == plot_bathtub.PHASES
    assert np.count_nonzero(jittered < -12) < np.count_nonzero(clean < -12)


def test_missing_or_garbled_params_fail(tmp_path):
    assert plot_bathtub.main([str(tmp_path / "none.json"), str(tmp_path / "a.png"),
                              "--peak", "3"]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"corner": "tt"}))
    assert plot_bathtub.main([str(garbled), str(tmp_path / "b.png"), "--peak", "3"]) == 1
    assert not (tmp_path / "b.png").exists()


def test_peak_out_of_range_fails(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(model_params.synthetic()))
    assert plot_bathtub.main([str(good), str(tmp_path / "c.png"), "--peak", "16"]) == 1


def test_phase_error_narrows_it_further():
    params = model_params.synthetic()
    _, jittered = plot_bathtub.bathtub(params, 8)
    spread = eye.gaussian_density(0.05)
    _, looped = plot_bathtub.bathtub(params, 8, phase_error=spread)
    assert np.count_nonzero(looped < -12) < np.count_nonzero(jittered < -12)


def test_phase_error_file(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(model_params.synthetic()))
    samples = tmp_path / "phase_error.npz"
    np.savez(samples, phase_ui=np.random.default_rng(2).normal(0.01, 0.02, 5000))
    terms, density = plot_bathtub.load_phase_error(samples)
    assert terms.mean_ui == pytest.approx(0.01, abs=0.001)
    assert terms.rms_ui == pytest.approx(0.02, rel=0.03)
    assert np.sum(density[0] * density[1]) == pytest.approx(0.01, abs=1 / 1024)
    assert plot_bathtub.main([str(good), str(tmp_path / "d.png"), "--peak", "8",
                              "--phase-error", str(samples)]) == 0
    assert (tmp_path / "d.png").stat().st_size > 0
    garbled = tmp_path / "garbled.npz"
    np.savez(garbled, other=np.zeros(3))
    for path in (garbled, tmp_path / "none.npz"):
        assert plot_bathtub.main([str(good), str(tmp_path / "e.png"), "--peak", "8",
                                  "--phase-error", str(path)]) == 1
    assert not (tmp_path / "e.png").exists()
