#!/usr/bin/env python3
# ============================================================================
# plot_jtol.py  jitter tolerance plot and table of the model
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rst  # noqa: E402

SPEC_MHZ = 20.0
SPEC_UIPP = 0.2
AXIS_UIPP = (0.01, 4.0)
AXIS_MHZ = (0.7, 60.0)


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def load(path):
    """The search's record, checked for the fields the plot and table use."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise PlotError(f"no search record: {error}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    try:
        for key in ("run", "revision", "updates", "noise_mv", "rj_ui", "limit_log10", "no_sj"):
            record[key]
        rows = record["frequencies"]
        if not rows:
            raise PlotError(f"{path} holds no frequency")
        for row in rows:
            figure = row["tolerance_uipp"] if row["met"] else row["upper_bound_uipp"]
            if not (math.isfinite(row["frequency_mhz"]) and math.isfinite(figure)
                    and row["frequency_mhz"] > 0 and figure >= 0):
                raise PlotError(f"{path}: a row holds no usable figure: {row!r}")
            row["runs"], row["cpu_s"]
    except (KeyError, TypeError) as error:
        raise PlotError(f"{path} lacks a field of the search: {error}") from None
    return record


def cells_of(row):
    """(largest amplitude met, least amplitude missed) as the table gives them."""
    if not row["met"]:
        if row["upper_bound_uipp"] == 0:
            return "none", "0, without SJ"
        return "none", f"{row['upper_bound_uipp']:.3g}, the least tried"
    if row["beyond_bracket"]:
        return f"{row['tolerance_uipp']:.3g}, the most tried", "none"
    return f"{row['tolerance_uipp']:.3g}", f"{row['missed_uipp']:.3g}"


def verdict(row):
    if row is None:
        return f"The search did not run at {SPEC_MHZ:g} MHz."
    where = f"At {SPEC_MHZ:g} MHz"
    if not row["met"]:
        if row["upper_bound_uipp"] == 0:
            return (f"{where} no amplitude meets the limit, since the run without SJ misses it, "
                    f"against the specification's {SPEC_UIPP:g} UIpp.")
        return (f"{where} no amplitude tried meets the limit, the least being "
                f"{row['upper_bound_uipp']:.3g} UIpp, against the specification's "
                f"{SPEC_UIPP:g} UIpp.")
    side = "at or above" if row["tolerance_uipp"] >= SPEC_UIPP else "short of"
    return (f"{where} the largest amplitude met is {row['tolerance_uipp']:.3g} UIpp, {side} "
            f"the specification's {SPEC_UIPP:g} UIpp.")


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(record, png, title):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    rows = sorted(record["frequencies"], key=lambda row: row["frequency_mhz"])
    met = [row for row in rows if row["met"]]
    if met:
        frequency = [row["frequency_mhz"] for row in met]
        tolerance = [row["tolerance_uipp"] for row in met]
        reach = [(row["missed_uipp"] or row["tolerance_uipp"]) - row["tolerance_uipp"]
                 for row in met]
        axes.errorbar(frequency, tolerance, yerr=[[0] * len(met), reach], fmt="o-",
                      color="tab:blue", capsize=3, linewidth=1.0,
                      label="largest amplitude met (bar: to the least missed)")
        beyond = [row for row in met if row["beyond_bracket"]]
        if beyond:
            axes.plot([row["frequency_mhz"] for row in beyond],
                      [row["tolerance_uipp"] for row in beyond], "^", color="tab:blue",
                      markersize=9, label="every amplitude tried met")
    none = [row for row in rows if not row["met"]]
    if none:
        floor = AXIS_UIPP[0] * 1.15
        axes.plot([row["frequency_mhz"] for row in none],
                  [max(row["upper_bound_uipp"], floor) for row in none], "v", color="tab:red",
                  markersize=8, label="none met (upper bound, 0 at the axis)")
    if rows and all(not row["met"] and row["upper_bound_uipp"] == 0 for row in rows):
        axes.text(0.5, 0.3, "no amplitude meets 1e-12: the run without SJ gives "
                  f"10^{record['no_sj']['ber_log10']:.1f}", transform=axes.transAxes,
                  ha="center", fontsize=8, color="tab:red")
    axes.plot([SPEC_MHZ], [SPEC_UIPP], "s", color="black", markersize=7,
              label=f"specification: {SPEC_UIPP:g} UIpp at {SPEC_MHZ:g} MHz")

    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(*AXIS_MHZ)
    axes.set_ylim(*AXIS_UIPP)
    axes.set_xlabel("SJ frequency (MHz)")
    axes.set_ylabel("SJ amplitude (UIpp)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def document(record, png_name, command):
    rows = sorted(record["frequencies"], key=lambda row: row["frequency_mhz"])
    cells = [("SJ frequency (MHz)", "Largest met (UIpp)", "Least missed (UIpp)", "Runs",
              "CPU (s)")]
    cells += [(f"{row['frequency_mhz']:g}", *cells_of(row), str(row["runs"]),
               f"{row['cpu_s']:.0f}") for row in rows]
    widths = [max(len(cell[column]) for cell in cells) for column in range(len(cells[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(cell_row):
        return "  ".join(f"{cell:<{width}}" for cell, width in zip(cell_row, widths)).rstrip()

    table = [rule, line(cells[0]), rule] + [line(cell_row) for cell_row in cells[1:]] + [rule]

    zero = record["no_sj"]
    noise = record["noise"]
    per_root_ns = 1e12 / math.sqrt(1e9)
    total = sum(row["cpu_s"] for row in rows) + zero.get("cpu_s", 0.0)
    spec = next((row for row in rows if row["frequency_mhz"] == SPEC_MHZ), None)
    sections = [
        ("Jitter Tolerance of the Model", None, [
            f"This document is written by {command} from the search that "
            f"benches/jitter_tolerance.py made on the parameters of a run of "
            f"`{record['run']}`, with the sources of revision {record['revision']}. Every figure "
            "comes from the model and the logic, the real rx_logic in Icarus trained and "
            "tracking on the slice model. None comes from a schematic or a layout."]),
        ("1 Method", "=", [
            "Each point is a tracking run of rx_logic on the model from 10 % above the target, "
            "the transmitter 300 ppm fast, with the far end's sinusoidal jitter on the data from "
            "the start and the ring's and the DAC's noise of the parameter set on, from fixed "
            f"seeds. The ring's κ is {noise['ring_kappa_s'] * per_root_ns:.3g} ps/√ns, the "
            f"DAC's {noise['dac_kappa_s'] * per_root_ns:.3g} ps/√ns below its corner and its "
            f"floor's {noise.get('dac_floor_kappa_s', 0.0) * per_root_ns:.3g} ps/√ns"
            f"{', ' + noise['source'] if noise.get('source') else ''}. After lock, "
            f"{record['updates']:,} updates are kept, and each clk1g cycle's sampling phase is "
            "taken against the eye of the jittered data. The part of that phase error at the "
            "SJ's frequency is fitted by least squares and enters as a sinusoid of the fitted "
            "amplitude, and the rest as its mean and a Gaussian of its rms, never as its "
            "histogram, whose tail a run of this length can't reach. The BER estimate is the "
            f"statistical eye at the run's trained peaking code with {record['noise_mv']:g} "
            f"mVrms of input noise and {record['rj_ui']:g} UIrms of RJ, convolved with that "
            "density and read at the eye's middle. Each run also gives its count of "
            "independent phase-error samples.",
            "The search first runs the same case without SJ. Where that run already misses "
            f"1e-{-record['limit_log10']:g}, no amplitude can meet it and no run is made. "
            f"Otherwise it runs {', '.join(f'{value:g}' for value in record['bracket_uipp'])} "
            "UIpp at once, then rounds of "
            f"{' and '.join(str(count) for count in record['refine_points'])} amplitudes "
            "evenly spaced on a log scale between the largest amplitude met and the least "
            "missed. The figure is the largest amplitude met below the least one missed."]),
        ("2 Results", "=", [
            f"The run without SJ gives a BER estimate of 10^{zero['ber_log10']:.1f}, with "
            f"{zero['phase_error_rms_ui']:.3f} UI rms of sampling-phase error and "
            f"{zero['phase_slips']} cycle slips. The table below gives the tolerance at each SJ "
            "frequency, which doc/jitter_tolerance.png plots against the specification's "
            f"point. {verdict(spec)}",
            "\n".join(table),
            f"The search took {total / 60:.1f} CPU minutes in all."]),
    ]
    lines = rst.section_lines(sections)
    lines += [f".. image:: {png_name}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter tolerance plot and table")
    parser.add_argument("record", type=Path, help="jitter_tolerance.json of a search")
    parser.add_argument("png", type=Path)
    parser.add_argument("rst", type=Path)
    parser.add_argument("--title", default="Jitter tolerance at tt, model and logic")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
        plot(record, args.png, f"{args.title}\n{record['run']}")
        args.rst.write_text(document(record, args.png.name,
                                     "benches/plot_jtol.py, the second step of `make jtol`,"))
    except (PlotError, OSError) as error:
        print(f"plot_jtol: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
