#!/usr/bin/env python3
# ============================================================================
# logic.py  self-checking bench of rx_logic around the model
# ============================================================================

import argparse
import json
import math
import os
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harness  # noqa: E402

ROOT = harness.ROOT
MEASURED_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
WORKERS = 4

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

LOCK_US = 40.0              # lock time row
BUDGET_US = 32.0            # the acquisition budget's ceiling
FREQUENCY_PCT = 0.05        # frequency error row
DITHER_UIPP = 0.032         # tracking dither at the 0.025 % step
IDLE_US = 20.0              # far end idle before data
FAIL_STEPS = ("BIAS_CYCLES", "FREQ_TIMEOUT")
SYNC_MARGIN_US = 0.1        # synchronisers between the search and train_fail
RESET_IN_RUN_US = 5.0
PHASE_UI = 0.25             # data instants from the eye centre at the end of a lock case
RESET_WIDTH_NS = 100.0

# Idle slicer offsets, data phases 0..3 then edge phases 0..3 (mV). The data
# slicers then repeat one four-bit pattern with transitions after data phases 0
# and 2 only. Edge phases 0 and 2 get offsets of one sign, so they read the
# same value and vote early on one transition and late on the other, which
# balances the votes for either polarity of the pattern. Edge phases 1 and 3
# lie between equal bits and do not vote. The edge offsets are six times the
# model's 1 mV rms noise, so each edge slicer holds its value.
IDLE_OFFSETS_MV = (5.0, -4.0, -7.0, 3.0, 6.0, -6.0, 6.0, -6.0)

# The searched code lands this close to each end of the fine range, just
# outside the end margin that moves the band, in the lowest and highest bands.
# band_move opens a gap above band 8: the target sits at code 1015 of band 8
# and 0.2 % under band 9's search frequency, so the search keeps band 8 and the
# end margin must move it to band 9.
FINE_END_LOW = 24
FINE_END_HIGH = 1000
BAND_MOVE_FROM = 1015

ID_VALUE = 0x5258
CTRL_RESET = 0x0003
PEAK_SET_RESET = 0x6
GAIN_RESET = 0x2
A = harness.ADDRESS


# ----------------------------------------------------------------------------
# Case descriptions
# ----------------------------------------------------------------------------

def model_case(name, params, stop=None, actions=None, **model):
    model.setdefault("start", "above")
    model.setdefault("tx_ppm", 300.0)
    return {"name": name, "params": params, "model": model,
            "stop": dict({"max_us": 60.0, "after_lock_us": 2.0, "after_fail_us": 1.0},
                         **(stop or {})),
            "actions": actions or []}


def read(address, label):
    return {"do": "read", "address": address, "label": label}


def write(address, data):
    return {"do": "write", "address": address, "data": data}


def register_actions():
    """Reset values, writes and read-backs, all within the 1 us bias step."""
    actions = [
        read(A["ctrl"], "ctrl_reset"), read(A["peak_set"], "peak_set_reset"),
        read(A["ctle"], "ctle_reset"), read(A["scratch"], "scratch_reset"),
        read(A["id"], "id"), read(A["status"], "status_reset"),
        read(A["band"], "band_before"), read(A["lock_time"], "lock_time_reset"),
        {"do": "probe", "port": "ctle_gain", "label": "gain_port_reset"},
        write(A["scratch"], 0xA5C3), read(A["scratch"], "scratch_a5c3"),
        write(A["scratch"], 0x5A3C), read(A["scratch"], "scratch_5a3c"),
        write(A["peak_set"], 0x0009), read(A["peak_set"], "peak_set_9"),
        write(A["peak_set"], 0x0006), read(A["peak_set"], "peak_set_6"),
        write(A["ctle"], 0x0050), read(A["ctle"], "ctle_gain_5"),
        {"do": "probe", "port": "ctle_gain", "label": "gain_port_5"},
        write(A["ctle"], 0x0020), read(A["ctle"], "ctle_gain_2"),
        write(A["ctrl"], 0x0001), read(A["ctrl"], "ctrl_1"),
        write(A["ctrl"], 0x0003), read(A["ctrl"], "ctrl_3"),
        write(A["id"], 0x0000), read(A["id"], "id_after_write"),
        write(A["band"], 0x0003), read(A["band"], "band_after_write"),
    ]
    for index, action in enumerate(actions):
        action.update(after="previous" if index else "release", at_us=0.0 if index else 0.02)
    return actions


def typed_front_end(params, folder):
    """The model's parameters with the typed-in CTLE of model.params.synthetic().

    The measured CTLE rolls off enough at its least peaking code that even a
    tenth of the trace wants peaking, so no channel can end the search on
    code 0 with it. The typed-in CTLE over-equalizes a short channel at
    every code and shows that end of the search.
    """
    from model import params as model_params

    typed = model_params.synthetic() if params is None else model_params.load(params)
    typed["frontend"] = model_params.synthetic()["frontend"]
    path = Path(folder) / "params_typed_ctle.json"
    path.write_text(json.dumps(typed))
    return str(path)


