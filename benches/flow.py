#!/usr/bin/env python3
# ============================================================================
# flow.py  stock flow of rx_logic and its routed timing
# ============================================================================

import argparse
import gzip
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import command  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
OPENROAD = os.environ.get("OPENROAD_EXE", "openroad")

UNIT_SECONDS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def sections(text):
    """Blocks of the timing log between '=== name' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in found:
                raise FlowError(f"section '{name}' twice in the timing log")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("timing log ends early: no '=== end' line")
    return {key: "\n".join(lines) for key, lines in found.items()}


def time_unit_ns(text):
    """Nanoseconds per unit of time in OpenSTA's report_units."""
    match = re.search(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no time unit in report_units")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * UNIT_SECONDS[match.group(2)] / 1e-9


GROUP_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
END_ROW = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.?\d*)\s+(-?\d+\.?\d*)\s+(-?\d+\.?\d*)"
                     r"\s+\((MET|VIOLATED)\)\s*$")
KINDS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}


def group_slacks(text, kind):
    """Worst slack of each path group in a report_checks -format end table, in report units.

    Every line must be a known one, every group must hold exactly one row of
    the asked kind, and MET or VIOLATED must agree with the slack's sign.
    """
    header = KINDS[kind]
    slacks = {}
    group = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if stripped.startswith(("Required", "Endpoint")):
            continue
        match = GROUP_HEADER.match(stripped)
        if match:
            if match.group(1) != header:
                raise FlowError(f"{kind} report holds a '{match.group(1)}' table, line {number}")
            group = match.group(2)
            if group in slacks:
                raise FlowError(f"{kind} group {group} twice, line {number}")
            slacks[group] = None
            continue
        match = END_ROW.match(stripped)
        if match and group is not None:
            if slacks[group] is not None:
                raise FlowError(f"{kind} group {group} has two rows, line {number}")
            slack = float(match.group(5))
            violated = match.group(6) == "VIOLATED"
            if violated != (slack < 0):
                raise FlowError(f"{kind} slack {slack} marked {match.group(6)}, line {number}")
            slacks[group] = slack
            continue
        raise FlowError(f"unparsed line {number} of the {kind} report: {stripped[:100]}")
    if not slacks:
        raise FlowError(f"no {kind} path groups in the report")
    empty = [name for name, slack in slacks.items() if slack is None]
    if empty:
        raise FlowError(f"{kind} groups without a path: {' '.join(empty)}")
    return slacks


def worst_slack(slacks):
    """(group, slack) of the least slack over the groups."""
    if not slacks:
        raise FlowError("no slacks to pick the worst from")
    group = min(slacks, key=lambda name: slacks[name])
    return group, slacks[group]


DERATE = re.compile(r"^set_timing_derate\s+((?:-\w+\s+)+)(-?\d+\.?\d*)\s*$")
DERATE_KINDS = ("cell_delay", "net_delay")


def derate_pct(sdc_text):
    """Least of the early and late derates, in percent, from the timer's own write_sdc.

    A line without -cell_delay or -net_delay covers both. Cell and net delays
    must both be derated early and late, and a derate on named objects is
    refused, because it would hold for those objects alone.
    """
    values = {}
    for line in sdc_text.splitlines():
        stripped = line.strip()
        if not stripped.startswith("set_timing_derate"):
            continue
        match = DERATE.match(stripped)
        if not match:
            raise FlowError(f"unparsed derate line: {stripped}")
        flags = match.group(1).split()
        unknown = set(flags) - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                                "-rise", "-fall", "-data", "-clock"}
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        if unknown or len(sides) != 1:
            raise FlowError(f"derate line without exactly one side: {stripped}")
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay", "-cell_check")]
        for kind in kinds or DERATE_KINDS:
            values.setdefault((sides[0], kind), []).append(float(match.group(2)))
    needed = [(side, kind) for side in ("early", "late") for kind in DERATE_KINDS]
    missing = [f"{side} {kind}" for side, kind in needed if (side, kind) not in values]
    if missing:
        raise FlowError(f"no derate applied for: {', '.join(missing)}")
    early = max(max(values[("early", kind)]) for kind in DERATE_KINDS)
    late = min(min(values[("late", kind)]) for kind in DERATE_KINDS)
    return round(min(100.0 * (1.0 - early), 100.0 * (late - 1.0)), 6)


DESIGN_FIGURES = ("cells", "cell_area_um2", "core_area_um2")


