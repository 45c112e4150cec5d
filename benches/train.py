#!/usr/bin/env python3
# ============================================================================
# train.py  training of rx_logic on the slice model
# ============================================================================

import argparse
import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402

# ----------------------------------------------------------------------------
# Training constants
# ----------------------------------------------------------------------------

STOP_US = 60.0          # from reset release
RUN_US = 2.0            # kept after locked rises, for the averages
FAIL_US = 1.0           # kept after train_fail rises
CYCLES_FILE = "cycles.npz"

FIGURES = ["band", "fine", "integ", "frac", "peak", "gain", "phase_ui", "lock_us",
           "freq_error_pct", "freq_offset_pct", "dither_uipp", "train_fail", "fail_code",
           "flag_end", "flag_timeout", "fine_searched", "lock_losses", "ring_scale", "end_us"]


# ----------------------------------------------------------------------------
# Training
# ----------------------------------------------------------------------------

def params_file(params, workdir):
    """A path for the case: None keeps the typed-in set, a dict is written out."""
    if params is None or isinstance(params, (str, Path)):
        return None if params is None else str(Path(params).resolve())
    path = Path(workdir) / "params.json"
    path.write_text(json.dumps(params))
    return str(path.resolve())


def summary(result):
    """The training figures of a harness result; unmeasured times are inf."""
    locked = result.get("lock_us") is not None
    frequency = result.get("freq_error_pct")
    if frequency is None or not math.isfinite(frequency):
        frequency = math.inf
    figures = {
        "band":            result.get("band"),
        "fine":            result.get("fine"),
        "integ":           result.get("integ"),
        "frac":            result.get("frac"),
        "peak":            result.get("peak"),
        "gain":            result.get("gain"),
        "phase_ui":        result.get("phase_ui"),
        "lock_us":         result["lock_us"] if locked else math.inf,
        "freq_error_pct":  frequency,
        "freq_offset_pct": result.get("freq_offset_pct"),
        "dither_uipp":     result.get("dither_uipp"),
        "train_fail":      result.get("train_fail"),
        "fail_code":       result.get("fail_code"),
        "flag_end":        result.get("flag_end"),
        "flag_timeout":    result.get("flag_timeout"),
        "fine_searched":   result.get("fine_searched"),
        "ring_scale":      result.get("ring_scale"),
        "end_us":          result.get("end_us"),
        "locked":          result.get("locked"),
        "lock_losses":     len([time for time in result.get("lock_falls_us", [])
                                if locked and time > result["lock_rises_us"][0]]),
        "trace":           result.get("trace", []),
    }
    for name in ("measure_from", "measure_start_us", "measure_start_ps", "measure_cycles",
                 "states", "releases_us", "lock_rises_us", "lock_falls_us"):
        if name in result:
            figures[name] = result[name]
    return figures


def train(params, workdir, *, start="above", tx_ppm=300.0, stop_us=STOP_US, run_us=RUN_US,
          anchor=None, fine_step_pct=None, trace_length_scale=None, offsets_mv=None,
          noise_mv=1.0, seed=1, rtl=None, ring_noise=True, measure_cycles=None,
          sj_uipp=None, sj_hz=None, simulator="icarus"):
    """One training of rx_logic on the model, from 10% above or below the target.

    start "measured" keeps the ring table as measured, which is how the lane
    trains.
    params is a parameter file, a parameter dict or None for model.params.synthetic().
    lock_us and freq_error_pct are inf when locked never rose or the ring never ran.
    ring_noise false runs the ring without the parameter set's noise entry.
    measure_cycles runs that many clk1g cycles from lock (see harness
    Bench.measured) and keeps every cycle in cycles.npz of workdir.
    sj_uipp and sj_hz put the far end's sinusoidal jitter on the data, UI
    peak to peak and Hz; none is the default.
    simulator names the logic simulator, "icarus" or "verilator". The two
    give the same cycles, and Verilator runs a long training faster.
    """
    if start not in harness.START_ANCHOR and start != "measured" and anchor is None:
        raise ValueError(f"start must be 'above', 'below' or 'measured', not {start!r}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    model = {"start": start, "tx_ppm": tx_ppm, "noise_mv": noise_mv, "seed": seed,
             "ring_noise": bool(ring_noise)}
    if anchor is not None:
        model["anchor"] = anchor
    if fine_step_pct is not None:
        model["fine_step_pct"] = fine_step_pct
    if trace_length_scale is not None:
        model["trace_length_scale"] = trace_length_scale
    if offsets_mv is not None:
        model["offsets_mv"] = list(offsets_mv)
    if sj_uipp is not None:
        if not (math.isfinite(sj_uipp) and sj_uipp >= 0):
            raise ValueError(f"SJ amplitude must be finite and not negative, not {sj_uipp!r}")
        model["sj_uipp"] = float(sj_uipp)
    if sj_hz is not None:
        if not (math.isfinite(sj_hz) and sj_hz > 0):
            raise ValueError(f"SJ frequency must be positive, not {sj_hz!r}")
        model["sj_hz"] = float(sj_hz)
    case = {"name": f"train_{start}", "params": params_file(params, workdir), "model": model,
            "stop": {"max_us": stop_us, "after_lock_us": run_us, "after_fail_us": FAIL_US}}
    if measure_cycles is not None:
        case["stop"]["measure_cycles"] = int(measure_cycles)
        case["cycles_file"] = str((workdir / CYCLES_FILE).resolve())

    began = time.monotonic()
    result = harness.simulate(case, workdir, rtl=rtl, simulator=simulator)
    figures = summary(result)
    figures["wall_s"] = time.monotonic() - began
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="train rx_logic on the slice model")
    parser.add_argument("params", help="params.json of a corner, or 'synthetic'")
    parser.add_argument("workdir")
    parser.add_argument("--start", choices=sorted(harness.START_ANCHOR), default="above")
    parser.add_argument("--tx-ppm", type=float, default=300.0)
    parser.add_argument("--trace", help="write the trace as JSON to this file")
    parser.add_argument("--simulator", choices=sorted(harness.BUILD_ARGS), default="icarus")
    args = parser.parse_args(argv)

    params = None if args.params == "synthetic" else args.params
    try:
        result = train(params, args.workdir, start=args.start, tx_ppm=args.tx_ppm,
                       simulator=args.simulator)
    except harness.HarnessError as error:
        print(f"training could not run: {error}", file=sys.stderr)
        return 1
    for name in FIGURES + ["wall_s"]:
        print(f"{name} = {harness.figure_text(result[name])}")
    if args.trace:
        Path(args.trace).write_text(json.dumps(result["trace"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
