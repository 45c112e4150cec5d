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


def fake_stages(monkeypatch):
    """Stand-ins of the two stages that count their calls."""
    calls = {"model": [], "noise": []}

    def fake_run(root_, header_, netlist_, workdir, vdd, corner):
        calls["model"].append(Path(workdir))
        return ({"corner": corner, "ring": {"tau_s": 1e-9}},
                {"ring_tau_ns": 1.0, "cpu_blocks_s": 10.0, "wall_blocks_s": 4.0})

    def fake_noise(root_, header_, netlist_, workdir, vdd, figures):
        calls["noise"].append((Path(workdir), figures["ring_tau_ns"]))
        return {"kappa": 3.0}, {"ring_kappa": 3.0, "cpu_noise_s": 5.0, "wall_noise_s": 2.0}

    monkeypatch.setattr(block_runs, "run", fake_run)
    monkeypatch.setattr(block_runs, "noise_run", fake_noise)
    return calls


def test_runs_are_made_once_and_read_by_the_second_bench(project, monkeypatch):
    root, header, netlist, bench_dir = project
    calls = fake_stages(monkeypatch)
    tracking_dir = bench_dir.parents[1] / "tracking" / "tt"
    results = []
    threads = [threading.Thread(target=lambda folder=folder: results.append(
        block_runs.shared_run(root, header, netlist, folder, 0.7, "tt")))
        for folder in (bench_dir, tracking_dir)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls["model"]) == 1 and len(calls["noise"]) == 1
    assert results[0] == results[1]
    params, figures, folder = results[0]
    assert params["ring"] == {"tau_s": 1e-9, "noise": {"kappa": 3.0}}
    assert figures["ring_kappa"] == 3.0 and figures["ring_tau_ns"] == 1.0
    assert figures["cpu_blocks_s"] == 15.0 and figures["wall_blocks_s"] == 6.0
    assert folder == calls["model"][0] == calls["noise"][0][0]

    # another corner makes its own runs
    block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "ss")
    assert len(calls["model"]) == 2 and len(calls["noise"]) == 2


def test_a_bench_without_noise_takes_the_first_stage_alone(project, monkeypatch):
    root, header, netlist, bench_dir = project
    calls = fake_stages(monkeypatch)
    lane_dir = bench_dir.parents[1] / "lane" / "tt"
    params, figures, _ = block_runs.shared_run(root, header, netlist, lane_dir, 0.7, "tt",
                                               noise=False)
    assert calls["noise"] == [] and "noise" not in params["ring"]
    assert "ring_kappa" not in figures and figures["cpu_blocks_s"] == 10.0

    # the next bench reads the first stage and makes the noise runs
    params, figures, _ = block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    assert len(calls["model"]) == 1 and len(calls["noise"]) == 1
    assert params["ring"]["noise"] == {"kappa": 3.0}


def test_a_failed_run_leaves_nothing_to_read(project, monkeypatch):
    root, header, netlist, bench_dir = project

    def failing(*_):
        raise block_runs.BlockError("ngspice aborted")

    monkeypatch.setattr(block_runs, "run", failing)
    with pytest.raises(block_runs.BlockError):
        block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    calls = fake_stages(monkeypatch)
    params, figures, _ = block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    assert len(calls["model"]) == 1 and figures["ring_kappa"] == 3.0


def test_a_failed_noise_run_leaves_the_first_stage(project, monkeypatch):
    root, header, netlist, bench_dir = project
    calls = fake_stages(monkeypatch)

    def failing(*_):
        raise block_runs.BlockError("noise run aborted")

    monkeypatch.setattr(block_runs, "noise_run", failing)
    with pytest.raises(block_runs.BlockError, match="noise run aborted"):
        block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    fake_stages(monkeypatch)
    _, figures, _ = block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt")
    assert len(calls["model"]) == 1 and figures["ring_kappa"] == 3.0


def test_ring_part_reads_the_shared_runs_and_adds_the_linearity(project, monkeypatch):
    root, header, netlist, bench_dir = project
    calls = fake_stages(monkeypatch)
    monkeypatch.setattr(block_runs, "Bench", lambda *args: args[3])
    seen = []
    monkeypatch.setattr(block_runs.dac_linearity, "measure_linearity",
                        lambda folder, figures: seen.append((folder, figures["ring_tau_ns"]))
                        or {"dac_monotonic": 1.0})
    ring_dir = bench_dir.parents[1] / "ring" / "tt"
    ring_dir.mkdir(parents=True)
    figures = block_runs.ring_shared(root, header, netlist, ring_dir, 0.7, "tt")
    assert len(calls["model"]) == 1 and calls["noise"] == []
    assert seen == [(ring_dir / "linearity", 1.0)]
    assert figures["dac_monotonic"] == 1.0 and figures["ring_tau_ns"] == 1.0

    # the blocks bench then reads the same runs
    block_runs.shared_run(root, header, netlist, bench_dir, 0.7, "tt", noise=False)
    assert len(calls["model"]) == 1
