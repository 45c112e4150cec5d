#!/usr/bin/env python3
# ============================================================================
# wire_load.py  margin table of the wire-load study
# ============================================================================

import argparse
import math
import os
import re
import sys
import tomllib

BENCHES  = ("frontend", "blocks", "mismatch", "lane")
CORNERS  = ("tt", "ss", "ff")
CONFIGS  = ("signoff/rx.limits.toml", "signoff/rx.toml")


class StudyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(paths):
    """Rows with a min or max on the study's benches, in file order."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench not in BENCHES or row.get("stretch"):
                continue
            if "min" not in row and "max" not in row:
                raise StudyError(f"row {row['name']} has no limit")
            rows.append({"name": row["name"], "figure": row["figure"], "unit": row.get("unit", ""),
                         "min": row.get("min"), "max": row.get("max")})
    if not rows:
        raise StudyError("no rows on the study's benches")
    return rows


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
LOGS = ("command.log", "post.log", "run.log")


def read_figures(folder):
    """{(bench, corner, figure): value} from every run log under one load's folder.

    A run folder is spec/BENCH/CORNER or spec/BENCH/CORNER_PARAMETER_VALUE, as
    signoff sim names it. The logs are read because signoff's own table
    leaves out every corner of a row that one corner could not measure.
    """
    figures = {}
    found = False
    for bench in BENCHES:
        base = os.path.join(folder, bench, "spec", bench)
        if not os.path.isdir(base):
            continue
        for run in sorted(os.listdir(base)):
            corner = run.split("_")[0]
            for log in LOGS:
                path = os.path.join(base, run, log)
                if not os.path.exists(path):
                    continue
                found = True
                with open(path, errors="replace") as handle:
                    for line in handle:
                        match = FIGURE_LINE.match(line.strip())
                        if not match:
                            continue
                        try:
                            value = float(match.group(2))
                        except ValueError:
                            continue
                        figures[(bench, corner, match.group(1))] = value
    if not found:
        raise StudyError(f"{folder}: no bench results")
    return figures


def read_values(folder, rows):
    """{(row, corner): value} for the rows, from the run logs."""
    figures = read_figures(folder)
    values = {}
    for row in rows:
        bench, name = row["figure"].split(".", 1)
        for corner in CORNERS:
            if (bench, corner, name) in figures:
                values[(row["name"], corner)] = figures[(bench, corner, name)]
    return values


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def margin(row, value):
    """Distance to the nearer limit, positive when the row holds."""
    if value is None or not math.isfinite(value):
        return None
    distances = []
    if row["min"] is not None:
        distances.append(value - row["min"])
    if row["max"] is not None:
        distances.append(row["max"] - value)
    return min(distances)


def study(rows, base, doubled):
    """One entry per row and corner: both figures, both margins and the move."""
    entries = []
    for row in rows:
        for corner in CORNERS:
            first = base.get((row["name"], corner))
            second = doubled.get((row["name"], corner))
            moved = None if first is None or second is None else second - first
            entries.append({"row": row, "corner": corner, "base": first, "doubled": second,
                            "base_margin": margin(row, first), "doubled_margin": margin(row, second),
                            "moved": moved})
    return entries


def largest_move(entries):
    """Entry whose figure moved most against the size of its nearer limit, as a fraction.

    Rows whose limit is zero (bit errors) are judged by their margin alone
    and take no part.
    """
    best = None
    for entry in entries:
        row = entry["row"]
        if entry["moved"] is None:
            continue
        limits = [abs(value) for value in (row["min"], row["max"]) if value is not None]
        if not limits or min(limits) == 0:
            continue
        change = abs(entry["moved"]) / min(limits)
        if best is None or change > best[0]:
            best = (change, entry)
    return best


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    if value is None:
        return "no figure"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f">= {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def table(entries, command):
    head = ["Row", "Corner", "Limit", "Unit", "0.15 fF", "0.3 fF", "Margin 0.15 fF",
            "Margin 0.3 fF", "Moved", "At 0.3 fF"]
    body = []
    for entry in entries:
        held = entry["doubled_margin"]
        status = "no figure" if held is None else ("holds" if held >= 0 else "fails")
        body.append([entry["row"]["name"], entry["corner"], limit_text(entry["row"]),
                     entry["row"]["unit"], number(entry["base"]), number(entry["doubled"]),
                     number(entry["base_margin"]), number(entry["doubled_margin"]),
                     number(entry["moved"]), status])
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [f".. Generated by {command}; do not edit.", "", rule,
             " ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    best = largest_move(entries)
    if best is not None:
        change, entry = best
        lines += ["", f"Largest move: {entry['row']['name']} at {entry['corner']}, "
                      f"{100 * change:.0f} % of its limit."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="margin table of the wire-load study")
    parser.add_argument("base", help="run folder at 0.15 fF (one subfolder a bench)")
    parser.add_argument("doubled", help="run folder at 0.3 fF")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    rows = read_rows([os.path.join(args.root, path) for path in CONFIGS])
    entries = study(rows, read_values(args.base, rows), read_values(args.doubled, rows))
    command = "python3 benches/wire_load.py " + " ".join([args.base, args.doubled])
    sys.stdout.write(table(entries, command))
    missing = [entry for entry in entries if entry["base"] is None or entry["doubled"] is None]
    for entry in missing:
        print(f"no figure: {entry['row']['name']} at {entry['corner']}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
