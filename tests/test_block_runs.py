# ============================================================================
# test_block_runs.py  block runs shared by the benches of one signoff run
# ============================================================================

import sys
import threading
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import block_runs  # noqa: E402
import blocks_sims  # noqa: E402


@pytest.fixture
def project(tmp_path):
    """A project root with every input of the block runs, and a bench folder under spec/."""
    root = tmp_path / "root"
    for name in [*blocks_sims.BLOCKS, blocks_sims.KIT, blocks_sims.CHANNEL]:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"* {name}\n")
    header = root / "header.spice"
    header.write_text("* tt\n.temp 25\n")
    netlist = root / "cells.spice"
    netlist.write_text("* cells\n")
    bench_dir = tmp_path / "build" / "signoff" / "rx" / "spec" / "blocks" / "tt"
    bench_dir.mkdir(parents=True)
    return root, header, netlist, bench_dir


def test_shared_folder_is_the_signoff_run_s(project):
    _, _, _, bench_dir = project
    assert block_runs.shared_folder(bench_dir) == bench_dir.parents[2] / block_runs.SHARED
    other = bench_dir.parents[2] / "spec" / "tracking" / "tt"
    assert block_runs.shared_folder(other) == block_runs.shared_folder(bench_dir)


def test_shared_folder_outside_signoff_is_the_bench_s_own(tmp_path):
    assert block_runs.shared_folder(tmp_path / "a" / "b") == \
        (tmp_path / "a" / "b" / block_runs.SHARED).resolve()


def test_key_follows_every_input(project):
    root, header, netlist, _ = project
    key = block_runs.inputs_key(root, header, netlist, 0.7, "tt")
    assert block_runs.inputs_key(root, header, netlist, 0.7, "tt") == key
    assert block_runs.inputs_key(root, header, netlist, 0.7, "ss") != key
    assert block_runs.inputs_key(root, header, netlist, 0.665, "tt") != key
    netlist.write_text("* the cells of another bench\n")
    assert block_runs.inputs_key(root, header, netlist, 0.7, "tt") == key
    netlist.write_text("* cells\nr1 a b 1k\n")
    assert block_runs.inputs_key(root, header, netlist, 0.7, "tt") != key
    netlist.write_text("* cells\n")
    (root / blocks_sims.BLOCKS[0]).write_text("* frontend\nc1 a 0 1f\n")
    assert block_runs.inputs_key(root, header, netlist, 0.7, "tt") != key


def test_key_of_a_missing_input_fails(project):
    root, header, netlist, _ = project
    (root / blocks_sims.KIT).unlink()
    with pytest.raises(block_runs.BlockError, match="missing input"):
        block_runs.inputs_key(root, header, netlist, 0.7, "tt")


def test_runs_are_made_once_and_read_by_the_second_bench(project, monkeypatch):
    root, header, netlist, bench_dir = project
    calls = []

    def fake_run(root_, header_, netlist_, workdir, vdd, corner):
        calls.append(Path(workdir))
        return {"corner": corner, "ring": {"tau_s": 1e-9}}, {"ring_tau_ns": 1.0}

    monkeypatch.setattr(block_runs, "run", fake_run)
    tracking_dir = bench_dir.parents[1] / "tracking" / "tt"
    results = []
    threads = [threading.Thread(target=lambda folder=folder: results.append(
        block_runs.shared_run(root, header, netlist, folder, 0.7, "tt")))
        for folder in (bench_dir, tracking_dir)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert results[0] == results[1]
    assert results[0][0]["ring"]["tau_s"] == 1e-9
    assert results[0][2] == calls[0]

    # another corner makes its own runs
    block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "ss")
    assert len(calls) == 2


def test_a_failed_run_leaves_nothing_to_read(project, monkeypatch):
    root, header, netlist, bench_dir = project

    def failing(*_):
        raise block_runs.BlockError("ngspice aborted")

    monkeypatch.setattr(block_runs, "run", failing)
    with pytest.raises(block_runs.BlockError):
        block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    made = []
    monkeypatch.setattr(block_runs, "run",
                        lambda *args: made.append(1) or ({"corner": "tt"}, {"x": 2.0}))
    params, figures, _ = block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    assert made == [1] and figures == {"x": 2.0}
