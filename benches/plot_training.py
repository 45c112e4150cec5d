#!/usr/bin/env python3
# ============================================================================
# plot_training.py  fine code and sampling phase during training
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(path, start):
    runs = json.loads(Path(path).read_text())
    if start not in runs or not runs[start]:
        raise ValueError(f"{path}: no trace for the start '{start}'")
    rows = [row for row in runs[start] if len(row) >= 3]
    if len(rows) < 2:
        raise ValueError(f"{path}: the trace of '{start}' has fewer than two points")
    time_us = [float(row[0]) for row in rows]
    fine = [float(row[1]) for row in rows]
    phase = [float(row[2]) if row[2] is not None else math.nan for row in rows]
    return time_us, fine, phase


def main(argv=None):
    parser = argparse.ArgumentParser(description="training trace plot")
    parser.add_argument("training", type=Path, help="training.json of a blocks bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--start", default="above")
    parser.add_argument("--title", default="Training on the model")
    args = parser.parse_args(argv)
    try:
        time_us, fine, phase = read_trace(args.training, args.start)
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.step(time_us, fine, where="post", color="tab:blue", linewidth=0.8)
    top.set_ylabel("fine code")
    top.grid(alpha=0.3)
    bottom.plot(time_us, phase, ".", color="tab:red", markersize=1.5)
    bottom.set_ylabel("sampling phase (UI)")
    bottom.set_xlabel("time from reset release (us)")
    bottom.set_ylim(-0.55, 0.55)
    bottom.grid(alpha=0.3)
    top.set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
