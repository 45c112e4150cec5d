# ============================================================================
# test_dac_linearity.py  known answers for the fine DAC's linearity
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks_sims  # noqa: E402
import dac_linearity  # noqa: E402

LinearityError = dac_linearity.LinearityError
CODES = dac_linearity.CODES
UNIT = 30e-9
BASE = 90e-6
WEIGHTS = [1 << bit for bit in range(10)]
RING = {"ring_track_band": 12.0, "ring_track_fine": 243.0, "ring_vring_track_v": 0.288}


def binary_dac(weights=WEIGHTS, unit=UNIT, base=BASE):
    """Current of every code of a DAC with the given bit weights, in units."""
    bits = (np.arange(CODES)[:, None] >> np.arange(10)) & 1
    return base + unit * (bits @ np.asarray(weights, dtype=float))


def bare_bench(folder):
    bench = blocks_sims.Bench.__new__(blocks_sims.Bench)
    bench.workdir = Path(folder)
    bench.vdd = 0.7
    bench.cpu = {}
    bench.supplies = lambda: ["vrx vdd_rx 0 0.7", "vdig vdd_dig 0 0.7"]
    return bench


def raw_file(path, names, rows):
    """Binary ngspice raw file of real vectors, one row a point."""
    rows = np.atleast_2d(np.asarray(rows, dtype="<f8"))
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    path.write_bytes(blob + rows.tobytes())


def code_names(count=CODES):
    return [f"i(vh_c{code})" for code in range(count)]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_dac_has_no_dnl():
    result = dac_linearity.linearity(binary_dac())
    assert result["lsb"] == pytest.approx(UNIT, rel=1e-9)
    assert result["dnl_max"] < 1e-6
    assert result["inl_max"] < 1e-6
    assert result["floor"] < 1e-6
    assert result["monotonic"] == 1


def test_missing_code_gives_a_double_step():
    currents = binary_dac()
    currents[300:] += UNIT
    result = dac_linearity.linearity(currents)
    lsb = 1024 / 1023
    assert result["lsb"] == pytest.approx(UNIT * lsb)
    assert result["worst_code"] == 300
    assert result["worst_lsb"] == pytest.approx(2 / lsb - 1)
    assert result["dnl_max"] == pytest.approx(2 / lsb - 1)
    assert result["monotonic"] == 1


def test_falling_major_carry_is_not_monotonic():
    weights = list(WEIGHTS)
    weights[9] = 510
    result = dac_linearity.linearity(binary_dac(weights))
    lsb = 1021 / 1023
    assert result["worst_code"] == 512
    assert result["worst_lsb"] == pytest.approx(-1 / lsb - 1)
    assert result["monotonic"] == 0


def test_doubled_bit_weight_is_caught():
    weights = list(WEIGHTS)
    weights[5] = 64
    result = dac_linearity.linearity(binary_dac(weights))
    lsb = 1055 / 1023

    # 63 to 64: bit 5 falls by 64 units while bit 6 adds 64, bits 0-4 fall by 31
    assert result["worst_code"] == 64
    assert result["worst_lsb"] == pytest.approx(-31 / lsb - 1)
    assert result["inl_max"] == pytest.approx(64 / lsb - 32)
    assert result["monotonic"] == 0


def test_falling_dac_is_caught():
    result = dac_linearity.linearity(binary_dac(base=BASE + 1023 * UNIT, unit=-UNIT))
    assert result["monotonic"] == 0
    assert result["worst_lsb"] == pytest.approx(-2)
    assert result["dnl_max"] == pytest.approx(2)


def test_floor_is_the_spread_of_bit_zero_steps():
    currents = binary_dac()
    currents[501:] += 0.05 * UNIT
    currents[601:] -= 0.03 * UNIT
    result = dac_linearity.linearity(currents)
    lsb = (1023 + 0.02) / 1023
    assert result["floor"] == pytest.approx(0.05 / lsb, rel=1e-3)


# ----------------------------------------------------------------------------
# Worst step in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("small, large", [(100, 700), (700, 100)])
def test_worst_step_is_the_largest_either_way(small, large):
    currents = binary_dac()
    currents[small:] += 0.4 * UNIT
    currents[large:] -= 0.7 * UNIT
    result = dac_linearity.linearity(currents)
    assert result["worst_code"] == large
    assert result["worst_lsb"] < 0
    lsb = (1023 - 0.3) / 1023
    assert result["dnl_max"] == pytest.approx(1 - 0.3 / lsb)


@pytest.mark.parametrize("first, second", [(240, 246), (246, 240)])
def test_near_track_takes_the_larger_step(first, second):
    dnl = np.zeros(CODES - 1)
    dnl[first - 1] = 0.2
    dnl[second - 1] = -0.6
    assert dac_linearity.near_code(dnl, 243, span=3) == pytest.approx(0.6)
    assert dac_linearity.near_code(dnl, 243, span=2) == 0.0


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_operating_code_reads_the_ring_figures():
    assert dac_linearity.operating_code(RING, 0.7) == (12, 243, 0.288)


