#!/usr/bin/env python3
# ============================================================================
# blocks.py  block runs, model fit and acquisition on the model
# ============================================================================

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import block_runs  # noqa: E402
import blocks_sims  # noqa: E402
import command  # noqa: E402
import loop_runs  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.ring import RingModel  # noqa: E402

STARTS = loop_runs.STARTS


# ----------------------------------------------------------------------------
# Acquisition
# ----------------------------------------------------------------------------

def acquisition_runs(params, workdir):
    """Training from 10% above and below with the ring's noise, to lock and 2 us on."""
    workdir = Path(workdir)
    with ThreadPoolExecutor(max_workers=len(STARTS)) as pool:
        futures = {start: pool.submit(train.train, params, workdir / f"train_{start}",
                                      start=start, tx_ppm=loop_runs.TX_PPM,
                                      simulator="verilator")
                   for start in STARTS}
        return {start: future.result() for start, future in futures.items()}


def acquisition(runs):
    """The acquisition figures of both starts; the worse start gives the rows' figures."""
    runs = [runs[start] for start in STARTS]
    figures = {}
    for start, run in zip(STARTS, runs):
        figures[f"lock_us_{start}"] = run["lock_us"]
        figures[f"freq_error_pct_{start}"] = abs(run["freq_error_pct"])
        figures[f"train_fail_{start}"] = int(run["train_fail"])
        figures[f"fail_code_{start}"] = run["fail_code"]
        figures[f"band_{start}"] = run["band"]
        figures[f"fine_{start}"] = run["integ"] / 256
        figures[f"ctle_peak_{start}"] = run["peak"]
        figures[f"phase_pp_2us_uipp_{start}"] = run.get("dither_uipp", float("nan"))
        figures[f"lock_losses_{start}"] = run["lock_losses"]
    # A start that never locks reports its run's length or the training's
    # time-out, whichever is longer, since a failed training stops early.
    figures["lock_us"] = max(run["lock_us"] if math.isfinite(run["lock_us"])
                             else max(run["end_us"], train.STOP_US) for run in runs)
    figures["locked_both"] = int(all(math.isfinite(run["lock_us"]) for run in runs))
    figures["freq_error_pct"] = max(abs(run["freq_error_pct"]) for run in runs)
    return figures


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

def loop_model_figures(params, run):
    """Latency, step sweep and BER estimate of the loop model at the trained code.

    The BER estimate takes the loop model's phase error at the logic's own
    step over the sweep's length; the tracking bench gives the same figures
    with the logic in the loop.
    """
    loop = loop_runs.tracking_loop(params, run["band"], run["fine"])
    figures = loop_model.tracking_figures(loop, params["ring"]["noise"],
                                          sj_uipp=loop_runs.SJ_UI, sj_hz=loop_runs.SJ_HZ)
    phase = loop_model.simulate(loop, [loop.step_pct()], params["ring"]["noise"])
    phase = phase[loop_model.SETTLE_CYCLES:, 0]
    figures.update(loop_runs.model_figures(params, run["peak"], phase, figures["sj_closed_uipp"]))
    return figures


def blocks(root, header, netlist, workdir, vdd, corner):
    workdir = Path(workdir)
    params, result, sims = block_runs.shared_run(root, header, netlist, workdir, vdd, corner)
    (workdir / "block_runs.txt").write_text(f"block runs of this corner: {sims}\n")
    result["ring_noise_measured"] = int(loop_runs.ring_noise(params))
    result.update(loop_runs.noise_figures(params["ring"]["noise"]))
    (workdir / "params.json").write_text(json.dumps(params) + "\n")
    result["dac_step_pct"] = RingModel(params["ring"]).step_pct()

    runs = acquisition_runs(params, workdir)
    result.update(acquisition(runs))
    (workdir / "training.json").write_text(json.dumps(
        {start: [row for row in runs[start].get("trace", [])
                 if row[0] <= runs[start]["releases_us"][0] + train.STOP_US]
         for start in STARTS}) + "\n")

    # The loop model runs at the trained code, which a start that never
    # locked does not give; its figures are then missing and their rows fail.
    result["loop_model_run"] = result["locked_both"]
    if result["locked_both"]:
        result.update(loop_model_figures(params, runs["above"]))
    else:
        print("blocks: a start never locked, so the loop model, the BER estimate and the "
              "eye at 1e-12 are not run", file=sys.stderr)
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, model fit and acquisition")
    parser.add_argument("--part", default="all",
                        choices=("all", "ring", "ring-shared", "ring-noise", "reach", "band"),
                        help="all: every block run, the model and acquisition; ring: the "
                             "ring's and the DAC's static runs alone (reach, steps, supply, "
                             "linearity); ring-shared: the same figures from the block runs "
                             "that the benches of one signoff run share; ring-noise: the "
                             "ring's runs and the noise runs; reach: the ring's reach and "
                             "steps alone; band: the band steps alone, from the clocking "
                             "block alone and the DAC's currents")
    args = parser.parse_args(argv)

    def measured(env):
        if args.part == "ring-shared":
            return block_runs.ring_shared(Path.cwd(), env["header"], env["netlist"],
                                          env["workdir"], env["vdd"], env["corner"])
        if args.part == "band":
            return block_runs.band_part(Path.cwd(), env["header"], env["netlist"],
                                        env["workdir"], env["vdd"])
        if args.part == "reach":
            return block_runs.reach_part(Path.cwd(), env["header"], env["netlist"],
                                         env["workdir"], env["vdd"])
        if args.part in ("ring", "ring-noise"):
            return block_runs.ring_part(Path.cwd(), env["header"], env["netlist"],
                                        env["workdir"], env["vdd"],
                                        noise=args.part == "ring-noise")
        return blocks(Path.cwd(), env["header"], env["netlist"], env["workdir"], env["vdd"],
                      env["corner"])

    return command.run_bench(
        "blocks", measured,
        (blocks_sims.BlockError, train.harness.HarnessError, measure.MeasureError, ValueError,
         KeyError, TypeError))


if __name__ == "__main__":
    sys.exit(main())
