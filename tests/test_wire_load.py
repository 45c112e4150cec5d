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


def write_log(folder, bench, run, lines, log="command.log"):
    path = folder / bench / "spec" / bench / run
    path.mkdir(parents=True)
    (path / log).write_text("".join(line + "\n" for line in lines))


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
        assert change == pytest.approx(26 / 70)


def test_largest_move_against_the_nearer_limit():
    base = {("phase", "ff"): -0.16, ("eye", "ff"): 197.0}
    doubled = {("phase", "ff"): -0.13, ("eye", "ff"): 190.0}
    for rows in ([BAND, LOW], [LOW, BAND]):
        change, entry = wire_load.largest_move(wire_load.study(rows, base, doubled))
        assert entry["row"] is BAND and entry["corner"] == "ff"
        assert change == pytest.approx(0.6)


def test_zero_limits_take_no_part():
    zero = {"name": "errors", "figure": "lane.bit_errors", "unit": "bits", "min": None, "max": 0}
    entries = wire_load.study([zero], {("errors", "tt"): 0.0}, {("errors", "tt"): 1.0})
    assert wire_load.largest_move(entries) is None


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_rows_from_the_configuration():
    rows = wire_load.read_rows([os.path.join(ROOT, path) for path in wire_load.CONFIGS])
    names = [row["name"] for row in rows]
    assert "eye_height_slow" in names and "offset_sigma" in names and "dac_step" in names
    assert "logic_failures" not in names and "ber_estimate" not in names


EYE = {"name": "eye_height_slow", "figure": "lane.eye_height_mv", "unit": "mV", "min": 70, "max": None}


def test_values_read(tmp_path):
    write_log(tmp_path, "lane", "ss", ["eye_height_mv = 168.0", "eye_width_ui = 0.8"])
    assert wire_load.read_values(str(tmp_path), [EYE]) == {("eye_height_slow", "ss"): 168.0}


def test_values_of_a_run_with_a_parameter(tmp_path):
    write_log(tmp_path, "lane", "ss_wire_cap_3e-16", ["eye_height_mv = 150.5"])
    assert wire_load.read_values(str(tmp_path), [EYE]) == {("eye_height_slow", "ss"): 150.5}


def test_deck_figures_from_the_post_log(tmp_path):
    row = {"name": "return_loss", "figure": "frontend.return_loss_db", "unit": "dB", "min": 9, "max": None}
    write_log(tmp_path, "frontend", "tt", ["return_loss_db = 11.7"], log="post.log")
    assert wire_load.read_values(str(tmp_path), [row]) == {("return_loss", "tt"): 11.7}


def test_no_results_fails(tmp_path):
    with pytest.raises(wire_load.StudyError):
        wire_load.read_values(str(tmp_path), [EYE])


@pytest.mark.parametrize("line", ["eye_height_mv = open", "eye_height_mv=", "eye_height_mv 168"])
def test_garbled_figure_is_no_figure(tmp_path, line):
    write_log(tmp_path, "lane", "ss", [line])
    assert wire_load.read_values(str(tmp_path), [EYE]) == {}


def test_missing_figure_fails_the_script(tmp_path, capsys):
    write_log(tmp_path / "base", "lane", "ss", ["eye_height_mv = 168.0"])
    write_log(tmp_path / "doubled", "lane", "ss", ["eye_height_mv = 150.0"])
    status = wire_load.main([str(tmp_path / "base"), str(tmp_path / "doubled"), "--root", ROOT])
    output = capsys.readouterr()
    assert status == 1
    assert "no figure" in output.err
    assert "eye_height_slow" in output.out