@pytest.mark.parametrize("name, value, match", [
    ("ring_track_band", None, "missing"),
    ("ring_track_band", 11.5, "integer"),
    ("ring_track_band", 16, "integer"),
    ("ring_track_fine", math.nan, "integer"),
    ("ring_track_fine", "code", "not a number"),
    ("ring_vring_track_v", math.nan, "outside"),
    ("ring_vring_track_v", 0.75, "outside"),
])
def test_garbled_ring_figures_fail(name, value, match):
    figures = dict(RING)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(LinearityError, match=match):
        dac_linearity.operating_code(figures, 0.7)


def test_wrong_length_or_bad_values_fail():
    with pytest.raises(LinearityError, match="not 1024"):
        dac_linearity.linearity(binary_dac()[:-1])
    currents = binary_dac()
    currents[17] = np.nan
    with pytest.raises(LinearityError, match="finite"):
        dac_linearity.linearity(currents)
    with pytest.raises(LinearityError, match="flow into"):
        dac_linearity.linearity(-binary_dac())
    with pytest.raises(LinearityError, match="does not change"):
        dac_linearity.linearity(np.full(CODES, BASE))


# ----------------------------------------------------------------------------
# Deck and run file
# ----------------------------------------------------------------------------

def test_deck_gives_every_code_its_own_instance(tmp_path):
    lines = dac_linearity.deck_lines(bare_bench(tmp_path), 12, 0.288, 25.0)
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("xc")}
    assert len(instances) == CODES
    pins = instances["xc303"]
    assert pins[1:5] == ["one", "one", "zero", "zero"]
    code = sum(1 << bit for bit, net in enumerate(reversed(pins[5:15])) if net == "one")
    assert code == 303
    assert pins[-1] == "ring_dac"
    assert "vheld held 0 dc 0.288000" in lines
    assert "op" in lines
    assert sum(line.count("i(vh_c") for line in lines if line.startswith(".save")) == CODES


@pytest.mark.parametrize("temperature, line", [
    (25.0, "op"),
    (-40.0, "dc temp 25 -40 -64.999999"),
    (125.0, "dc temp 25 125 99.999999"),
])
def test_corner_temperature_is_reached_in_one_step(temperature, line):
    assert dac_linearity.temperature_lines(temperature) == [line]


def test_temperature_that_is_not_finite_fails():
    with pytest.raises(LinearityError, match="finite"):
        dac_linearity.temperature_lines(math.nan)


def test_run_file_gives_currents_at_the_corner(tmp_path):
    bench = bare_bench(tmp_path)
    raw = tmp_path / f"{dac_linearity.RUN}.raw"
    raw_file(raw, ["v(one)", "v(zero)", *code_names()], [0.7, 0.0, *binary_dac()])
    assert dac_linearity.read_currents(bench, 25.0) == pytest.approx(binary_dac())

    start = [25.0, 0.7, 0.0, *binary_dac(unit=2 * UNIT)]
    corner = [-39.999999, 0.7, 0.0, *binary_dac()]
    raw_file(raw, ["temp-sweep", "v(one)", "v(zero)", *code_names()], [start, corner])
    assert dac_linearity.read_currents(bench, -40.0) == pytest.approx(binary_dac())


def test_run_file_missing_code_level_or_corner_fails(tmp_path):
    bench = bare_bench(tmp_path)
    raw = tmp_path / f"{dac_linearity.RUN}.raw"
    raw_file(raw, ["v(one)", "v(zero)", *code_names(CODES - 1)],
             [0.7, 0.0, *binary_dac()[:-1]])
    with pytest.raises(LinearityError, match="fine code 1023"):
        dac_linearity.read_currents(bench, 25.0)

    raw_file(raw, ["v(one)", "v(zero)", *code_names()], [0.35, 0.0, *binary_dac()])
    with pytest.raises(LinearityError, match="one"):
        dac_linearity.read_currents(bench, 25.0)

    # an operating point where the corner needs the sweep
    raw_file(raw, ["v(one)", "v(zero)", *code_names()], [0.7, 0.0, *binary_dac()])
    with pytest.raises(LinearityError, match="operating point"):
        dac_linearity.read_currents(bench, -40.0)

    # a sweep cut short at its start
    raw_file(raw, ["temp-sweep", "v(one)", "v(zero)", *code_names()],
             [25.0, 0.7, 0.0, *binary_dac()])
    with pytest.raises(LinearityError, match="ends at 25"):
        dac_linearity.read_currents(bench, -40.0)

    raw.unlink()
    with pytest.raises(blocks_sims.BlockError):
        dac_linearity.read_currents(bench, 25.0)