def design_figures(text):
    """Cell count, cell area and core area, with the utilisation they give."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in DESIGN_FIGURES or parts[0] in values:
            raise FlowError(f"unparsed line {number} of the design section: {line.strip()[:100]}")
        try:
            values[parts[0]] = float(parts[1])
        except ValueError as error:
            raise FlowError(f"design figure {parts[0]} is not a number: {parts[1]}") from error
    missing = [name for name in DESIGN_FIGURES if name not in values]
    if missing:
        raise FlowError(f"design section gives no {' '.join(missing)}")
    if values["cells"] <= 0 or values["core_area_um2"] <= 0:
        raise FlowError("design section gives an empty block")
    values["utilization_pct"] = 100.0 * values["cell_area_um2"] / values["core_area_um2"]
    return values


def unannotated_nets(text):
    """Drivers with loads that the SPEF leaves out."""
    match = re.search(r"^unannotated loaded drivers (\d+)$", text, re.MULTILINE)
    if not match or not re.search(r"^unannotated dangling drivers \d+$", text, re.MULTILINE):
        raise FlowError("no count of unannotated drivers in the annotation section")
    return int(match.group(1))


def route_violations(report_text, metrics):
    """Violations left by the detailed router: its report and its metric must agree."""
    counted = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"no {key} in the detailed router's metrics")
    reported = int(metrics[key])
    if counted != reported:
        raise FlowError(f"router report lists {counted} violations, its metric {reported}")
    return reported


def corner_conditions(libraries):
    """(volts, degrees) shared by a corner's Liberty files, from their headers."""
    found = set()
    for path in libraries:
        opener = gzip.open if str(path).endswith(".gz") else open
        with opener(path, "rt") as handle:
            head = handle.read(20000)
        volts = re.search(r"nom_voltage\s*:\s*([\d.]+)", head)
        degrees = re.search(r"nom_temperature\s*:\s*(-?[\d.]+)", head)
        if not volts or not degrees:
            raise FlowError(f"no nominal conditions in {path}")
        found.add((float(volts.group(1)), float(degrees.group(1))))
    if len(found) != 1:
        raise FlowError(f"Liberty files of one corner at different conditions: {sorted(found)}")
    return found.pop()


def flow_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow gives no {' '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(arguments, log, environment=None):
    with open(log, "w") as handle:
        done = subprocess.run(arguments, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment, cwd=ROOT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{Path(arguments[0]).name} exited {done.returncode}; end of {log}:\n"
                        + "\n".join(tail))


def corner_timing(log_text, applied_sdc):
    """Worst setup and hold slack in ns, and the derate, of one corner's timing log."""
    parts = sections(log_text)
    for name in ("units", "annotation", "setup", "hold", "design"):
        if name not in parts:
            raise FlowError(f"no '{name}' section in the timing log")
    unit = time_unit_ns(parts["units"])
    unannotated = unannotated_nets(parts["annotation"])
    if unannotated:
        raise FlowError(f"{unannotated} drivers without routed parasitics")
    setup_group, setup = worst_slack(group_slacks(parts["setup"], "setup"))
    hold_group, hold = worst_slack(group_slacks(parts["hold"], "hold"))
    return {"setup_ns": setup * unit, "hold_ns": hold * unit,
            "setup_group": setup_group, "hold_group": hold_group,
            "derate_pct": derate_pct(applied_sdc), "design": design_figures(parts["design"])}


def check_corner_order(conditions):
    if conditions["slow"][0] >= conditions["fast"][0]:
        raise FlowError(f"slow Liberty at {conditions['slow'][0]} V is not below the fast "
                        f"one at {conditions['fast'][0]} V")


def slack_figures(timing):
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_ns"]
    figures["derate_pct"] = min(timing[corner]["derate_pct"] for corner in CORNERS)
    return figures


def time_corner(corner, libraries, results, folder):
    """One OpenROAD session: this corner's Liberty alone, the flow's SPEF, the project's SDC."""
    log = folder / f"timing_{corner}.log"
    applied = folder / f"applied_{corner}.sdc"
    environment = dict(os.environ, RX_LIBS=" ".join(libraries),
                       RX_ODB=str(results / "6_final.odb"), RX_SPEF=str(results / "6_final.spef"),
                       RX_SDC=str(SDC), RX_APPLIED_SDC=str(applied))
    run([OPENROAD, "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING_TCL)],
        log, environment)
    if not applied.is_file():
        raise FlowError(f"timer wrote no {applied}")
    try:
        timing = corner_timing(log.read_text(errors="replace"), applied.read_text())
    except FlowError as error:
        raise FlowError(f"{log}: {error}") from error
    print(f"{corner}: worst setup in group {timing['setup_group']}, "
          f"worst hold in group {timing['hold_group']}", file=sys.stderr)
    return timing


def main(argv=None):
    parser = argparse.ArgumentParser(description="stock flow of rx_logic and its routed timing")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--timing-only", action="store_true",
                        help="time the finished block already in the folder")
    args = parser.parse_args(argv)
    if not args.folder:
        print("no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "work"
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    began = time.monotonic()
    clock = command.CpuClock()

    # the flow is one of the sign-off run's longest paths
    with command.ahead():
        try:
            run([str(FLOW_SCRIPT), str(work), "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                folder / "flow_variables.log")
            variables = flow_variables((folder / "flow_variables.log").read_text(),
                                       ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
            if not args.timing_only:
                run([str(FLOW_SCRIPT), str(work)], folder / "flow.log")
            for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
                if not (results / name).is_file():
                    raise FlowError(f"flow left no {name} in {results}")

            libraries = {"slow": variables["SLOW_LIB_FILES"], "fast": variables["FAST_LIB_FILES"]}
            conditions = {corner: corner_conditions(libraries[corner]) for corner in CORNERS}
            check_corner_order(conditions)
            timing = {corner: time_corner(corner, libraries[corner], results, folder)
                      for corner in CORNERS}

            route_metrics = json.loads((logs / "5_2_route.json").read_text())
            violations = route_violations((reports / "5_route_drc.rpt").read_text(), route_metrics)
            figures = {"route_violations": violations, **slack_figures(timing),
                       "slow_vdd_v": conditions["slow"][0], "fast_vdd_v": conditions["fast"][0],
                       **timing["slow"]["design"]}
        except (FlowError, OSError, ValueError) as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1

    figures["cpu_s"] = clock.seconds()
    figures["wall_s"] = time.monotonic() - began
    command.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
