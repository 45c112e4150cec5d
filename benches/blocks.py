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

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import blocks_sims  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import params as model_params  # noqa: E402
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
WORKERS = 2
JTOL_HZ = 20e6          # the jitter tolerance's one frequency
JTOL_FILE = "jtol_20mhz.json"

# tracking runs after lock, in updates of two clk1g cycles
TRACK_UPDATES = 100_000     # with the ring's noise
DITHER_UPDATES = 20_000     # without it
UPDATE_CYCLES = 2
PHASE_ERROR_FILE = "phase_error.npz"

# offsets of the jitter budget at 1e-12, UI
KICKBACK_SHIFT_UI = 0.04
SPACING_UI = 0.02
START_ERROR_UI = 0.05

# Where the block runs give the ring no noise entry, the model takes the
# ring_dac .noise figure and the ring's power floor at tt, at any corner,
# and the bench prints ring_noise_measured = 0.
STAND_IN_NOISE = {
    "ring_kappa_s":  3.0e-8,
    "dac_kappa_s":   1.7e-7,
    "dac_corner_hz": 90e6,
    "source":        "stand-in: tt figures of ring_dac's .noise run and the ring's power floor",
}

MEASURE_FROM = {"lock": 0, "tracking": 1, "acquisition": 2}


# ----------------------------------------------------------------------------
# Ring noise
# ----------------------------------------------------------------------------

def ring_noise(params):
    """Put the stand-in noise into params where the block runs gave none; True when measured."""
    measured = "noise" in params["ring"]
    if not measured:
        params["ring"]["noise"] = dict(STAND_IN_NOISE)
    model_params.ring_noise(params)
    return measured


def noise_figures(noise):
    """The noise the model runs with, in ps per root ns and MHz."""
    per_root_ns = 1e12 / math.sqrt(1e9)
    return {"model_ring_kappa_ps_rtns": noise["ring_kappa_s"] * per_root_ns,
            "model_dac_kappa_ps_rtns":  noise["dac_kappa_s"] * per_root_ns,
            "model_dac_corner_mhz":     noise["dac_corner_hz"] / 1e6}


# ----------------------------------------------------------------------------
# Training runs
# ----------------------------------------------------------------------------

def training_runs(params, workdir):
    """Tracking run, the other acquisition start and the noiseless dither run, longest first.

    The tracking run starts from 10% above and is that start's acquisition
    run as well: up to lock it is the same run, seed for seed.
    """
    workdir = Path(workdir)
    jobs = {
        "track": lambda: train.train(params, workdir / "train_track", start="above",
                                     tx_ppm=TX_PPM, measure_cycles=TRACK_UPDATES * UPDATE_CYCLES),
        "below": lambda: train.train(params, workdir / "train_below", start="below",
                                     tx_ppm=TX_PPM),
        "quiet": lambda: train.train(params, workdir / "train_quiet", start="above",
                                     tx_ppm=TX_PPM, ring_noise=False,
                                     measure_cycles=DITHER_UPDATES * UPDATE_CYCLES),
    }
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        runs = {name: future.result() for name, future in futures.items()}
    runs["above"] = runs["track"]
    return runs


def acquisition(runs):
    """Training from 10% above and below with the ring's noise; the worse start gives the figures.

    The start from above is the tracking run, so its frequency error is
    taken over the last 2 us of that run.
    """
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
    # A start that never locks reports the length of its run, past the limit.
    figures["lock_us"] = max(min(run["lock_us"], run["end_us"]) for run in runs)
    figures["locked_both"] = int(all(math.isfinite(run["lock_us"]) for run in runs))
    figures["freq_error_pct"] = max(abs(run["freq_error_pct"]) for run in runs)
    return figures


# ----------------------------------------------------------------------------
# Phase error after lock
# ----------------------------------------------------------------------------

def measured_window(run, folder):
    """Start times (ps) and sampling phases (UI) of every clk1g cycle of the run's measurement."""
    path = Path(folder) / train.CYCLES_FILE
    if "measure_start_ps" not in run or not path.is_file():
        raise ValueError(f"the run in {folder} kept no measured cycles")
    with np.load(path) as cycles:
        time_ps, phase = cycles["time_ps"], cycles["phase_ui"]
    kept = time_ps >= run["measure_start_ps"]
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"the run in {folder} measured fewer than two cycles")
    return time_ps[kept], phase[kept]


