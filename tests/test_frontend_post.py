# ============================================================================
# test_frontend_post.py  tests of the front-end AC figures
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import frontend_post as post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "frontend_post")
FREQ = np.logspace(7, 10, 151)


def pole_zero(freq, zero, pole):
    s = 1j * freq
    return (1 + s / zero) / (1 + s / pole)


def write_ac(path, freq, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    columns = [freq]
    for values in vectors.values():
        columns += [values.real, values.imag]
    np.savetxt(path, np.column_stack(columns), header="frequency " + names, comments="")


# ----------------------------------------------------------------------------
# Boost
# ----------------------------------------------------------------------------

def test_boost_of_pole_zero():
    gain = pole_zero(FREQ, 1e9, 4e9)
    expected = 10 * np.log10((1 + 8.0 ** 2) / (1 + 2.0 ** 2))
    assert post.boost_db(FREQ, gain) == pytest.approx(expected, abs=0.05)


def test_boost_of_low_pass_is_negative():
    gain = 1 / (1 + 1j * FREQ / 8e9)
    assert post.boost_db(FREQ, gain) == pytest.approx(-3.01, abs=0.02)


def test_boost_ignores_flat_gain():
    gain = 0.25 * pole_zero(FREQ, 2e9, 1e12)
    expected = 10 * np.log10(1 + 4.0 ** 2)
    assert post.boost_db(FREQ, gain) == pytest.approx(expected, abs=0.05)


def test_boost_outside_sweep_raises():
    with pytest.raises(post.PostError):
        post.boost_db(FREQ[FREQ < 5e9], pole_zero(FREQ[FREQ < 5e9], 1e9, 4e9))


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

def test_matched_load():
    assert post.return_loss_db(FREQ, np.full(FREQ.size, 100 + 0j)) > 100


@pytest.mark.parametrize("load", [50.0, 200.0])
def test_resistive_mismatch(load):
    assert post.return_loss_db(FREQ, np.full(FREQ.size, load + 0j)) == pytest.approx(9.542, abs=0.001)


def test_shunt_capacitance_worst_at_f_max():
    # 50 ohm and 280 fF per leg, as seen differentially
    capacitance = 140e-15
    zdiff = 1 / (1 / 100 + 2j * np.pi * FREQ * capacitance)
    omega = 2 * np.pi * 8e9 * capacitance * 100
    expected = -20 * np.log10(omega / np.sqrt(4 + omega ** 2))
    assert post.return_loss_db(FREQ, zdiff) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(9.59, abs=0.05)


def test_worst_point_in_either_order():
    zdiff = np.full(FREQ.size, 100 + 0j)
    early, late = zdiff.copy(), zdiff.copy()
    early[10], early[100] = 60, 80
    late[10], late[100] = 80, 60
    assert post.return_loss_db(FREQ, early) == pytest.approx(post.return_loss_db(FREQ, late))
    assert post.return_loss_db(FREQ, early) == pytest.approx(-20 * np.log10(40 / 160), abs=1e-6)


def test_points_above_f_max_ignored():
    zdiff = np.full(FREQ.size, 100 + 0j)
    zdiff[FREQ > 9e9] = 10
    assert post.return_loss_db(FREQ, zdiff) > 100


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_case_files():
    figures = post.frontend_figures(CASES)
    assert figures["boost_min_db"] == pytest.approx(10 * np.log10(1 + 0.5 ** 2), abs=0.05)
    assert figures["boost_max_db"] == pytest.approx(10 * np.log10(65 / 5), abs=0.05)
    assert figures["return_loss_db"] == pytest.approx(9.542, abs=0.01)
    assert figures["boost_code7_db"] == pytest.approx(10 * np.log10(5), abs=0.05)
    assert figures["boost_code8_db"] == pytest.approx(10 * np.log10(17), abs=0.05)
    assert figures["boost_msb_step_db"] == pytest.approx(10 * np.log10(17 / 5), abs=0.05)


def test_step_falls_when_codes_swap(tmp_path):
    for name in ("frontend_low.dat", "frontend_high.dat"):
        (tmp_path / name).write_text(open(os.path.join(CASES, name)).read())
    for code, other in ((7, 8), (8, 7)):
        text = open(os.path.join(CASES, f"frontend_code{other}.dat")).read()
        (tmp_path / f"frontend_code{code}.dat").write_text(text)
    figures = post.frontend_figures(str(tmp_path))
    assert figures["boost_msb_step_db"] == pytest.approx(-10 * np.log10(17 / 5), abs=0.05)


def test_return_loss_worst_of_every_run(tmp_path):
    for name in post.RUNS.values():
        (tmp_path / name).write_text(open(os.path.join(CASES, name)).read())
    freq, vectors = post.read_ac(os.path.join(CASES, "frontend_code8.dat"))
    vectors["current"] = vectors["current"] * 2
    write_ac(tmp_path / "frontend_code8.dat", freq, vectors)
    figures = post.frontend_figures(str(tmp_path))
    assert figures["return_loss_db"] == pytest.approx(-20 * np.log10(abs((100 - 200) / (100 + 200))), abs=0.01)


def test_script_prints_every_figure():
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "frontend_post.py")
    result = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=CASES),
                            capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["boost_min_db", "boost_max_db", "return_loss_db",
                     "boost_code7_db", "boost_code8_db", "boost_msb_step_db"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(post.PostError):
        post.frontend_figures(str(tmp_path))


def test_missing_file_fails_script(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "frontend_post.py")
    result = subprocess.run([sys.executable, script], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("text", [
    "",
    "frequency pad pad out out current current\n1e7 1 0 1 0\n2e7 1 0 1 0\n",
    "frequency pad pad out out current current\n1e7 1 0 1 0 x 0\n2e7 1 0 1 0 1 0\n",
    "frequency pad pad out out current current\n1e7 1 0 1 0 nan 0\n2e7 1 0 1 0 1 0\n",
    "frequency pad out current\n1e7 1 0 1\n2e7 1 0 1\n",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "frontend_low.dat"
    path.write_text(text)
    with pytest.raises(post.PostError):
        post.read_ac(str(path))


def test_missing_vector_raises(tmp_path):
    for name in post.RUNS.values():
        write_ac(tmp_path / name, FREQ, {"pad": np.ones(FREQ.size, complex), "out": np.ones(FREQ.size, complex)})
    with pytest.raises(post.PostError):
        post.frontend_figures(str(tmp_path))


def test_missing_middle_code_raises(tmp_path):
    for name in ("frontend_low.dat", "frontend_high.dat", "frontend_code7.dat"):
        (tmp_path / name).write_text(open(os.path.join(CASES, name)).read())
    with pytest.raises(post.PostError):
        post.frontend_figures(str(tmp_path))
