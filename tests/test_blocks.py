# ============================================================================
# test_blocks.py  acquisition figures of the blocks bench
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import train  # noqa: E402


def start(lock_us, freq_error_pct, end_us=19.3):
    return {"lock_us": lock_us, "freq_error_pct": freq_error_pct, "end_us": end_us,
            "train_fail": 0, "fail_code": 0, "band": 6, "integ": 256 * 377, "peak": 3,
            "dither_uipp": 0.03, "lock_losses": 0}


def test_worse_start_gives_the_figures_in_either_order():
    for above, below in ((start(17.3, 0.0003), start(14.2, -0.038)),
                         (start(14.2, -0.038), start(17.3, 0.0003))):
        figures = blocks.acquisition({"above": above, "below": below})
        assert figures["lock_us"] == 17.3
        assert figures["freq_error_pct"] == pytest.approx(0.038)
        assert figures["locked_both"] == 1


def test_a_start_that_never_locks_reads_past_the_limit():
    # a failed training stops a microsecond after its fail flag
    failed = start(math.inf, 3.47, end_us=5.3)
    figures = blocks.acquisition({"above": start(17.3, 0.0003), "below": failed})
    assert figures["lock_us"] == train.STOP_US
    assert figures["locked_both"] == 0
    assert figures["freq_error_pct"] == pytest.approx(3.47)
    late = start(math.inf, 0.2, end_us=train.STOP_US + 2)
    assert blocks.acquisition({"above": late, "below": late})["lock_us"] == train.STOP_US + 2


def test_a_missing_start_fails():
    with pytest.raises(KeyError):
        blocks.acquisition({"above": start(17.3, 0.0003)})


def test_unreadable_kick_leaves_no_response_and_a_failing_flag(monkeypatch):
    import block_runs
    import ring_response

    ring = {"frequency_hz": [[4e9]], "current_exponent_local": 0.8,
            "current_exponent_fit": 0.8, "tau_s": 2.4e-9}
    figures = {"ring_track_band": 11, "ring_track_fine": 675}
    monkeypatch.setattr(block_runs.blocks_sims, "ring_runs",
                        lambda bench, cm: (dict(ring), dict(figures), {}))

    def unreadable(*args):
        raise ring_response.ResponseError("an edge moved 232.0 ps")

    monkeypatch.setattr(ring_response, "fine_response", unreadable)
    got_ring, got = block_runs.ring_runs(None, 0.4)
    assert "fine_response" not in got_ring and got["ring_fine_response_valid"] == 0

    monkeypatch.setattr(ring_response, "fine_response",
                        lambda *args: ({"share": 0.8, "tau_s": 4e-10, "kick_s": 1e-9},
                                       {"ring_fine_bit0_share": 0.8}))
    got_ring, got = block_runs.ring_runs(None, 0.4)
    assert got_ring["fine_response"]["share"] == 0.8 and got["ring_fine_response_valid"] == 1
