# ============================================================================
# test_plot_jtol.py  jitter tolerance plot and table
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_jtol  # noqa: E402


def row(mhz, met=1, tolerance=0.3, missed=0.35, beyond=0, bound=None):
    entry = {"frequency_mhz": mhz, "met": met, "beyond_bracket": beyond, "runs": 8,
             "cpu_s": 600.0}
    if met:
        entry.update(tolerance_uipp=tolerance, missed_uipp=missed)
    else:
        entry["upper_bound_uipp"] = bound
    return entry


def record(rows):
    return {"run": "signoff sim signoff/rx.toml tracking --corner tt", "revision": "abc1234", "updates": 20000, "noise_mv": 1.0,
            "rj_ui": 0.01, "limit_log10": -12.0, "bracket_uipp": [0.1, 0.4, 1.6],
            "refine_points": [3, 2],
            "noise": {"ring_kappa_s": 1e-8, "dac_kappa_s": 3e-9, "dac_corner_hz": 8e7},
            "no_sj": {"ber_log10": -16.8, "phase_error_rms_ui": 0.087, "phase_slips": 0,
                      "cpu_s": 60.0},
            "frequencies": rows}


def write(path, content):
    path.write_text(json.dumps(content))
    return path


def table_rows(text):
    """Rows of the document's table by frequency, as words after the first."""
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("=====") and "  " in line]
    return {line.split()[0]: line.split()[1:] for line in lines[rules[1] + 1:rules[2]]}


def test_table_and_plot_of_a_search(tmp_path):
    rows = [row(1, tolerance=1.6, missed=None, beyond=1), row(20, tolerance=0.141, missed=0.2),
            row(40, met=0, bound=0.1)]
    loaded = plot_jtol.load(write(tmp_path / "jtol.json", record(rows)))
    text = plot_jtol.document(loaded, "jitter_tolerance.png", "the plot step")
    assert "`signoff sim signoff/rx.toml tracking --corner tt`" in text and "/tmp" not in text and "abc1234" in text and "written by the plot step" in text
    table = table_rows(text)
    assert table["1"][:4] == ["1.6,", "the", "most", "tried"]
    assert table["20"][:2] == ["0.141", "0.2"]
    assert table["40"][:3] == ["none", "0.1,", "the"]
    flat = " ".join(text.split())
    assert "largest amplitude met is 0.141 UIpp, short of the specification's 0.2 UIpp" in flat
    assert "The search took 31.0 CPU minutes" in text
    assert "the DAC's 0.0949 ps/√ns below its corner and its floor's 0 ps/√ns" in flat
    floored = record(rows)
    floored["noise"]["dac_floor_kappa_s"] = 2e-8
    text = plot_jtol.document(plot_jtol.load(write(tmp_path / "floor.json", floored)), "a.png", "x")
    assert "its floor's 0.632 ps/√ns" in " ".join(text.split())
    png = tmp_path / "jtol.png"
    plot_jtol.plot(loaded, png, "title")
    assert 0 < png.stat().st_size < 100_000


@pytest.mark.parametrize("tolerance, verdict", [(0.2, "at or above the specification's"),
                                                (0.19, "short of the specification's")])
def test_verdict_at_the_specification_point_in_both_orders(tolerance, verdict):
    text = plot_jtol.document(record([row(20, tolerance=tolerance, missed=0.25)]), "a.png", "x")
    assert verdict in " ".join(text.split())


def test_none_met_without_sj():
    text = plot_jtol.document(record([row(20, met=0, bound=0.0)]), "a.png", "x")
    assert "since the run without SJ misses it" in " ".join(text.split())
    assert "0, without SJ" in text


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(plot_jtol.PlotError):
        plot_jtol.load(tmp_path / "absent.json")
    (tmp_path / "text.json").write_text("{not json")
    with pytest.raises(plot_jtol.PlotError):
        plot_jtol.load(tmp_path / "text.json")
    broken = record([row(20)])
    del broken["revision"]
    with pytest.raises(plot_jtol.PlotError, match="revision"):
        plot_jtol.load(write(tmp_path / "broken.json", broken))
    broken = record([row(20)])
    del broken["frequencies"][0]["tolerance_uipp"]
    with pytest.raises(plot_jtol.PlotError):
        plot_jtol.load(write(tmp_path / "broken.json", broken))
    with pytest.raises(plot_jtol.PlotError, match="no frequency"):
        plot_jtol.load(write(tmp_path / "empty.json", record([])))
    assert plot_jtol.main([str(tmp_path / "absent.json"), str(tmp_path / "a.png"),
                           str(tmp_path / "a.rst")]) == 1
