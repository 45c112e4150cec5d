#!/usr/bin/env python3
# ============================================================================
# frontend_post.py  CTLE boost and return loss from AC data
# ============================================================================

import os
import sys

import numpy as np


class PostError(ValueError):
    pass


# ----------------------------------------------------------------------------
# AC data files
# ----------------------------------------------------------------------------

def read_ac(path):
    """Complex vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise PostError(f"{path}: {error}") from error
    except ValueError as error:
        raise PostError(f"{path}: {error}") from error

    names = header[1:]
    if not header or header[0].lower() != "frequency" or len(names) < 2 or len(names) % 2:
        raise PostError(f"{path}: header is not frequency and complex pairs")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise PostError(f"{path}: {rows.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise PostError(f"{path}: values that are not finite")

    freq = rows[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise PostError(f"{path}: frequency does not rise")
    vectors = {}
    for index in range(0, len(names), 2):
        if names[index] != names[index + 1]:
            raise PostError(f"{path}: {names[index]} has no imaginary column")
        vectors[names[index].lower()] = rows[:, 1 + index] + 1j * rows[:, 2 + index]
    return freq, vectors


def at_frequency(freq, values, point):
    """Complex value at one frequency, linear in log frequency between points."""
    if not freq[0] <= point <= freq[-1]:
        raise PostError(f"{point:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    axis = np.log(freq)
    return np.interp(np.log(point), axis, values.real) + 1j * np.interp(np.log(point), axis, values.imag)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def boost_db(freq, gain, f_low=10e6, f_high=8e9):
    """Gain at f_high over gain at f_low, in dB."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    low = abs(at_frequency(freq, gain, f_low))
    high = abs(at_frequency(freq, gain, f_high))
    if low == 0 or high == 0:
        raise PostError("zero gain")
    return 20 * np.log10(high / low)


def return_loss_db(freq, zdiff, z0=100.0, f_max=8e9):
    """Worst (lowest) return loss from the first point of the sweep to f_max, in dB."""
    freq = np.asarray(freq, dtype=float)
    zdiff = np.asarray(zdiff, dtype=complex)
    keep = freq <= f_max
    if keep.sum() < 2:
        raise PostError("fewer than two points below f_max")
    points = zdiff[keep]
    if freq[-1] > f_max > freq[keep][-1]:
        points = np.append(points, at_frequency(freq, zdiff, f_max))
    reflection = np.abs((points - z0) / (points + z0)).max()
    if reflection == 0:
        return float("inf")
    return -20 * np.log10(reflection)


RUNS = {"low": "frontend_low.dat", "high": "frontend_high.dat",
        "code7": "frontend_code7.dat", "code8": "frontend_code8.dat"}


def frontend_figures(folder):
    runs = {}
    for name, filename in RUNS.items():
        freq, vectors = read_ac(os.path.join(folder, filename))
        missing = {"pad", "out", "current"} - set(vectors)
        if missing:
            raise PostError(f"{filename}: missing vectors: " + " ".join(sorted(missing)))
        runs[name] = (freq, vectors)

    boost = {name: boost_db(freq, vectors["out"] / vectors["pad"])
             for name, (freq, vectors) in runs.items()}
    return {
        "boost_min_db": boost["low"],
        "boost_max_db": boost["high"],
        "return_loss_db": min(return_loss_db(freq, vectors["pad"] / vectors["current"])
                              for freq, vectors in runs.values()),
        "boost_code7_db": boost["code7"],
        "boost_code8_db": boost["code8"],
        "boost_msb_step_db": boost["code8"] - boost["code7"],
    }


def main():
    figures = frontend_figures(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