def case_list(params, typed):
    """Every case; band_edge_low puts band 8's search frequency 0.2 % under the target.

    Every case runs the ring with the noise of the parameter file, but the
    dither case, whose limit is for the loop's own dither.
    """
    data_start = {"do": "data", "after": "release", "at_us": IDLE_US}
    rerun = {"do": "reset", "after": "lock", "at_us": RESET_IN_RUN_US,
             "width_ns": RESET_WIDTH_NS}
    return [
        model_case("lock_above", params, start="above"),
        model_case("lock_below", params, start="below"),
        model_case("ppm_minus", params, start="above", tx_ppm=-300.0),
        model_case("step_fine_015", params, start="above", fine_step_pct=0.015),
        model_case("step_fine_025", params, start="below", fine_step_pct=0.025),
        model_case("dither", params, start="above", fine_step_pct=0.025, ring_noise=False),
        model_case("idle_then_data", params, idle=True, offsets_mv=list(IDLE_OFFSETS_MV),
                   stop={"max_us": IDLE_US + 60.0, "after_fail_us": None},
                   actions=[data_start]),
        model_case("band_edge_low", params, anchor={"band": 8, "fine": 256, "ratio": 0.998}),
        model_case("band_edge_high", params, anchor={"band": 8, "fine": 256, "ratio": 1.002}),
        model_case("fine_end_low", params, anchor={"band": 0, "fine": FINE_END_LOW, "ratio": 1.0}),
        model_case("fine_end_high", params,
                   anchor={"band": 15, "fine": FINE_END_HIGH, "ratio": 1.0}),
        model_case("band_move", params, anchor={"band": 8, "fine": BAND_MOVE_FROM, "ratio": 1.0},
                   band_gap={"band": 9, "ratio": 1.002}),
        model_case("channel_long", params, trace_length_scale=2.0),
        model_case("channel_short", params, trace_length_scale=0.1),
        model_case("channel_short_typed", typed, trace_length_scale=0.1),
        model_case("unreachable", params, anchor={"band": None, "fine": None, "ratio": 0.7}),
        model_case("reset_in_run", params, actions=[rerun]),
        model_case("registers", params, stop={"max_us": 2.0}, actions=register_actions()),
        {"name": "reset_unknown", "kind": "reset"},
    ]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

class Checks:
    def __init__(self):
        self.figures = {}
        self.failed = []

    def figure(self, name, value):
        self.figures[name] = value

    def expect(self, name, good):
        if not good:
            self.failed.append(name)


def finite(value):
    return value is not None and math.isfinite(value)


def after(times, start):
    return [time for time in times if time >= start]


def common_figures(checks, result):
    for name in ["band", "fine", "fine_searched", "integ_code", "frac", "peak", "gain",
                 "phase_ui", "freq_error_pct", "freq_offset_pct", "dither_uipp", "train_fail",
                 "fail_code", "flag_end", "flag_timeout", "locked", "end_us"]:
        checks.figure(name, result.get(name))
    checks.expect("no_unknown_codes", result.get("unknown_code_cycles", 1) == 0)


def lock_checks(checks, result, start_us, budget=False):
    """Locked within the row's time of start_us, and still locked with the frequency held."""
    rises = after(result["lock_rises_us"], start_us)
    lock_us = rises[0] - start_us if rises else math.inf
    checks.figure("lock_us", lock_us)
    checks.figure("lock_limit_us", LOCK_US)
    checks.expect("lock_time", lock_us <= LOCK_US)
    if budget:
        checks.figure("lock_budget_us", BUDGET_US)
        checks.figure("lock_budget_margin_us", BUDGET_US - lock_us)
        checks.expect("lock_budget", lock_us <= BUDGET_US)
    losses = [time for time in result["lock_falls_us"] if rises and time > rises[0]]
    checks.figure("lock_losses", len(losses))
    checks.figure("first_loss_us", losses[0] - start_us if losses else math.inf)
    checks.expect("no_lock_loss", not losses)
    checks.expect("locked_at_end", result.get("locked") == 1)
    checks.expect("frequency", finite(result.get("freq_error_pct"))
                  and result["freq_error_pct"] <= FREQUENCY_PCT)
    checks.expect("no_train_fail", result.get("train_fail") == 0)

    # A loop of the wrong sign also holds the frequency, on the crossings,
    # so the data instants must sit in the eye as well.
    phase = result.get("phase_ui")
    checks.figure("phase_limit_ui", PHASE_UI)
    checks.expect("phase_in_eye", finite(phase) and abs(phase) <= PHASE_UI)
    return lock_us


