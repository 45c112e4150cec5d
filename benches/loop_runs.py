# ============================================================================
# loop_runs.py  training, tracking and BER figures on the slice model
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import ami_model  # noqa: E402
import measure  # noqa: E402
import train  # noqa: E402
from model import eye as eye_model  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import params as model_params  # noqa: E402
from model.ring import fine_response  # noqa: E402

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
    return {"model_ring_kappa_ps_rtns":      noise["ring_kappa_s"] * per_root_ns,
            "model_dac_kappa_ps_rtns":       noise["dac_kappa_s"] * per_root_ns,
            "model_dac_floor_kappa_ps_rtns": noise.get("dac_floor_kappa_s", 0.0) * per_root_ns,
            "model_dac_corner_mhz":          noise["dac_corner_hz"] / 1e6}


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
    """The loop model at a band and fine code, the fine code kept one inside its ends.

    The table follows the fitted curve of frequency against current, so its
    local step is scaled by the local exponent over the fitted one. A set
    without the exponents or the fine response fails.
    """
    table = np.asarray(params["ring"]["frequency_hz"], dtype=float)
    fine = min(max(int(fine), 1), table.shape[1] - 2)
    local, fitted = model_params.current_exponents(params)
    step = train.harness.local_step_pct(table, int(band), fine) * local / fitted
    return loop_model.Loop(lsb_pct=step,
                           demux_cycles=int(params["demux"]["latency_cycles"]),
                           response=fine_response(params["ring"]),
                           kick_lsb=float(ami_model.loop_gears()["kick_track"]))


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


def ber_estimate(pulse, centre, terms, sj_ui):
    """log10 BER with the input noise, RJ, sj_ui of SJ and the phase error's terms.

    terms come from eye.phase_error_terms: the phase error enters as its
    mean, a Gaussian of its rms and the sinusoid fitted at the SJ applied in
    its run. A run that applied SJ carries it in terms, so sj_ui must be 0.
    """
    if terms.sinusoid_hz > 0 and sj_ui > 0:
        raise ValueError("the run's phase error carries its applied SJ, so no SJ is added")
    return eye_model.ber_log10(pulse, noise_mv=NOISE_MV, rj_ui=RJ_UI, sj_ui=sj_ui,
                               centre=centre, phase_error=eye_model.phase_error_density(terms))


def phase_error_figures(terms):
    """The phase error's terms that the BER estimate takes."""
    return {"ber_phase_error_mean_ui": terms.mean_ui,
            "ber_phase_error_rms_ui":  terms.rms_ui,
            "ber_independent_samples": terms.independent}


def model_figures(params, peak, phase_error, sj_term_ui):
    """Model eye over one PRBS7 period, the BER estimate and the eye at 1e-12 at the trained code.

    The BER carries the input noise, RJ, SJ and the tracking run's phase
    error, measured against the eye's middle, where the model samples. The
    run applied no SJ, so the SJ enters at its full amplitude.
    """
    pulse, centre = code_eye(params, peak)
    phase, opening = eye_model.eye(pulse, measure.prbs7(EYE_BITS, 0x7F))
    height, width, _ = eye_model.eye_height_width(phase, opening)
    terms = eye_model.phase_error_terms(phase_error)
    density = eye_model.phase_error_density(terms)

    # eye at 1e-12 and the budget's terms
    height_1e12, width_1e12 = eye_model.eye_at(pulse, NOISE_MV, RJ_UI, centre=centre)
    ring_term = eye_model.ring_noise_term(pulse, NOISE_MV, RJ_UI, density, centre=centre)
    offsets = (KICKBACK_SHIFT_UI, SPACING_UI, START_ERROR_UI)
    return {"model_eye_height_mv": 1e3 * height, "model_eye_width_ui": width,
            "ber_log10": ber_estimate(pulse, centre, terms, SJ_UI),
            "ber_log10_no_sj": ber_estimate(pulse, centre, terms, 0.0),
            "ber_noise_mv": NOISE_MV, "ber_rj_ui": RJ_UI,
            "ber_sj_uipp": SJ_UI, "ber_sj_mhz": SJ_HZ / 1e6,
            **phase_error_figures(terms),
            "ber_phase_error_updates": len(phase_error) // UPDATE_CYCLES,
            "ber_peak_code": peak,
            "eye_height_1e12_mv": 1e3 * height_1e12, "eye_width_1e12_ui": width_1e12,
            "width_sj_term_ui": sj_term_ui, "width_ring_term_ui": ring_term,
            "width_offsets_ui": sum(offsets),
            "width_left_1e12_ui": eye_model.width_left(width_1e12, sj_term_ui, ring_term, offsets)}
