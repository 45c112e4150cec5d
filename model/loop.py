# ============================================================================
# loop.py  bang-bang tracking loop with the ring's noise
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .ring import RING_NOISE_SEED, FineResponse, RingNoise

UNIT = 62.5e-12
CYCLE_BITS = 16             # bits a clk1g cycle
UPDATE_CYCLES = 2           # clk1g cycles an update
DATA_POINT = 0.46875        # mean data sampling instant, in clk1g cycles from its edge
SETTLE_CYCLES = 2000        # left out of every figure
SWEEP_CYCLES = 200_000      # 100,000 updates
SWEEP_OCTAVES = (-4, 8)     # proportional steps from 1/16 to 256 fine LSB
SWEEP_PER_OCTAVE = 3
SJ_CYCLES = 20_000

# A loop started on the eye's middle with the ring at the transmitter's rate
# sees tied votes and never moves, so it starts a little off.
START_UI = 0.02


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------
# The logic's tracking gear, in clk1g cycles. The older half of a word is
# sampled in cycle 2n and the newer in 2n + 1, the demux hands each to the
# logic demux_cycles later, and the vote on both moves fine logic_cycles
# after the newer half is captured, in cycle 2n + demux + 1 + logic. The
# kick lasts kick_cycles there, at every kick_every-th update, and the
# integral step reaches fine one cycle after the kick. The ring follows fine
# with the fine code's measured response: a share of each change at once and
# the rest with the tail's time constant. The vote is the sign of the
# wrapped mean phase of the word's two halves, so a phase past half a UI
# locks to the neighbouring bit, as the logic's votes do. The integrator's
# fraction reaches the ring through the logic's sigma-delta, taken here at
# its mean.

@dataclass
class Loop:
    lsb_pct: float                  # fine step at the trained code, % of frequency
    demux_cycles: int               # sampling cycle to the logic's capture
    response: FineResponse          # ring's response to a fine code change
    logic_cycles: int = 2           # newer half captured to fine
    kick_lsb: float = 1.0           # tracking kick
    kick_every: int = 2             # updates from one kick to the next
    kick_cycles: int = 1            # clk1g cycles a kick lasts
    integral_lsb: float = 1 / 256   # integral step per update
    period_s: float = CYCLE_BITS * UNIT
    unit_s: float = UNIT

    def latency_ns(self):
        """Mean data sampling instant of the newer half to the ring's frequency, ns.

        The ring's part is the fine response's mean delay.
        """
        cycles = self.demux_cycles + 1 - DATA_POINT + self.logic_cycles
        return 1e9 * (cycles * self.period_s + self.response.mean_delay_s())

    def step_pct(self):
        """The logic's own proportional step, % of frequency."""
        return self.kick_lsb * self.lsb_pct


def wrap(phase):
    return (phase + 0.5) % 1.0 - 0.5


def simulate(loop, steps_pct, noise=None, cycles=SWEEP_CYCLES, seed=RING_NOISE_SEED,
             sj_uipp=0.0, sj_hz=20e6, start_ui=START_UI):
    """Wrapped data phase error (UI) of every clk1g cycle, one column per proportional step.

    Every column sees the same noise. The phase is positive when the samples
    are late and starts at start_ui, and the transmitter runs at the ring's
    frequency with the integrator at its start.
    """
    steps = np.atleast_1d(np.asarray(steps_pct, dtype=float)) / 100
    if np.any(steps < 0) or not np.all(np.isfinite(steps)):
        raise ValueError(f"proportional steps must be finite and not negative: {steps_pct!r}")
    if cycles < UPDATE_CYCLES or loop.kick_every < 1 or loop.kick_cycles < 1:
        raise ValueError("the loop needs an update, a kick period and a kick length")
    divisor, walk = RingNoise(noise, seed).terms(loop.period_s, cycles)
    if sj_uipp > 0:
        angle = 2 * np.pi * sj_hz * loop.period_s * (np.arange(cycles) + DATA_POINT)
        jitter = (sj_uipp / 2 * np.sin(angle)).tolist()
    else:
        jitter = [0.0] * cycles
    terms = (divisor.tolist(), walk.tolist(), jitter)
    return wrap(np.column_stack([track(loop, float(step), terms, cycles, float(start_ui))
                                 for step in steps]))