def timeout_limit_us(parameters):
    """Bias step and frequency search time-out, the latest a failing search may end."""
    if not all(name in parameters for name in FAIL_STEPS):
        return math.nan
    cycles = sum(parameters[name] for name in FAIL_STEPS)
    return cycles * harness.REFCLK_PS * 1e-6 + SYNC_MARGIN_US


def judge(name, result):
    checks = Checks()
    release = result.get("releases_us", [0.0])[0] if result.get("releases_us") else 0.0

    if name == "reset_unknown":
        held, running = result["held"], result["running"]
        checks.figure("unknown_after_release_clk1g_held", held["unknown_after_release"])
        checks.figure("unknown_after_release_clk1g_running", running["unknown_after_release"])
        checks.figure("unknown_during_reset_clk1g_held", held["unknown_during_reset"])
        checks.figure("unknown_during_reset_clk1g_running", running["unknown_during_reset"])
        for run in (held, running):
            checks.expect("after_release", run["unknown_after_release"] == 0)
            checks.expect("during_reset", run["unknown_during_reset"] == 0)
        return checks

    if name != "registers":
        common_figures(checks, result)
    else:
        checks.expect("no_unknown_codes", result.get("unknown_code_cycles", 1) == 0)

    if name in ("lock_above", "lock_below", "ppm_minus", "step_fine_015", "step_fine_025"):
        lock_checks(checks, result, release, budget=True)

    elif name == "dither":
        lock_checks(checks, result, release, budget=True)
        checks.figure("dither_limit_uipp", DITHER_UIPP)
        checks.expect("dither", finite(result.get("dither_uipp"))
                      and result["dither_uipp"] <= DITHER_UIPP)

    elif name == "idle_then_data":
        data = result["data_starts_us"]
        if not data:
            checks.expect("data_started", False)
            data_us = math.inf
        else:
            data_us = data[0]
        early = [time for time in result["lock_rises_us"] if time < data_us]
        checks.figure("idle_us", data_us - release)
        checks.figure("locked_while_idle", int(bool(early)))
        checks.figure("first_lock_while_idle_us", early[0] - release if early else math.inf)
        checks.expect("no_lock_while_idle", not early)
        checks.figure("train_fail_while_idle", int(any(time < data_us
                                                       for time in result["fail_rises_us"])))
        lock_checks(checks, result, data_us)

    elif name in ("band_edge_low", "band_edge_high", "fine_end_low", "fine_end_high"):
        lock_checks(checks, result, release)

    elif name == "band_move":
        checks.figure("band_expected", 9)
        checks.expect("band_moved", result.get("band") == 9)
        lock_checks(checks, result, release)

    elif name in ("channel_long", "channel_short", "channel_short_typed"):
        end_code = 15 if name == "channel_long" else 0
        checks.figure("peak_expected", end_code)
        checks.expect("end_code", result.get("peak") == end_code)
        checks.expect("flag_end", result.get("flag_end") == 1)
        checks.expect("flag_timeout_clear", result.get("flag_timeout") == 0)
        lock_checks(checks, result, release)

    elif name == "unreachable":
        fail_us = result.get("train_fail_us")
        limit_us = timeout_limit_us(result.get("rtl_parameters", {}))
        checks.figure("train_fail_us", fail_us if fail_us is not None else math.inf)
        checks.figure("train_fail_limit_us", limit_us)
        checks.figure("lock_rises", len(result["lock_rises_us"]))
        checks.expect("train_fail", result.get("train_fail") == 1)
        checks.expect("fail_code", finite(result.get("fail_code")) and result["fail_code"] != 0)
        checks.expect("never_locked", not result["lock_rises_us"] and result.get("locked") == 0)
        checks.expect("fail_time", fail_us is not None and fail_us <= limit_us)

    elif name == "reset_in_run":
        first = after(result["lock_rises_us"], release)
        checks.figure("first_lock_us", first[0] - release if first else math.inf)
        resets = result["resets_us"][1:]
        checks.expect("reset_applied", len(resets) == 1 and len(result["releases_us"]) == 2)
        if len(result["releases_us"]) == 2:
            second = result["releases_us"][1]
            checks.figure("reset_after_lock_us", resets[0] - first[0] if first else math.inf)
            checks.figure("ring_starts", result.get("ring_starts"))
            checks.expect("ring_restarted", result.get("ring_starts", 0) >= 2)
            early = [time for time in result["lock_falls_us"]
                     if first and first[0] < time < resets[0]]
            checks.figure("lock_losses_before_reset", len(early))
            checks.expect("no_lock_loss_before_reset", not early)
            lock_checks(checks, result, second)
        else:
            checks.figure("lock_us", math.inf)

    elif name == "registers":
        reads = {item["label"]: item["value"] for item in result["reads"]}
        expected = {
            "ctrl_reset":       (0x0007, CTRL_RESET),
            "peak_set_reset":   (0x000F, PEAK_SET_RESET),
            "ctle_reset":       (0x0070, GAIN_RESET << 4),
            "id":               (0xFFFF, ID_VALUE),
            "gain_port_reset":  (0x0007, GAIN_RESET),
            "scratch_a5c3":     (0xFFFF, 0xA5C3),
            "scratch_5a3c":     (0xFFFF, 0x5A3C),
            "peak_set_9":       (0x000F, 0x9),
            "peak_set_6":       (0x000F, 0x6),
            "ctle_gain_5":      (0x0070, 0x50),
            "gain_port_5":      (0x0007, 0x5),
            "ctle_gain_2":      (0x0070, 0x20),
            "ctrl_1":           (0x0007, 0x0001),
            "ctrl_3":           (0x0007, 0x0003),
            "id_after_write":   (0xFFFF, ID_VALUE),
        }
        for label, (mask, value) in expected.items():
            seen = reads.get(label)
            checks.figure(f"{label}", seen)
            checks.expect(label, seen is not None and seen & mask == value)
        for label in ("scratch_reset", "status_reset", "lock_time_reset", "band_before"):
            checks.figure(label, reads.get(label))
            checks.expect(f"{label}_known", reads.get(label) is not None)
        checks.figure("band_after_write", reads.get("band_after_write"))
        checks.expect("band_read_only", reads.get("band_after_write") is not None
                      and reads.get("band_after_write") == reads.get("band_before"))

    else:
        raise harness.HarnessError(f"no checks for case {name}")
    return checks


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_case(case, folder):
    """One case in its own folder; returns (name, result, wall seconds)."""
    began = time.monotonic()
    name = case["name"]
    workdir = Path(folder) / name
    # Verilator runs the loop cases several times faster; the reset case
    # counts unknown outputs, which needs Icarus's four-state logic.
    if case.get("kind") == "reset":
        result = {"held": harness.simulate(dict(case, clk1g_running=False), workdir / "held"),
                  "running": harness.simulate(dict(case, clk1g_running=True),
                                              workdir / "running")}
    else:
        result = harness.simulate(case, workdir, simulator="verilator")
    return name, result, time.monotonic() - began


