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