def state_share(states_us, start_us, end_us, codes=train.harness.TRACKING_STATES):
    """Share of the time from start_us to end_us that the sequencer spent in codes."""
    if not end_us > start_us:
        raise ValueError("the window has no length")
    spent = 0.0
    for index, (time, code) in enumerate(states_us):
        until = states_us[index + 1][0] if index + 1 < len(states_us) else end_us
        low, high = max(time, start_us), min(until, end_us)
        if code in codes and high > low:
            spent += high - low
    return spent / (end_us - start_us)


def falls_in(run, time_ps):
    """Falls of locked (ps, simulation time) within the span of time_ps."""
    return [1e6 * time for time in run.get("lock_falls_us", [])
            if time_ps[0] < 1e6 * time <= time_ps[-1]]


def tracking_run_figures(run, folder):
    """Phase error of the tracking run over its measurement, and its samples.

    Times in the run's states and lock falls are simulation times in us.
    """
    time_ps, window = measured_window(run, folder)
    error = loop_model.error_figures(window)
    figures = {
        "phase_error_rms_ui":    error["rms_ui"],
        "phase_error_peak_ui":   error["peak_ui"],
        "phase_error_mean_ui":   error["mean_ui"],
        "phase_slips":           error["slips"],
        "phase_error_updates":   window.size // UPDATE_CYCLES,
        "phase_error_from":      MEASURE_FROM[run["measure_from"]],
        "phase_error_start_us":  run["measure_start_us"],
        "tracking_share":        state_share(run["states"], 1e-6 * time_ps[0],
                                             1e-6 * time_ps[-1]),
        "lock_losses_tracking":  len(falls_in(run, time_ps)),
    }
    return figures, window


def dither_figures(run, folder):
    """Dither of the noiseless run: phase peak to peak from lock to the first loss of lock."""
    time_ps, window = measured_window(run, folder)
    falls = falls_in(run, time_ps)
    held = window[time_ps < falls[0]] if falls else window
    whole = loop_model.error_figures(window)
    return {"dither_uipp":              loop_model.error_figures(held)["pp_ui"],
            "dither_updates":           held.size // UPDATE_CYCLES,
            "lock_losses_noiseless":    len(falls),
            "phase_slips_noiseless":    whole["slips"],
            "phase_pp_noiseless_uipp":  whole["pp_ui"],
            "lock_us_noiseless":        run["lock_us"],
            "freq_error_pct_noiseless": abs(run["freq_error_pct"])}


def tracking_loop(params, band, fine):
    """The loop model at a band and fine code, the fine code kept one inside its ends."""
    table = np.asarray(params["ring"]["frequency_hz"], dtype=float)
    fine = min(max(int(fine), 1), table.shape[1] - 2)
    return loop_model.Loop(lsb_pct=train.harness.local_step_pct(table, int(band), fine),
                           demux_cycles=int(params["demux"]["latency_cycles"]),
                           tau_s=float(params["ring"]["tau_s"]))


def loop_figures(params, run):
    """The loop model at the tracking run's code, with the ring's noise, and its step sweep."""
    loop = tracking_loop(params, run["band"], run["fine"])
    return loop_model.tracking_figures(loop, params["ring"]["noise"], sj_uipp=SJ_UI, sj_hz=SJ_HZ)


# ----------------------------------------------------------------------------
# Eye and BER
# ----------------------------------------------------------------------------

def code_eye(params, peak):
    """Pulse response at a peaking code and its eye's middle over one PRBS7 period."""
    pulse = eye_model.pulse_response(params, peak)
    return pulse, eye_model.eye_centre(pulse, measure.prbs7(EYE_BITS, 0x7F))


def ber_estimate(pulse, centre, phase_error, sj_ui):
    """log10 BER with the input noise, RJ, sj_ui of SJ and the sampled phase error (UI)."""
    density = eye_model.sample_density(phase_error)
    return eye_model.ber_log10(pulse, noise_mv=NOISE_MV, rj_ui=RJ_UI, sj_ui=sj_ui,
                               centre=centre, phase_error=density)


