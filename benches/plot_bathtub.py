#!/usr/bin/env python3
# ============================================================================
# plot_bathtub.py  statistical bathtub of the model at one corner
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from loop_runs import NOISE_MV, RJ_UI, SJ_UI  # noqa: E402  the stretch row's noise and jitter
from model import eye  # noqa: E402
from model import params as model_params  # noqa: E402

PHASES = 128
FLOOR_LOG10 = -40.0
TARGET_LOG10 = -12.0


def bathtub(params, peak, noise_mv=NOISE_MV, rj_ui=RJ_UI, sj_ui=SJ_UI, phase_error=None):
    """(phase in UI from the eye centre, log10 BER) with the given noise and jitter.

    phase_error is a density of the loop's phase error against the eye centre, or None.
    """
    pulse = eye.pulse_response(params, peak)
    centre = eye.eye_centre(pulse, eye.measure.prbs7(127))
    phase, ber = eye.statistical_eye(pulse, noise_mv, rj_ui, sj_ui, PHASES, centre,
                                     phase_error=phase_error)
    return phase, np.maximum(np.log10(np.maximum(ber, 1e-300)), FLOOR_LOG10)


def load_phase_error(path):
    """Terms and density of the phase-error samples (UI) that the tracking bench keeps."""
    try:
        with np.load(path) as kept:
            samples = kept["phase_ui"]
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"no phase-error samples in {path}: {error}") from None
    terms = eye.phase_error_terms(samples)
    return terms, eye.phase_error_density(terms)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub plot of the model")
    parser.add_argument("params", type=Path, help="params_corrected.json of a lane run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--peak", type=int, required=True, help="trained peaking code")
    parser.add_argument("--phase-error", type=Path,
                        help="phase_error.npz of a tracking run, the loop's measured phase error")
    parser.add_argument("--title", default="Bathtub of the model")
    args = parser.parse_args(argv)
    try:
        params = model_params.load(args.params)
        if not 0 <= args.peak <= 15:
            raise ValueError(f"peaking code {args.peak} is outside 0 to 15")
        measured = None if args.phase_error is None else load_phase_error(args.phase_error)
        clean = bathtub(params, args.peak, sj_ui=0.0)
        jittered = bathtub(params, args.peak)
        looped = None if measured is None else bathtub(params, args.peak, phase_error=measured[1])
    except (OSError, ValueError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    width = eye.width_at(clean[0], 10 ** clean[1], 10 ** TARGET_LOG10)

    # curves
    figure, axes = plt.subplots(figsize=(6.5, 3.8))
    axes.plot(*clean, color="tab:blue", linewidth=1.0,
              label=f"{NOISE_MV:g} mVrms noise, {RJ_UI:g} UIrms RJ: {width:.3f} UI at 1e-12")
    axes.plot(*jittered, color="tab:red", linewidth=1.0, label=f"and {SJ_UI:g} UIpp SJ")
    if looped is not None:
        axes.plot(*looped, color="tab:purple", linewidth=1.0,
                  label=f"and the loop's phase error, {measured[0].mean_ui:+.3f} UI mean, "
                        f"{measured[0].rms_ui:.3f} UIrms Gaussian")
        axes.axvline(0.0, color="grey", linewidth=0.6)

    # frame
    axes.axhline(TARGET_LOG10, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 BER (estimate, floor at -40)")
    axes.set_ylim(FLOOR_LOG10 - 1, 0.5)
    axes.grid(alpha=0.3)
    axes.legend(loc="center", fontsize=8)
    axes.set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
