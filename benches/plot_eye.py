#!/usr/bin/env python3
# ============================================================================
# plot_eye.py  slicer-input eye of a lane run
# ============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer-input eye of a lane run")
    parser.add_argument("run", help="lane run folder with lane.raw and lane.json")
    parser.add_argument("png")
    parser.add_argument("--title", default="Slicer-input eye, schematic lane")
    args = parser.parse_args(argv)

    run = Path(args.run)
    window = json.loads((run / "lane.json").read_text())
    waves = measure.read_raw(run / "lane.raw")
    time_axis = waves["time"]
    value = waves["v(xrx.slp)"] - waves["v(xrx.sln)"]
    unit = window["unit"]

    # two UI around every compared bit centre
    phase = np.linspace(-1.0, 1.0, 161)
    centres = window["centre"] + np.arange(len(window["bits"])) * unit
    traces = [measure.sample(time_axis, value, centre + phase * unit) for centre in centres]

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    for trace in traces:
        axes.plot(phase, 1e3 * trace, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("Phase from eye centre (UI)")
    axes.set_ylabel("Differential (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
