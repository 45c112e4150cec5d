# ============================================================================
# test_simulators.py  one training on Icarus and on Verilator
# ============================================================================

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import harness  # noqa: E402
import train  # noqa: E402

MEASURE_CYCLES = 1000
SIMULATORS = ("icarus", "verilator")
FIGURES = ["band", "fine", "integ", "peak", "gain", "phase_ui", "lock_us", "freq_offset_pct",
           "dither_uipp", "train_fail", "measure_cycles", "states", "lock_rises_us", "trace"]


# ----------------------------------------------------------------------------
# Same training on both
# ----------------------------------------------------------------------------

def test_same_cycles_on_both_simulators(tmp_path):
    def training(simulator):
        return train.train(None, tmp_path / simulator, start="above", tx_ppm=300.0,
                           measure_cycles=MEASURE_CYCLES, simulator=simulator)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(SIMULATORS, pool.map(training, SIMULATORS)))

    icarus, verilator = runs["icarus"], runs["verilator"]
    assert math.isfinite(icarus["lock_us"])
    assert icarus["measure_cycles"] >= MEASURE_CYCLES
    for name in FIGURES:
        assert verilator[name] == icarus[name], name

    first = np.load(tmp_path / "icarus" / train.CYCLES_FILE)
    second = np.load(tmp_path / "verilator" / train.CYCLES_FILE)
    assert sorted(first.files) == sorted(second.files)
    assert len(first["time_ps"]) > MEASURE_CYCLES
    for name in first.files:
        assert np.array_equal(first[name], second[name]), name


# ----------------------------------------------------------------------------
# Refused requests
# ----------------------------------------------------------------------------

def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.build(tmp_path, simulator="nosim")
    with pytest.raises(harness.HarnessError):
        train.train(None, tmp_path, simulator="nosim")


def test_reset_case_stays_on_four_state_logic(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.simulate({"kind": "reset", "name": "reset_unknown"}, tmp_path,
                         simulator="verilator")


# ----------------------------------------------------------------------------
# Builds shared within a signoff run
# ----------------------------------------------------------------------------

def test_shared_builds_only_inside_a_run_folder(tmp_path):
    assert harness.shared_builds(tmp_path / "run" / "spec" / "logic" / "tt" / "case") \
        == (tmp_path / "run" / harness.SHARED_BUILDS).resolve()
    assert harness.shared_builds(tmp_path / "lane" / "tt") is None


def test_build_key_follows_each_source(tmp_path):
    sources = harness.rtl_sources()
    copied = []
    for source in sources:
        copied.append(tmp_path / source.name)
        copied[-1].write_bytes(source.read_bytes())
    assert harness.build_key(copied, "icarus") == harness.build_key(sources, "icarus")
    assert harness.build_key(sources, "icarus") != harness.build_key(sources, "verilator")
    copied[0].write_bytes(copied[0].read_bytes() + b"\n// one more line\n")
    assert harness.build_key(copied, "icarus") != harness.build_key(sources, "icarus")


def test_one_build_for_the_runs_of_a_signoff_run(tmp_path):
    run = tmp_path / "run" / "spec" / "logic" / "tt"
    first, folder = harness.build(run / "first", simulator="verilator")
    made = (folder / "rx_logic").stat().st_mtime_ns
    second, again = harness.build(run / "second", simulator="verilator")
    assert folder == again
    assert folder.parent == (tmp_path / "run" / harness.SHARED_BUILDS).resolve()
    assert (folder / "rx_logic").stat().st_mtime_ns == made
    assert "Nothing to be done" in (run / "second" / "build.log").read_text()
    assert "Nothing to be done" not in (run / "first" / "build.log").read_text()


def test_a_case_runs_on_a_shared_build(tmp_path):
    run = tmp_path / "run" / "spec" / "blocks" / "tt"
    first = train.train(None, run / "first", start="above", tx_ppm=300.0,
                        measure_cycles=MEASURE_CYCLES, simulator="verilator")
    second = train.train(None, run / "second", start="above", tx_ppm=300.0,
                         measure_cycles=MEASURE_CYCLES, simulator="verilator")
    assert math.isfinite(first["lock_us"])
    assert first["lock_us"] == second["lock_us"] and first["band"] == second["band"]


def test_missing_sources_fail(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.build(tmp_path / "run" / "spec" / "logic" / "tt", rtl=tmp_path / "none")
