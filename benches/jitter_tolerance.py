#!/usr/bin/env python3
# ============================================================================
# jitter_tolerance.py  SJ amplitude that holds the BER estimate
# ============================================================================

import argparse
import json
import math
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import command  # noqa: E402
import loop_runs  # noqa: E402
import train  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import params as model_params  # noqa: E402

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

LIMIT_LOG10 = -12.0
BRACKET_UIPP = (0.1, 0.4, 1.6)
REFINE_POINTS = (3, 2)          # runs of each bisection round after the bracket
WORKERS = 3
UPDATES = 20_000                # after lock, each run; 20 periods at 1 MHz
FREQUENCIES_MHZ = (1, 4, 10, 20, 40)
RESULT_FILE = "jitter_tolerance.json"
SJ_CHECK = 0.02                 # the recorded SJ's peak against the amplitude asked for


class JitterToleranceError(RuntimeError):
    pass


class NoAmplitudeMet(JitterToleranceError):
    """No amplitude tried kept the estimate at the limit; the least one tried bounds it."""

    def __init__(self, upper_bound_uipp, points):
        self.upper_bound_uipp = float(upper_bound_uipp)
        self.points = sorted(points.items())
        super().__init__(f"no SJ amplitude tried meets the BER limit; the tolerance lies below "
                         f"{self.upper_bound_uipp:g} UIpp")


def crossing(points, limit_log10=LIMIT_LOG10):
    """(largest amplitude met below the least one missed, that least one missed); None if none."""
    missed = [amplitude for amplitude, ber in points.items() if ber > limit_log10]
    least_missed = min(missed) if missed else None
    met = [amplitude for amplitude, ber in points.items()
           if ber <= limit_log10 and (least_missed is None or amplitude < least_missed)]
    return (max(met) if met else None), least_missed


def between(low, high, count, ratio):
    """count amplitudes evenly spaced on a log scale strictly between low and high.

    From a low of zero they step down from high by the bracket's ratio.
    """
    if low > 0:
        steps = np.arange(1, count + 1) / (count + 1)
        return [float(low * (high / low) ** step) for step in steps]
    return [float(high / ratio ** step) for step in range(count, 0, -1)]


def search(evaluate, bracket=BRACKET_UIPP, refine=REFINE_POINTS, workers=WORKERS,
           limit_log10=LIMIT_LOG10, known=None):
    """Largest SJ amplitude (UIpp) whose log10 BER from evaluate stays at or below the limit.

    The bracket's amplitudes run first, then each round of refine puts its
    count of amplitudes between the largest one met and the least one
    missed, on a log scale. Each round's runs go in parallel. known holds
    amplitudes already measured, such as a run without SJ. Where they miss
    at or below the bracket's least amplitude, the bracket is not run, and
    the search ends if none of them below the miss met. Where
    no amplitude tried meets the limit, NoAmplitudeMet carries the least one
    tried as an upper bound. Where every one met, the result is the largest
    tried and beyond_bracket is set.
    """
    bracket = sorted(float(amplitude) for amplitude in bracket)
    if len(bracket) < 2 or bracket[0] <= 0:
        raise ValueError(f"the bracket needs two or more positive amplitudes, not {bracket!r}")
    ratio = (bracket[-1] / bracket[0]) ** (1 / (len(bracket) - 1))
    points = {}
    for amplitude, ber in (known or {}).items():
        points[float(amplitude)] = checked(amplitude, ber)
    runs = 0

    def measure(amplitudes):
        nonlocal runs
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(amplitudes)))) as pool:
            results = list(pool.map(evaluate, amplitudes))
        runs += len(amplitudes)
        for amplitude, ber in zip(amplitudes, results):
            points[amplitude] = checked(amplitude, ber)

    def stop():
        return NoAmplitudeMet(min(points), points)

    low, high = crossing(points, limit_log10)
    if high is None or high > bracket[0]:
        measure([amplitude for amplitude in bracket if amplitude not in points])
    elif low is None:
        raise stop()
    for count in refine:
        low, high = crossing(points, limit_log10)
        if low is None:
            raise stop()
        if high is None:
            break
        measure(between(low, high, count, ratio))

    low, high = crossing(points, limit_log10)
    if low is None:
        raise stop()
    return {"tolerance_uipp": low, "missed_uipp": high, "beyond_bracket": high is None,
            "runs": runs, "points": sorted(points.items())}


