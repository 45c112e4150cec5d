# ============================================================================
# test_wire_load.py  tests of the wire-load study's table
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import wire_load  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
LOW  = {"name": "eye", "figure": "lane.eye_height_mv", "unit": "mV", "min": 70, "max": None}
HIGH = {"name": "energy", "figure": "lane.energy_pj_per_bit", "unit": "pJ", "min": None, "max": 1.0}
BAND = {"name": "phase", "figure": "lane.start_phase_error_ui", "unit": "UI", "min": -0.05, "max": 0.05}


def write_values(folder, bench, lines):
    path = folder / bench / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_margin_of_a_minimum():
    assert wire_load.margin(LOW, 176) == pytest.approx(106)
    assert wire_load.margin(LOW, 60) == pytest.approx(-10)


def test_margin_of_a_maximum():
    assert wire_load.margin(HIGH, 0.2) == pytest.approx(0.8)
    assert wire_load.margin(HIGH, 1.5) == pytest.approx(-0.5)


def test_margin_of_a_band_takes_the_nearer_limit():
    assert wire_load.margin(BAND, 0.04) == pytest.approx(0.01)
    assert wire_load.margin(BAND, -0.152) == pytest.approx(-0.102)


def test_margin_without_figure():
    assert wire_load.margin(LOW, None) is None


def test_study_moves_and_largest_in_both_orders():
    base = {("eye", "tt"): 176.0, ("energy", "tt"): 0.2}
    doubled = {("eye", "tt"): 150.0, ("energy", "tt"): 0.22}
    for rows in ([LOW, HIGH], [HIGH, LOW]):
        entries = wire_load.study(rows, base, doubled)
        eye = [entry for entry in entries if entry["row"] is LOW and entry["corner"] == "tt"][0]
        assert eye["moved"] == pytest.approx(-26)
        change, entry = wire_load.largest_move(entries)
        assert entry["row"] is LOW
        assert change == pytest.approx(26 / 106)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_rows_from_the_configuration():
    rows = wire_load.read_rows([os.path.join(ROOT, path) for path in wire_load.CONFIGS])
    names = [row["name"] for row in rows]
    assert "eye_height_slow" in names and "offset_sigma" in names and "dac_step" in names
    assert "logic_failures" not in names and "ber_estimate" not in names


def test_values_read(tmp_path):
    write_values(tmp_path, "lane", ["eye_height_slow,ss,168.0,mV,schematic"])
    assert wire_load.read_values(str(tmp_path)) == {("eye_height_slow", "ss"): 168.0}


def test_values_of_a_run_with_a_parameter(tmp_path):
    write_values(tmp_path, "frontend", ["return_loss,ss wire_cap=3e-16,9.398,dB,schematic"])
    assert wire_load.read_values(str(tmp_path)) == {("return_loss", "ss"): 9.398}


def test_no_results_fails(tmp_path):
    with pytest.raises(wire_load.StudyError):
        wire_load.read_values(str(tmp_path))


@pytest.mark.parametrize("line", ["eye_height_slow,ss,open,mV,schematic", "eye_height_slow,ss,,mV,schematic",
                                  "eye_height_slow,,168.0,mV,schematic"])
def test_garbled_value_fails(tmp_path, line):
    write_values(tmp_path, "lane", [line])
    with pytest.raises(wire_load.StudyError):
        wire_load.read_values(str(tmp_path))


def test_missing_figure_fails_the_script(tmp_path, capsys):
    write_values(tmp_path / "base", "lane", ["eye_height_slow,ss,168.0,mV,schematic"])
    write_values(tmp_path / "doubled", "lane", ["eye_height_slow,ss,150.0,mV,schematic"])
    status = wire_load.main([str(tmp_path / "base"), str(tmp_path / "doubled"), "--root", ROOT])
    output = capsys.readouterr()
    assert status == 1
    assert "no figure" in output.err
    assert "eye_height_slow" in output.out