def run_guarded(case, folder):
    try:
        return run_case(case, folder) + (None,)
    except Exception:  # noqa: BLE001  reported by the parent, which exits non-zero
        return case["name"], None, 0.0, traceback.format_exc()


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of rx_logic on the model")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 when a case fails, for a check outside signoff's rows")
    parser.add_argument("--quiet-ring", action="store_true",
                        help="run every case without the parameter file's ring noise")
    args = parser.parse_args(argv)
    if not args.folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    measured = MEASURED_PARAMS.is_file()
    params = str(MEASURED_PARAMS) if measured else None
    print(f"params_measured = {int(measured)}")
    cases = case_list(params, typed_front_end(params, folder))
    if args.only:
        unknown = sorted(set(args.only) - {case["name"] for case in cases})
        if unknown:
            print(f"unknown cases {unknown}", file=sys.stderr)
            return 2
        cases = [case for case in cases if case["name"] in args.only]
    if args.quiet_ring:
        for case in cases:
            case["model"]["ring_noise"] = False
    print(f"ring_noise = {int(not args.quiet_ring)}")

    # longest first, four at once
    order = sorted(cases, key=lambda case: case["name"] not in ("idle_then_data", "reset_in_run"))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_guarded, case, folder) for case in order]
        outcomes = {future.result()[0]: future.result() for future in futures}

    failures = 0
    broken = []
    unknown_outputs = None
    for case in cases:
        name, result, wall, error = outcomes[case["name"]]
        if error is not None:
            broken.append((name, error))
            continue
        checks = judge(name, result)
        if name == "reset_unknown":
            unknown_outputs = max(checks.figures["unknown_after_release_clk1g_held"],
                                  checks.figures["unknown_after_release_clk1g_running"])
        passed = not checks.failed
        failures += 0 if passed else 1
        for figure, value in checks.figures.items():
            print(f"case_{name}_{figure} = {harness.figure_text(value)}")
        print(f"case_{name}_wall_s = {wall:.1f}")
        print(f"case_{name}_pass = {int(passed)}")
        if not passed:
            print(f"case {name} failed: {', '.join(checks.failed)}", file=sys.stderr)

    for name, error in broken:
        print(f"case {name} could not run:\n{error}", file=sys.stderr)
    if unknown_outputs is not None:
        print(f"reset_unknown_outputs = {unknown_outputs}")
    print(f"cases = {len(cases) - len(broken)}")
    print(f"failures = {failures}")
    print(f"wall_s = {time.monotonic() - began:.1f}")
    if args.strict and failures:
        print(f"logic: {failures} failing case(s)")
        return 1
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