def checked(amplitude, ber):
    if isinstance(ber, bool) or not isinstance(ber, (int, float, np.floating)):
        raise JitterToleranceError(f"the run at {amplitude:g} UIpp gave no BER estimate: {ber!r}")
    if not math.isfinite(float(ber)) or ber > 0:
        raise JitterToleranceError(f"the run at {amplitude:g} UIpp gave a log10 BER of {ber!r}")
    return float(ber)


# ----------------------------------------------------------------------------
# Tracking runs
# ----------------------------------------------------------------------------

def run_figures(params, run, folder, amplitude_uipp):
    """BER estimate and phase figures of one run with SJ, from its cycles file.

    The phase of each cycle is taken against the jittered data's eye, so
    the SJ is inside the phase error and out of the statistical eye. The
    part of the phase error at the SJ's frequency enters the estimate as a
    sinusoid of its fitted amplitude, the rest as its mean and a Gaussian.
    """
    folder = Path(folder)
    if run.get("measure_from") != "lock" or not math.isfinite(run.get("lock_us", math.inf)):
        raise JitterToleranceError(f"the run at {amplitude_uipp:g} UIpp in {folder} did not lock")
    path = folder / train.CYCLES_FILE
    if not path.is_file():
        raise JitterToleranceError(f"the run at {amplitude_uipp:g} UIpp left no {path}")
    try:
        with np.load(path) as cycles:
            time_ps, sj = cycles["time_ps"], cycles["sj_ui"]
        kept_ps, phase = loop_runs.measured_window(run, folder)
    except (OSError, KeyError, ValueError) as error:
        raise JitterToleranceError(f"the cycles of the run in {folder} can't be read: "
                                   f"{error}") from None
    sj = sj[time_ps >= run["measure_start_ps"]]
    if sj.shape != phase.shape or not np.all(np.isfinite(sj)):
        raise JitterToleranceError(f"the cycles of the run in {folder} are garbled")
    if abs(np.max(np.abs(sj)) - amplitude_uipp / 2) > SJ_CHECK * amplitude_uipp / 2 + 1e-3:
        raise JitterToleranceError(
            f"the run in {folder} carried {2 * np.max(np.abs(sj)):.4g} UIpp of SJ, "
            f"not {amplitude_uipp:g}")

    try:
        applied = (1e-12 * kept_ps, sj) if amplitude_uipp > 0 else (None, None)
        terms = eye_model.phase_error_terms(phase, *applied)
    except ValueError as error:
        raise JitterToleranceError(f"the phase error of the run in {folder}: {error}") from None

    error = loop_model.error_figures(phase)
    clock = loop_model.error_figures((phase - sj + 0.5) % 1.0 - 0.5)
    pulse, centre = loop_runs.code_eye(params, run["peak"])
    return {"amplitude_uipp":      amplitude_uipp,
            "ber_log10":           loop_runs.ber_estimate(pulse, centre, terms, 0.0),
            **loop_runs.phase_error_figures(terms),
            "ber_sj_fitted_uipp":  terms.sinusoid_uipp,
            "peak_code":           run["peak"],
            "lock_us":             run["lock_us"],
            "updates":             phase.size // loop_runs.UPDATE_CYCLES,
            "phase_error_rms_ui":  error["rms_ui"],
            "phase_error_peak_ui": error["peak_ui"],
            "phase_slips":         error["slips"],
            "clock_phase_pp_ui":   clock["pp_ui"],
            "folder":              str(folder)}


def tracking_point(params, folder, amplitude_uipp, frequency_hz, updates=UPDATES):
    """One tracking run of rx_logic on the model with SJ, from 10% above, and its figures."""
    run = train.train(params, folder, start="above", tx_ppm=loop_runs.TX_PPM,
                      measure_cycles=updates * loop_runs.UPDATE_CYCLES,
                      sj_uipp=amplitude_uipp, sj_hz=frequency_hz)
    return run_figures(params, run, folder, amplitude_uipp)