def track(loop, step, terms, cycles, start_ui):
    """Unwrapped data phase error of every cycle at one proportional step (fraction)."""
    divisor, walk, jitter = terms
    period, unit = loop.period_s, loop.unit_s
    tau = loop.response.tau_s
    lagging = 1 - loop.response.immediate
    decay = math.exp(-period / tau)
    spread = tau / period * (1 - decay)
    integral_step = loop.integral_lsb * loop.lsb_pct / 100
    delay = loop.demux_cycles + 1 + loop.logic_cycles
    horizon = cycles + delay + loop.kick_cycles + 2
    kicks = [0.0] * horizon
    integral = [0.0] * horizon

    phase = start_ui        # clk1g edge against the transmitter, UI
    lag = 0.0               # ring's fractional frequency less its target, at the cycle's start
    command = 0.0           # integrator's fractional frequency
    target = 0.0
    samples = [0.0] * cycles
    for cycle in range(cycles):
        command += integral[cycle]
        previous = target
        target = command + kicks[cycle]
        lag -= lagging * (target - previous)
        mean = target + lag * spread
        lag *= decay
        moved = (period / (1 + mean) / divisor[cycle] + walk[cycle] - period) / unit
        samples[cycle] = phase + DATA_POINT * moved - jitter[cycle]
        phase += moved

        # vote at the end of each update, from both halves
        if cycle % UPDATE_CYCLES == UPDATE_CYCLES - 1:
            middle = (0.5 * (samples[cycle - 1] + samples[cycle]) + 0.5) % 1.0 - 0.5
            vote = (middle > 0) - (middle < 0)
            first = cycle + delay
            integral[first + 1] += vote * integral_step
            if (cycle // UPDATE_CYCLES) % loop.kick_every == 0:
                for kicked in range(first, first + loop.kick_cycles):
                    kicks[kicked] += vote * step
    return np.asarray(samples)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def error_figures(phase_ui):
    """rms, peak, mean and peak-to-peak of a wrapped phase error, and its cycle slips.

    A slip is each step of the nearest eye, the phase unwrapped and rounded,
    so the phase passing half a UI either way counts one.
    """
    phase = np.asarray(phase_ui, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or not np.all(np.isfinite(phase)):
        raise ValueError("the phase error needs two or more finite samples in a row")
    unwrapped = np.unwrap(2 * np.pi * phase) / (2 * np.pi)
    eye = np.round(unwrapped)
    return {"rms_ui": float(np.sqrt(np.mean(phase ** 2))),
            "peak_ui": float(np.max(np.abs(phase))),
            "mean_ui": float(np.mean(phase)),
            "pp_ui": float(np.ptp(unwrapped)),
            "slips": int(np.count_nonzero(np.diff(eye)))}


def sweep_steps(loop):
    """Proportional steps of the sweep, % of frequency, three an octave about the fine LSB."""
    low, high = SWEEP_OCTAVES
    octaves = np.arange(low * SWEEP_PER_OCTAVE, high * SWEEP_PER_OCTAVE + 1) / SWEEP_PER_OCTAVE
    return loop.lsb_pct * 2.0 ** octaves


def sweep(loop, noise, cycles=SWEEP_CYCLES, seed=RING_NOISE_SEED, steps_pct=None):
    """rms phase error against the proportional step, and the step with the least."""
    steps = sweep_steps(loop) if steps_pct is None else np.asarray(steps_pct, dtype=float)
    samples = simulate(loop, steps, noise, cycles, seed)[SETTLE_CYCLES:]
    rms = np.sqrt(np.mean(samples ** 2, axis=0))
    best = int(np.argmin(rms))
    return {"steps_pct": steps, "rms_ui": rms, "best_step_pct": float(steps[best]),
            "best_rms_ui": float(rms[best])}


def tracking_figures(loop, noise, cycles=SWEEP_CYCLES, seed=RING_NOISE_SEED, sj_uipp=0.2,
                     sj_hz=20e6):
    """The loop model's figures at the logic's step and at the sweep's best step.

    The sinusoidal term is the peak-to-peak that the jitter adds to the
    noiseless loop's dither at the logic's step.
    """
    swept = sweep(loop, noise, cycles, seed)
    own = loop.step_pct()
    steps = [own, swept["best_step_pct"]]
    noisy = simulate(loop, steps, noise, cycles, seed)[SETTLE_CYCLES:]
    quiet = simulate(loop, steps, None, SJ_CYCLES)[SETTLE_CYCLES:]
    jittered = simulate(loop, [own], None, SJ_CYCLES, sj_uipp=sj_uipp, sj_hz=sj_hz)[SETTLE_CYCLES:]
    own_noisy = error_figures(noisy[:, 0])
    dither = [error_figures(quiet[:, lane])["pp_ui"] for lane in range(2)]
    return {
        "loop_latency_ns":          loop.latency_ns(),
        "loop_lsb_pct":             loop.lsb_pct,
        "tracking_step_pct":        own,
        "phase_error_model_ui":     own_noisy["rms_ui"],
        "phase_slips_model":        own_noisy["slips"],
        "dither_model_uipp":        dither[0],
        "tracking_step_best_pct":   swept["best_step_pct"],
        "tracking_step_best_ps":    1e12 * swept["best_step_pct"] / 100 * loop.kick_cycles
                                    * loop.period_s,
        "phase_error_best_ui":      swept["best_rms_ui"],
        "dither_best_uipp":         dither[1],
        "sj_closed_uipp":           error_figures(jittered[:, 0])["pp_ui"] - dither[0],
        "sweep_cycles":             cycles,
    }
