#!/usr/bin/env python3
# ============================================================================
# tracking.py  phase error and jitter tolerance of the logic on the model
# ============================================================================

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import block_runs  # noqa: E402
import blocks_sims  # noqa: E402
import command  # noqa: E402
import jitter_tolerance  # noqa: E402
import loop_runs  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402

JTOL_HZ = 20e6          # the jitter tolerance's one frequency
JTOL_FILE = "jtol_20mhz.json"
WORKERS = 2


# ----------------------------------------------------------------------------
# Tracking runs
# ----------------------------------------------------------------------------

def tracking_runs(params, workdir):
    """The tracking run from 10% above with the ring's noise and the noiseless dither run."""
    workdir = Path(workdir)
    cycles = loop_runs.UPDATE_CYCLES
    jobs = {
        "track": lambda: train.train(params, workdir / "train_track", start="above",
                                     tx_ppm=loop_runs.TX_PPM,
                                     measure_cycles=loop_runs.TRACK_UPDATES * cycles,
                                     simulator="verilator"),
        "quiet": lambda: train.train(params, workdir / "train_quiet", start="above",
                                     tx_ppm=loop_runs.TX_PPM, ring_noise=False,
                                     measure_cycles=loop_runs.DITHER_UPDATES * cycles,
                                     simulator="verilator"),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------------
# Jitter tolerance
# ----------------------------------------------------------------------------

def jtol_figures(params, workdir, no_sj_log10):
    """The SJ amplitude at 20 MHz that holds the BER estimate at 1e-12, from tracking runs.

    The tracking run without SJ is the search's first point: where it
    misses, no amplitude can meet the limit, no run is made and the figure
    is 0 with jtol_20mhz_met 0.
    """
    try:
        found = jitter_tolerance.measure(params, Path(workdir) / "jtol_20mhz", JTOL_HZ,
                                         known={0.0: no_sj_log10})
    except jitter_tolerance.JitterToleranceError as error:
        raise ValueError(f"jitter tolerance: {error}") from error
    (Path(workdir) / JTOL_FILE).write_text(json.dumps(found) + "\n")
    figure = found["tolerance_uipp"] if found["met"] else found["upper_bound_uipp"]
    return {"jtol_20mhz_uipp":           figure,
            "jtol_20mhz_met":            found["met"],
            "jtol_20mhz_beyond_bracket": found["beyond_bracket"],
            "jtol_20mhz_runs":           found["runs"],
            "jtol_20mhz_updates":        found["updates"],
            "cpu_jtol_s":                found["cpu_s"]}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def tracking(root, header, netlist, workdir, vdd, corner):
    workdir = Path(workdir)
    params, blocks, sims = block_runs.shared_run(root, header, netlist, workdir, vdd, corner)
    (workdir / "block_runs.txt").write_text(f"block runs of this corner: {sims}\n")
    result = {"ring_noise_measured": int(loop_runs.ring_noise(params))}
    result.update(loop_runs.noise_figures(params["ring"]["noise"]))
    result["cpu_blocks_s"] = blocks["cpu_blocks_s"]
    (workdir / "params.json").write_text(json.dumps(params) + "\n")

    runs = tracking_runs(params, workdir)
    track, phase_error = loop_runs.tracking_run_figures(runs["track"], workdir / "train_track")
    result.update(track)
    result.update({"lock_us": runs["track"]["lock_us"], "band": runs["track"]["band"],
                   "fine": runs["track"]["integ"] / 256, "ctle_peak": runs["track"]["peak"]})
    result.update(loop_runs.dither_figures(runs["quiet"], workdir / "train_quiet"))
    np.savez_compressed(workdir / loop_runs.PHASE_ERROR_FILE, phase_ui=phase_error,
                        source=f"tracking bench at {corner}: model and logic, tracking run from "
                               f"10% above, every clk1g cycle from {runs['track']['measure_from']}")
    loop = loop_runs.loop_figures(params, runs["track"])
    result.update(loop)
    result.update(loop_runs.model_figures(params, runs["track"]["peak"], phase_error,
                                          loop["sj_closed_uipp"]))
    result.update(jtol_figures(params, workdir, result["ber_log10_no_sj"]))
    return result


def main(argv=None):
    argparse.ArgumentParser(description="phase error and jitter tolerance of the logic on "
                                        "the model").parse_args(argv)
    return command.run_bench(
        "tracking",
        lambda env: tracking(Path.cwd(), env["header"], env["netlist"], env["workdir"],
                             env["vdd"], env["corner"]),
        (blocks_sims.BlockError, train.harness.HarnessError, measure.MeasureError, ValueError,
         KeyError, TypeError))


if __name__ == "__main__":
    sys.exit(main())