def measure(params, workdir, frequency_hz, updates=UPDATES, workers=WORKERS, known=None,
            bracket=BRACKET_UIPP, refine=REFINE_POINTS):
    """Jitter tolerance at one SJ frequency: the search's result with each run's figures.

    Where no amplitude meets the limit, the result holds the least one tried
    as upper_bound_uipp and met is 0.
    """
    workdir = Path(workdir)
    details = {}
    guard = threading.Lock()

    def evaluate(amplitude):
        folder = workdir / f"sj_{amplitude:.5f}_uipp"
        figures = tracking_point(params, folder, amplitude, frequency_hz, updates)
        with guard:
            details[amplitude] = figures
        return figures["ber_log10"]

    clock = command.CpuClock()
    result = {"frequency_mhz": frequency_hz / 1e6, "updates": updates}
    try:
        found = search(evaluate, bracket, refine, workers, known=known)
        result.update(met=1, tolerance_uipp=found["tolerance_uipp"],
                      missed_uipp=found["missed_uipp"], beyond_bracket=int(found["beyond_bracket"]),
                      runs=found["runs"], points=found["points"])
    except NoAmplitudeMet as none:
        result.update(met=0, upper_bound_uipp=none.upper_bound_uipp, beyond_bracket=0,
                      runs=len(details), points=none.points)
    result["cpu_s"] = clock.seconds()
    result["runs_figures"] = [details[amplitude] for amplitude in sorted(details)]
    return result


def zero_point(params, workdir, updates=UPDATES):
    """The same tracking run without SJ: its BER estimate and figures."""
    run = train.train(params, Path(workdir) / "sj_none", start="above", tx_ppm=loop_runs.TX_PPM,
                      measure_cycles=updates * loop_runs.UPDATE_CYCLES)
    return run_figures(params, run, Path(workdir) / "sj_none", 0.0)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def source_revision():
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"],
                               cwd=Path(__file__).resolve().parents[1], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise JitterToleranceError(f"no git revision of the sources: {error}") from None
    return found.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter tolerance of the model and logic")
    parser.add_argument("params", type=Path, help="params.json of a blocks run")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--mhz", type=float, nargs="+", default=list(FREQUENCIES_MHZ))
    parser.add_argument("--updates", type=int, default=UPDATES)
    parser.add_argument("--run", required=True,
                        help="the command that made params, for the records")
    args = parser.parse_args(argv)
    try:
        params = model_params.load(args.params)
        if params["ring"].get("noise") is None:
            raise ValueError(f"{args.params} has no ring noise entry")
        revision = source_revision()
        args.out.mkdir(parents=True, exist_ok=True)
        clock = command.CpuClock()
        zero = zero_point(params, args.out, args.updates)
        zero["cpu_s"] = clock.seconds()
        frequencies = []
        for mhz in args.mhz:
            frequencies.append(measure(params, args.out / f"{mhz:g}mhz", mhz * 1e6, args.updates,
                                       known={0.0: zero["ber_log10"]}))
            print(summary_line(frequencies[-1]), flush=True)
    except (JitterToleranceError, train.harness.HarnessError, ValueError, KeyError,
            OSError) as error:
        print(f"jitter_tolerance: {error}", file=sys.stderr)
        return 1
    record = {"run": args.run,
              "revision": revision,
              "noise": params["ring"]["noise"], "noise_mv": loop_runs.NOISE_MV,
              "rj_ui": loop_runs.RJ_UI, "limit_log10": LIMIT_LOG10, "updates": args.updates,
              "bracket_uipp": list(BRACKET_UIPP), "refine_points": list(REFINE_POINTS),
              "no_sj": zero, "frequencies": frequencies, "cpu_s": clock.seconds()}
    (args.out / RESULT_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return 0


def summary_line(result):
    if result["met"]:
        flag = ", every amplitude tried met" if result["beyond_bracket"] else ""
        figure = f"{result['tolerance_uipp']:.4g} UIpp{flag}"
    elif result["upper_bound_uipp"] == 0:
        figure = "none met, the run without SJ misses"
    else:
        figure = f"none met, below {result['upper_bound_uipp']:.4g} UIpp"
    return (f"jtol {result['frequency_mhz']:g} MHz: {figure} ({result['runs']} runs, "
            f"{result['cpu_s']:.0f} CPU s)")


if __name__ == "__main__":
    sys.exit(main())
