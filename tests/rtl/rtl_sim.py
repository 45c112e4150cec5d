# ============================================================================
# rtl_sim.py  Icarus builds and cocotb runs for the logic tests
# ============================================================================

import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl_tests"
TIMESCALE = ("1ns", "1ps")

for folder in (str(Path(__file__).resolve().parent), str(ROOT / "benches")):
    if folder not in sys.path:
        sys.path.insert(0, folder)


def run(name, top, sources, module, tests, parameters=None):
    """Build top from rtl/<source>.sv into build/rtl_tests/<name> and run module's tests.

    Fails unless exactly `tests` cocotb tests ran and all passed.
    """
    build_dir = BUILD / name
    paths = [RTL / f"{source}.sv" for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources: {', '.join(missing)}")

    runner = get_runner("icarus")
    runner.build(sources=paths, hdl_toplevel=top, build_args=["-g2012"],
                 parameters=parameters or {}, timescale=TIMESCALE,
                 build_dir=build_dir, always=True)
    results = runner.test(hdl_toplevel=top, test_module=module, build_dir=build_dir,
                          test_dir=build_dir, timescale=TIMESCALE)
    total, failed = get_results(results)
    assert total == tests, f"{total} of {tests} cocotb tests ran"
    assert failed == 0, f"{failed} of {total} cocotb tests failed"


# ----------------------------------------------------------------------------
# Helpers for the cocotb side
# ----------------------------------------------------------------------------

def pack(bits):
    """Integer of a bit sequence, element 0 in bit 0."""
    value = 0
    for index, bit in enumerate(bits):
        value |= (int(bit) & 1) << index
    return value


def known(signal):
    return all(bit in "01" for bit in str(signal.value))