def model_figures(params, peak, phase_error, sj_term_ui):
    """Model eye over one PRBS7 period, the BER estimate and the eye at 1e-12 at the trained code.

    The BER carries the input noise, RJ, SJ and the tracking run's phase
    error, measured against the eye's middle, where the model samples.
    """
    pulse, centre = code_eye(params, peak)
    phase, opening = eye_model.eye(pulse, measure.prbs7(EYE_BITS, 0x7F))
    height, width, _ = eye_model.eye_height_width(phase, opening)
    density = eye_model.sample_density(phase_error)
    ber = ber_estimate(pulse, centre, phase_error, SJ_UI)

    # eye at 1e-12 and the budget's terms
    height_1e12, width_1e12 = eye_model.eye_at(pulse, NOISE_MV, RJ_UI, centre=centre)
    ring_term = eye_model.ring_noise_term(pulse, NOISE_MV, RJ_UI, density, centre=centre)
    offsets = (KICKBACK_SHIFT_UI, SPACING_UI, START_ERROR_UI)
    return {"model_eye_height_mv": 1e3 * height, "model_eye_width_ui": width,
            "ber_log10": ber, "ber_log10_no_sj": ber_estimate(pulse, centre, phase_error, 0.0),
            "ber_noise_mv": NOISE_MV, "ber_rj_ui": RJ_UI,
            "ber_sj_uipp": SJ_UI, "ber_sj_mhz": SJ_HZ / 1e6,
            "ber_phase_error_rms_ui": eye_model.density_rms(density),
            "ber_phase_error_updates": len(phase_error) // UPDATE_CYCLES,
            "ber_peak_code": peak,
            "eye_height_1e12_mv": 1e3 * height_1e12, "eye_width_1e12_ui": width_1e12,
            "width_sj_term_ui": sj_term_ui, "width_ring_term_ui": ring_term,
            "width_offsets_ui": sum(offsets),
            "width_left_1e12_ui": eye_model.width_left(width_1e12, sj_term_ui, ring_term, offsets)}


# ----------------------------------------------------------------------------
# Jitter tolerance
# ----------------------------------------------------------------------------

def jtol_figures(params, workdir, no_sj_log10):
    """The SJ amplitude at 20 MHz that holds the BER estimate at 1e-12, from tracking runs.

    The tracking run without SJ is the search's first point: where it
    misses, no amplitude can meet the limit, no run is made and the figure
    is 0 with jtol_20mhz_met 0.
    """
    # imported here, since jitter_tolerance imports this module
    import jitter_tolerance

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


def blocks(root, header, netlist, workdir, vdd, corner):
    workdir = Path(workdir)
    params, result = blocks_sims.run(root, header, netlist, workdir / "sims", vdd, corner)
    return model_runs(params, result, workdir, corner)


def model_runs(params, result, workdir, corner):
    """Training, tracking, loop model and eye on the parameters of the block runs."""
    workdir = Path(workdir)
    result["ring_noise_measured"] = int(ring_noise(params))
    result.update(noise_figures(params["ring"]["noise"]))
    (workdir / "params.json").write_text(json.dumps(params) + "\n")
    result["dac_step_pct"] = RingModel(params["ring"]).step_pct()

    runs = training_runs(params, workdir)
    result.update(acquisition(runs))
    (workdir / "training.json").write_text(json.dumps(
        {start: [row for row in runs[start].get("trace", [])
                 if row[0] <= runs[start]["releases_us"][0] + train.STOP_US]
         for start in STARTS}) + "\n")

    track, phase_error = tracking_run_figures(runs["track"], workdir / "train_track")
    result.update(track)
    result.update(dither_figures(runs["quiet"], workdir / "train_quiet"))
    np.savez_compressed(workdir / PHASE_ERROR_FILE, phase_ui=phase_error,
                        source=f"blocks bench at {corner}: model and logic, tracking run from "
                               f"10% above, every clk1g cycle from {runs['track']['measure_from']}")
    loop = loop_figures(params, runs["track"])
    result.update(loop)
    result.update(model_figures(params, runs["track"]["peak"], phase_error,
                                loop["sj_closed_uipp"]))
    result.update(jtol_figures(params, workdir, result["ber_log10_no_sj"]))
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs, model and training")
    parser.add_argument("--part", choices=("all", "ring", "ring-noise"), default="all",
                        help="all: every block run, the model and training; ring: the ring's "
                             "and the DAC's static runs alone (reach, steps, supply); "
                             "ring-noise: those and the noise runs")
    args = parser.parse_args(argv)
    clock = command.CpuClock()
    try:
        env = command.environment()
        if args.part in ("ring", "ring-noise"):
            result = blocks_sims.ring_part(Path.cwd(), env["header"], env["netlist"],
                                           env["workdir"], env["vdd"],
                                           noise=args.part == "ring-noise")
        else:
            result = blocks(Path.cwd(), env["header"], env["netlist"], env["workdir"],
                            env["vdd"], env["corner"])
    except command.CommandError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 2
    except (blocks_sims.BlockError, train.harness.HarnessError, measure.MeasureError,
            ValueError, KeyError, TypeError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    result["cpu_seconds"] = clock.seconds()
    command.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
