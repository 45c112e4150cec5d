#!/usr/bin/env python3
# ============================================================================
# blocks.py  block runs, model and training on the model
# ============================================================================

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks_sims  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model.ring import RingModel  # noqa: E402

# ----------------------------------------------------------------------------
# Acquisition and noise conditions
# ----------------------------------------------------------------------------

TX_PPM = 300.0
STARTS = ("above", "below")
NOISE_MV = 1.0          # input noise, rms
RJ_UI = 0.01            # random jitter, rms
SJ_UI = 0.2             # sinusoidal jitter, peak to peak
SJ_HZ = 20e6
EYE_BITS = 127


def acquisition(params, workdir):
    """Training from 10% above and below; the worse start gives the figures."""
    with ThreadPoolExecutor(max_workers=len(STARTS)) as pool:
        runs = list(pool.map(lambda start: train.train(params, Path(workdir) / f"train_{start}",
                                                       start=start, tx_ppm=TX_PPM), STARTS))
    figures = {}
    for start, run in zip(STARTS, runs):
        figures[f"lock_us_{start}"] = run["lock_us"]
        figures[f"freq_error_pct_{start}"] = abs(run["freq_error_pct"])
        figures[f"train_fail_{start}"] = int(run["train_fail"])
        figures[f"fail_code_{start}"] = run["fail_code"]
        figures[f"band_{start}"] = run["band"]
        figures[f"fine_{start}"] = run["integ"] / 256
        figures[f"ctle_peak_{start}"] = run["peak"]
        figures[f"dither_uipp_{start}"] = run.get("dither_uipp", float("nan"))
    # A start that never locks reports the length of its run, past the limit.
    figures["lock_us"] = max(min(run["lock_us"], run["end_us"]) for run in runs)
    figures["locked_both"] = int(all(math.isfinite(run["lock_us"]) for run in runs))
    figures["freq_error_pct"] = max(abs(run["freq_error_pct"]) for run in runs)
    return figures, runs


def model_figures(params, peak):
    """Model eye over one PRBS7 period and the BER estimate at the trained code."""
    pulse = eye_model.pulse_response(params, peak)
    phase, opening = eye_model.eye(pulse, measure.prbs7(EYE_BITS, 0x7F))
    height, width, _ = eye_model.eye_height_width(phase, opening)
    ber = eye_model.ber_log10(pulse, noise_mv=NOISE_MV, rj_ui=RJ_UI, sj_ui=SJ_UI)
    return {"model_eye_height_mv": 1e3 * height, "model_eye_width_ui": width,
            "ber_log10": ber, "ber_noise_mv": NOISE_MV, "ber_rj_ui": RJ_UI,
            "ber_sj_uipp": SJ_UI, "ber_sj_mhz": SJ_HZ / 1e6}


def blocks(root, header, netlist, workdir, vdd, corner):
    workdir = Path(workdir)
    params, result = blocks_sims.run(root, header, netlist, workdir / "sims", vdd, corner)
    (workdir / "params.json").write_text(json.dumps(params) + "\n")
    result["dac_step_pct"] = RingModel(params["ring"]).step_pct()

    figures, runs = acquisition(params, workdir)
    result.update(figures)
    (workdir / "training.json").write_text(json.dumps(
        {start: run.get("trace", []) for start, run in zip(STARTS, runs)}) + "\n")
    result.update(model_figures(params, runs[0]["peak"]))
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    argparse.ArgumentParser(description="block runs, model and training").parse_args(argv)
    clock = command.CpuClock()
    try:
        env = command.environment()
        result = blocks(Path.cwd(), env["header"], env["netlist"], env["workdir"], env["vdd"],
                        env["corner"])
    except command.CommandError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 2
    except (blocks_sims.BlockError, train.harness.HarnessError, measure.MeasureError,
            ValueError, KeyError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    result["cpu_seconds"] = clock.seconds()
    command.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
