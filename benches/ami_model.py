#!/usr/bin/env python3
# ============================================================================
# ami_model.py  CTLE and pad fits, IBIS and AMI files
# ============================================================================

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import eye  # noqa: E402
from model import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

POLES = 6               # per peaking code
ITERATIONS = 40
NORMAL_HZ = 10e9        # frequency scale of the fit
FIT_LIMIT = 0.02        # largest relative error of a fitted transfer
PAD_LIMIT = 0.05        # largest relative error of the fitted input impedance
REAL_ROOT = 1e-9        # |imag| / |root| under which a root is taken as real
DIRECT_LIMIT = 1e-6     # direct term over the largest response, above which it counts
TERM_LIMIT = 1e-9       # numerator terms under this share at the band's top are dropped

MODEL_NAME = "rx"
LIBRARY = "librx_ami.so"
COMPONENT = "selfclock_rx"
PEAK_CODES = 16
VCM_RATIO = 0.64        # vcm_bias, input common mode over VDD at every corner
WORD_MUX_CYCLES = 2     # clk1g cycles from a pair's newer word at word_mux to fine
ACQUIRE_UPDATES = 0     # the slice runs in the tracking gear after training
IGNORE_BITS = 10000     # tracking pull-in from any phase took 8,700 bits or fewer
NOISE_SEED = 1          # seed of the ring noise in GetWave
SEED_MAX = 2147483647
GEARS = {"kick_acquire": "KICK_ACQ", "kick_track": "KICK_TRACK",
         "gain_acquire": "KI_ACQ", "gain_track": "KI_TRACK"}
GEAR_TEXT = {
    "kick_acquire": "proportional kick in the acquisition gear, fine LSB over a whole update",
    "kick_track":   "proportional kick in the tracking gear, fine LSB over one clk1g cycle of every second update",
    "gain_acquire": "integral step in the acquisition gear, 1/256 fine LSB per update",
    "gain_track":   "integral step in the tracking gear, 1/256 fine LSB per update",
}
NOISE = {
    "ring_kappa": ("ring_kappa_s", "ring's own white frequency noise as timing walk kappa, sqrt(s)"),
    "dac_kappa":  ("dac_kappa_s", "DAC's low-pass frequency noise as long-term timing walk kappa, sqrt(s)"),
    "dac_corner": ("dac_corner_hz", "corner of the DAC's first-order low-pass frequency noise, Hz"),
    "dac_floor_kappa": ("dac_floor_kappa_s", "DAC's floor, white frequency noise past its corner, "
                        "as timing walk kappa, sqrt(s)"),
}
FLOOR = "dac_floor_kappa"   # sets from blocks runs before the floor was fitted have none


class FitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Vector fitting
# ----------------------------------------------------------------------------
# Poles are relocated as the zeros of a weight function sigma(s) in the
# usual vector fitting way, with a real basis for complex pairs, on
# s / (2 pi NORMAL_HZ). Every point is weighted by 1 / |H|, so the error is
# relative. The result is written as
#   H(s) = gain prod(1 - s / 2 pi z) / prod(1 - s / 2 pi p)
# with z and p in Hz and as many zeros as poles, or fewer where the
# response rolls off.

@dataclass
class Rational:
    gain:  float
    zeros: np.ndarray   # Hz, complex
    poles: np.ndarray   # Hz, complex
    error: float = 0.0  # largest relative error over the fitted points

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, float)[:, None]
        numerator = np.prod(1 - s / (2 * np.pi * self.zeros[None, :]), axis=1)
        denominator = np.prod(1 - s / (2 * np.pi * self.poles[None, :]), axis=1)
        return self.gain * numerator / denominator


def pairs_first(roots):
    """Roots with conjugate pairs made exact and adjacent, by magnitude."""
    roots = np.asarray(roots, complex)
    real = np.abs(roots.imag) <= REAL_ROOT * np.abs(roots)
    upper = roots[~real & (roots.imag > 0)]
    if np.count_nonzero(~real) != 2 * upper.size:
        raise FitError("complex roots without their conjugates")
    groups = [[complex(root.real, 0.0)] for root in roots[real]]
    groups += [[root, root.conjugate()] for root in upper]
    groups.sort(key=lambda group: abs(group[0]))
    return np.array([root for group in groups for root in group], complex)


def basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def state_matrix(poles):
    """Real A and b whose eigenvalues are the poles, in the basis order."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles if pole.imag >= 0)
    matrix = np.zeros((size, size))
    vector = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[index, index] = pole.real
            vector[index] = 1
            index += 1
        elif pole.imag > 0:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            vector[index] = 2
            index += 2
    return matrix, vector


def solve(columns, target, weight):
    matrix = columns * weight[:, None]
    right = target * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([right.real, right.imag]), rcond=None)
    return solution


def upper_half(roots):
    """One root of each conjugate pair and every real root, pairs made exact."""
    roots = pairs_first(roots)
    return np.array([root for root in roots if root.imag >= 0], complex)


def vector_fit(frequency, response, poles=POLES, iterations=ITERATIONS):
    """Rational with the given number of poles, and as many zeros or fewer, through the response."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.shape != response.shape or frequency.size < 2 * poles + 2:
        raise FitError(f"{frequency.size} points cannot fix {poles} poles and zeros")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise FitError("the response holds a zero or a value that is not finite")
    s = 1j * frequency / NORMAL_HZ
    weight = 1 / np.abs(response)

    # starting poles, lightly damped pairs spread over the band
    top = np.abs(s).max()
    spread = np.geomspace(10 * np.abs(s)[np.abs(s) > 0].min(), top, poles // 2)
    start = list(-spread / 100 + 1j * spread)
    if poles % 2:
        start.append(complex(-top / 2, 0))
    current = np.array(start, complex)

    for _ in range(iterations):
        phi = basis(s, current)
        columns = np.hstack([phi, np.ones((s.size, 1)), -response[:, None] * phi])
        sigma = solve(columns, response, weight)[-phi.shape[1]:]
        matrix, vector = state_matrix(current)
        moved = np.linalg.eigvals(matrix - np.outer(vector, sigma))
        moved = np.where(moved.real > 0, -moved.real + 1j * moved.imag, moved)
        current = upper_half(moved)

    # residues and direct term at the final poles
    phi = basis(s, current)
    columns = np.hstack([phi, np.ones((s.size, 1))])
    solution = solve(columns, response, weight)
    direct = solution[-1]
    poles, residues = [], []
    index = 0
    for pole in current:
        if pole.imag == 0:
            poles.append(pole)
            residues.append(complex(solution[index]))
            index += 1
        else:
            residue = complex(solution[index], solution[index + 1])
            poles += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            index += 2
    poles, residues = np.array(poles), np.array(residues)
    gain = float(np.real(direct + np.sum(residues / -poles)))

    # Zeros: eigenvalues of A - b c / d while the direct term counts, else
    # the roots of the numerator with the terms that stay negligible up to
    # the top of the band left out, so a roll-off keeps fewer zeros.
    if abs(direct) > DIRECT_LIMIT * np.abs(response).max():
        matrix, vector = state_matrix(current)
        zeros = np.linalg.eigvals(matrix - np.outer(vector, solution[:-1]) / direct)
    else:
        numerator = np.zeros(poles.size, complex)
        for index, residue in enumerate(residues):
            numerator = np.polyadd(numerator, residue * np.poly(np.delete(poles, index)))
        numerator = np.real(numerator)
        size = np.abs(numerator) * top ** np.arange(numerator.size - 1, -1, -1)
        numerator = numerator[np.argmax(size > TERM_LIMIT * size.max()):]
        zeros = np.roots(numerator)
    poles_hz = pairs_first(poles) * NORMAL_HZ
    zeros_hz = pairs_first(zeros) * NORMAL_HZ

    fit = Rational(gain, zeros_hz, poles_hz)
    fit.error = float(np.max(np.abs(fit.response(frequency) / response - 1)))
    return fit


# ----------------------------------------------------------------------------
# Fits of one corner
# ----------------------------------------------------------------------------

def fit_ctle(params, poles=POLES):
    """Rational of every peaking code, from the pad-to-slicer transfer."""
    frontend = params["frontend"]
    fits = {}
    for code in range(PEAK_CODES):
        fit = vector_fit(frontend["frequency_hz"], eye.pairs(frontend["transfer"][str(code)]), poles)
        if fit.error > FIT_LIMIT:
            raise FitError(f"CTLE code {code} at {params['corner']}: fit error {fit.error:.3g} "
                           f"exceeds {FIT_LIMIT}")
        fits[code] = fit
    return fits


def fit_pad(params):
    """Differential termination (ohm) and capacitance (F) of the input, and the worst relative error.

    The admittance G + j w C is fitted with each point weighted by |Z|, which
    makes the error relative.
    """
    frequency = np.asarray(params["frontend"]["frequency_hz"], float)
    impedance = eye.pairs(params["frontend"]["zin_ohm"])
    columns = np.array([np.ones(frequency.size), 2j * np.pi * frequency]).T
    conductance, capacitance = solve(columns, 1 / impedance, np.abs(impedance))
    if not (conductance > 0 and capacitance > 0):
        raise FitError(f"input impedance at {params['corner']} gives no parallel R and C")
    fitted = 1 / (conductance + 2j * np.pi * frequency * capacitance)
    error = float(np.max(np.abs(fitted / impedance - 1)))
    if error > PAD_LIMIT:
        raise FitError(f"input impedance at {params['corner']}: R C fit error {error:.3g} "
                       f"exceeds {PAD_LIMIT}")
    return float(1 / conductance), float(capacitance), error


def loop_gears(rtl=ROOT / "rtl" / "rx_logic.sv"):
    """The phase loop's gears from the logic's top parameters."""
    text = Path(rtl).read_text()
    gears = {}
    for name, parameter in GEARS.items():
        found = re.search(rf"parameter\s+int\s+{parameter}\s*=\s*(\d+)", text)
        if not found:
            raise FitError(f"no parameter {parameter} in {rtl}")
        gears[name] = int(found.group(1))
    return gears


@dataclass
class Corner:
    params:      dict
    ctle:        dict
    resistance:  float      # differential, ohm
    capacitance: float      # differential, F
    pad_error:   float
    scalars:     dict


REQUIRED = ["corner", "source", "vdd", "temp", "unit_s", "frontend.frequency_hz", "frontend.transfer",
            "frontend.zin_ohm", "slicer.sampling_delay_s", "ring.dac_step_pct", "ring.tau_s",
            "demux.latency_cycles"]


def field(params, path):
    try:
        return model_params.field(params, path)
    except ValueError as error:
        raise FitError(str(error)) from None


def ring_noise(params):
    """ring_kappa, dac_kappa, dac_floor_kappa (sqrt(s)) and dac_corner (Hz) from ring.noise.

    All are zero where there is no noise entry, and the floor is zero where
    the entry has none.
    """
    if "noise" not in params["ring"]:
        return {name: 0.0 for name in NOISE}
    noise = params["ring"]["noise"]
    values = {}
    for name, (key, _) in NOISE.items():
        path = f"ring.noise.{key}"
        if name == FLOOR and isinstance(noise, dict) and key not in noise:
            values[name] = 0.0
            continue
        value = field(params, path)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise FitError(f"params: {path} is not a finite number: {value!r}")
        if value < 0:
            raise FitError(f"params: {path} must not be negative: {value!r}")
        values[name] = float(value)
    if values["dac_kappa"] > 0 and not values["dac_corner"] > 0:
        raise FitError("params: ring.noise.dac_corner_hz must be positive where dac_kappa_s is not zero")
    return values


def take_noise(sets, noise_sets):
    """Put each noise set's ring noise into the parameter set of the same corner."""
    if len(noise_sets) != len(sets):
        raise FitError(f"{len(noise_sets)} noise sets for {len(sets)} corners")
    for params, noisy in zip(sets, noise_sets):
        if noisy.get("corner") != params.get("corner"):
            raise FitError(f"noise of corner {noisy.get('corner')!r} given for "
                           f"{params.get('corner')!r}")
        if "noise" not in noisy.get("ring", {}):
            raise FitError(f"the noise set of {noisy.get('corner')!r} has no ring noise")
        params["ring"] = dict(params["ring"], noise=noisy["ring"]["noise"])


def check(params):
    """The entries that the AMI files take, present and numbers where they must be."""
    for path in REQUIRED:
        value = field(params, path)
        if path in ("corner", "source"):
            if not isinstance(value, str):
                raise FitError(f"params: {path} is not text: {value!r}")
        elif not path.startswith("frontend."):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise FitError(f"params: {path} is not a finite number: {value!r}")
    frequency = np.asarray(params["frontend"]["frequency_hz"], float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise FitError("params: frontend.frequency_hz must rise")
    for name in [str(code) for code in range(PEAK_CODES)]:
        points = np.asarray(field(params, f"frontend.transfer.{name}"), float)
        if points.shape != (frequency.size, 2):
            raise FitError(f"params: frontend.transfer.{name} has shape {points.shape}")
    if np.asarray(params["frontend"]["zin_ohm"], float).shape != (frequency.size, 2):
        raise FitError("params: frontend.zin_ohm does not match frontend.frequency_hz")
    ring_noise(params)
    return params


def corner(params, gears=None, poles=POLES):
    """Fits and loop figures of one corner's parameter set."""
    check(params)
    gears = loop_gears() if gears is None else gears
    resistance, capacitance, pad_error = fit_pad(params)
    scalars = {
        "unit_interval":  ("Float", params["unit_s"], "bit period that the ring is trained to, s"),
        "sampling_delay": ("Float", params["slicer"]["sampling_delay_s"],
                           "slicer sampling instant after its clock edge, s"),
        "dac_step":       ("Float", params["ring"]["dac_step_pct"] / 100,
                           "ring frequency step per fine LSB, largest measured, fraction"),
        "ring_tau":       ("Float", params["ring"]["tau_s"], "ring frequency lag after a code step, s"),
        "loop_delay":     ("Integer", int(params["demux"]["latency_cycles"]) + WORD_MUX_CYCLES,
                           "clk1g cycles from the last bit of a word pair to its kick"),
    }
    for name, value in gears.items():
        scalars[name] = ("Integer", value, GEAR_TEXT[name])
    for name, value in ring_noise(params).items():
        scalars[name] = ("Float", value, NOISE[name][1])
    return Corner(params, fit_ctle(params, poles), resistance, capacitance, pad_error, scalars)


# ----------------------------------------------------------------------------
# AMI file
# ----------------------------------------------------------------------------
# One corner writes (Value x); three write (Corner typ slow fast).

def number(value, kind="Float"):
    return str(int(value)) if kind == "Integer" else f"{value:.10g}"


def corner_values(values, kind="Float"):
    if all(value == values[0] for value in values):
        return f"(Value {number(values[0], kind)})"
    return "(Corner " + " ".join(number(value, kind) for value in values) + ")"


def leaf(name, kind, values, description, indent):
    return (f"{' ' * indent}({name:<16} (Usage In) (Type {kind}) {corner_values(values, kind)}\n"
            f"{' ' * indent} (Description \"{description}\"))")


def ami_text(corners, peak_code, header):
    if not 0 <= peak_code < PEAK_CODES:
        raise FitError(f"peaking code {peak_code} is outside 0 to {PEAK_CODES - 1}")
    lines = [f"| {line}" for line in header] + [
        f"({MODEL_NAME}",
        "",
        " (Description \"Receiver slice: CTLE and bang-bang clock recovery\")",
        "",
        " (Reserved_Parameters",
        "  (AMI_Version          (Usage Info) (Type String)  (Value \"7.1\"))",
        "  (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))",
        "  (GetWave_Exists       (Usage Info) (Type Boolean) (Value True))",
        f"  (Ignore_Bits          (Usage Info) (Type Integer) (Value {IGNORE_BITS})))",
        "",
        " (Model_Specific",
        f"  (ctle_peak        (Usage In) (Type Integer) (Range {peak_code} 0 {PEAK_CODES - 1})",
        "   (Description \"CTLE peaking code, the trained code by default\"))",
        f"  (acquire_updates  (Usage In) (Type Integer) (Range {ACQUIRE_UPDATES} 0 1000000)",
        "   (Description \"phase loop updates in the acquisition gear before tracking, 0 to track at once\"))",
        "  (fine_start       (Usage In) (Type Float) (Range 512.5 0 1023.99)",
        "   (Description \"integrator start, fine LSB, where the ring runs at the unit interval\"))",
        "  (clock_start      (Usage In) (Type Float) (Range 0 0 1)",
        "   (Description \"first ring edge after time zero, UI\"))",
        f"  (noise_seed       (Usage In) (Type Integer) (Range {NOISE_SEED} 0 {SEED_MAX})",
        "   (Description \"seed of the ring noise, the same seed giving the same clock times\"))",
    ]
    for name, (kind, _, description) in corners[0].scalars.items():
        values = [each.scalars[name][1] for each in corners]
        lines.append(leaf(name, kind, values, description, 2))

    lines.append("  (ctle")
    lines.append("   (Description \"gain prod(1 - s/2 pi z) / prod(1 - s/2 pi p) per code, z and p in Hz\")")
    for code in range(PEAK_CODES):
        fits = [each.ctle[code] for each in corners]
        orders = sorted({(fit.zeros.size, fit.poles.size) for fit in fits})
        if len(orders) != 1:
            raise FitError(f"CTLE code {code} has different orders at the corners (zeros, poles): {orders}")
        lines.append(f"   (code_{code}")
        lines.append(leaf("gain", "Float", [fit.gain for fit in fits], "DC gain, pad to slicer input", 4))
        for kind in ("zero", "pole"):
            roots = np.array([getattr(fit, kind + "s") for fit in fits])
            for index in range(roots.shape[1]):
                for part, values, text in [("re", roots[:, index].real, "real"),
                                           ("im", roots[:, index].imag, "imaginary")]:
                    lines.append(leaf(f"{kind}_{index + 1}_{part}", "Float", list(values),
                                      f"{kind} {index + 1}, {text} part, Hz", 4))
        lines[-1] += ")"
    lines[-1] += "))"
    lines.append(")")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# IBIS file
# ----------------------------------------------------------------------------
# Each leg is C_comp to ground and the termination to the input common mode,
# written as linear clamps whose parallel resistance is R/2 and whose open
# circuit level is VCM_RATIO VDD. The min and max columns hold the slow and
# fast corners, as the .ami's Corner values do.

def columns(values, unit=""):
    values = list(values) + ["NA"] * (3 - len(values))
    return "  ".join(f"{value:>10}" if isinstance(value, str) else f"{value:>10.4g}{unit}"
                     for value in values)


def clamp_rows(corners, power):
    rows = []
    top = max(each.params["vdd"] for each in corners)
    for volts in np.linspace(-top, 2 * top, 4):
        currents = []
        for each in corners:
            leg = each.resistance / 2
            share = VCM_RATIO if power else VCM_RATIO - 1
            currents.append(0.0 - volts * share / leg)
        rows.append(f"{volts:10.4f}  " + columns(currents))
    return rows


def ibs_text(corners, ami_name, library, header):
    tt = corners[0]
    vcm = VCM_RATIO * tt.params["vdd"]
    lines = [f"| {line}" for line in header] + [
        "[IBIS Ver]      7.1",
        f"[File Name]     {MODEL_NAME}.ibs",
        "[File Rev]      1.0",
        "[Source]        C_comp, termination and the .ami values are fitted to the blocks",
        "                bench's measurements (schematic) of the corners named below.",
        "[Notes]         Corners (typ min max): " + " ".join(each.params["corner"] for each in corners)
        + ". The min and max columns hold the slow and fast corners.",
        "                The pins are the two legs of one differential input.",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  selfclock-receiver",
        "[Package]",
        "| variable     typ         min         max",
        "R_pkg         0           NA          NA",
        "L_pkg         0           NA          NA",
        "C_pkg         0           NA          NA",
        "[Pin]  signal_name  model_name  R_pin  L_pin  C_pin",
        "1      rxp          rx_input",
        "2      rxn          rx_input",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "1           2        0.01V  0ns         NA          NA",
        "[Model]         rx_input",
        "Model_type      Input",
        f"Vinl = {vcm - 0.05:.3f}",
        f"Vinh = {vcm + 0.05:.3f}",
        "| variable     typ         min         max",
        "C_comp    " + columns([2 * each.capacitance * 1e12 for each in corners], "p"),
        "[Temperature Range] " + columns([each.params["temp"] for each in corners]),
        "[Voltage Range]     " + columns([each.params["vdd"] for each in corners]),
        "[GND Clamp]",
        "| voltage     I(typ)      I(min)      I(max)",
        *clamp_rows(corners, power=False),
        "[POWER Clamp]",
        "| voltage     I(typ)      I(min)      I(max)",
        *clamp_rows(corners, power=True),
        "[Algorithmic Model]",
        f"Executable  linux_gcc_64  {library}  {ami_name}",
        "[End Algorithmic Model]",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def write(folder, parameter_sets, peak_code, header, gears=None, poles=POLES):
    """rx.ami and rx.ibs from one corner's parameters or from tt, ss and ff; returns the fits."""
    if len(parameter_sets) not in (1, 3):
        raise FitError("give one corner, or three corners in the order typ, slow, fast")
    corners = [corner(params, gears, poles) for params in parameter_sets]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ami_name = f"{MODEL_NAME}.ami"
    (folder / ami_name).write_text(ami_text(corners, peak_code, header))
    (folder / f"{MODEL_NAME}.ibs").write_text(ibs_text(corners, ami_name, LIBRARY, header))
    return corners


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the IBIS and AMI files of the receiver")
    parser.add_argument("typ", type=Path, help="params.json of the typical corner")
    parser.add_argument("slow", type=Path, nargs="?", help="params.json of the slow corner")
    parser.add_argument("fast", type=Path, nargs="?", help="params.json of the fast corner")
    parser.add_argument("--peak", type=int, required=True, help="default peaking code")
    parser.add_argument("--out", type=Path, required=True, help="folder for rx.ami and rx.ibs")
    parser.add_argument("--noise-from", type=Path, nargs="+", metavar="PARAMS",
                        help="params.json of blocks runs, one a corner in the same order, "
                             "whose ring noise the files name")
    parser.add_argument("--remade-by", help="how to remake the files, for their header")
    args = parser.parse_args(argv)
    sources = [path for path in (args.typ, args.slow, args.fast) if path is not None]
    try:
        sets = [json.loads(Path(path).read_text()) for path in sources]
        names = ", ".join(f"{params['corner']} ({params['source']})" for params in sets)
        command = ["python3 benches/ami_model.py", *map(str, sources),
                   f"--peak {args.peak}", f"--out {args.out}"]
        header = [f"Generated by benches/ami_model.py from {names}; do not edit."]
        if args.noise_from:
            noise_sets = [json.loads(Path(path).read_text()) for path in args.noise_from]
            take_noise(sets, noise_sets)
            command.append("--noise-from " + " ".join(map(str, args.noise_from)))
            header.append("Ring noise from " + ", ".join(
                f"{params['corner']} ({params['source']})" for params in noise_sets) + ".")
        header += [f"Remade by: {args.remade_by or ' '.join(command)}",
                   f"Each CTLE code is fitted with {POLES} poles and at most as many zeros."]
        corners = write(args.out, sets, args.peak, header)
    except (OSError, ValueError) as error:
        print(f"ami_model: {error}", file=sys.stderr)
        return 1
    for each in corners:
        worst = max(fit.error for fit in each.ctle.values())
        print(f"{each.params['corner']}: CTLE fit error {100 * worst:.3f} % at most, "
              f"R {each.resistance:.2f} ohm, C {1e15 * each.capacitance:.2f} fF differential, "
              f"pad fit error {100 * each.pad_error:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
