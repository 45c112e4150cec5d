# ============================================================================
# test_command.py  command bench environment
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import command  # noqa: E402

FULL = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": "/tmp/run",
        "SIGNOFF_VDD": "0.665", "SIGNOFF_CORNER": "ss"}


def test_environment_read(monkeypatch):
    for key, value in FULL.items():
        monkeypatch.setenv(key, value)
    env = command.environment()
    assert env["vdd"] == pytest.approx(0.665)
    assert env["corner"] == "ss" and env["workdir"] == "/tmp/run"


@pytest.mark.parametrize("key", sorted(FULL))
def test_environment_missing_key_fails(monkeypatch, key):
    for name, value in FULL.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(key)
    with pytest.raises(command.CommandError, match=key):
        command.environment()


def test_environment_garbled_supply_fails(monkeypatch):
    for key, value in FULL.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7V")
    with pytest.raises(command.CommandError):
        command.environment()


def test_run_bench_prints_figures_and_cpu(monkeypatch, capsys):
    for key, value in FULL.items():
        monkeypatch.setenv(key, value)
    assert command.run_bench("bench", lambda env: {"vdd_seen": env["vdd"]}, (ValueError,)) == 0
    out = capsys.readouterr().out
    assert "vdd_seen = 0.665" in out and "cpu_seconds = " in out


def test_run_bench_exit_codes(monkeypatch, capsys):
    for key, value in FULL.items():
        monkeypatch.setenv(key, value)

    def broken(env):
        raise ValueError("no ring")

    assert command.run_bench("bench", broken, (ValueError,)) == 1
    assert "bench: no ring" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert command.run_bench("bench", lambda env: {}, (ValueError,)) == 2
    with pytest.raises(KeyError):
        for key, value in FULL.items():
            monkeypatch.setenv(key, value)
        command.run_bench("bench", lambda env: {}["missing"], (ValueError,))



# ----------------------------------------------------------------------------
# Priority of the longest paths
# ----------------------------------------------------------------------------

def test_ahead_raises_the_priority_for_the_body_and_its_children(monkeypatch):
    import os
    import subprocess
    before = os.getpriority(os.PRIO_PROCESS, 0)
    wanted = before - 3 if os.geteuid() == 0 else before
    with command.ahead(before - 3):
        assert os.getpriority(os.PRIO_PROCESS, 0) == wanted
        child = subprocess.run(["sh", "-c", "nice"], capture_output=True, text=True, check=True)
        assert int(child.stdout) == wanted
    assert os.getpriority(os.PRIO_PROCESS, 0) == before


def test_ahead_never_lowers_the_priority(monkeypatch):
    import os
    before = os.getpriority(os.PRIO_PROCESS, 0)
    with command.ahead(before + 5):
        assert os.getpriority(os.PRIO_PROCESS, 0) == before
    assert os.getpriority(os.PRIO_PROCESS, 0) == before


def test_ahead_without_root_keeps_the_priority_and_says_so(monkeypatch, capsys):
    import os
    before = os.getpriority(os.PRIO_PROCESS, 0)

    def refused(which, who, value):
        raise PermissionError("not root")

    monkeypatch.setattr(os, "setpriority", refused)
    with command.ahead(before - 3):
        assert os.getpriority(os.PRIO_PROCESS, 0) == before
    assert "needs root" in capsys.readouterr().err
