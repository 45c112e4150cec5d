# ============================================================================
# block_runs.py  every block run of one corner, with the ring's noise
# ============================================================================

import fcntl
import hashlib
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks_sims  # noqa: E402
import dac_linearity  # noqa: E402
import frontend_post  # noqa: E402
import measure  # noqa: E402
import ring_noise  # noqa: E402
import ring_response  # noqa: E402
from blocks_sims import BlockError, Bench  # noqa: E402

SHARED = "block_runs"     # folder of one signoff run that its benches' block runs share


def ring_runs(bench, input_cm):
    """The ring's runs and the fine code's response at the tracking code.

    A kick whose edges can't be read gives no response: the ring entry then
    has none, ring_fine_response_valid reads 0 and fails its row, and the
    loop model, which needs the response, refuses to run.
    """
    ring, figures, near = blocks_sims.ring_runs(bench, input_cm)
    try:
        ring["fine_response"], response = ring_response.fine_response(
            bench, near, figures["ring_track_band"], figures["ring_track_fine"],
            np.asarray(ring["frequency_hz"]),
            ring["current_exponent_local"] / ring["current_exponent_fit"], ring["tau_s"])
    except ring_response.ResponseError as error:
        print(f"blocks: the fine kicks give no response: {error}", file=sys.stderr)
        figures["ring_fine_response_valid"] = 0
        return ring, figures
    figures.update(response)
    figures["ring_fine_response_valid"] = 1
    return ring, figures


def run(root, header, netlist, workdir, vdd, corner, noise=True):
    """Every block run at one corner; returns the model's parameters and the figures.

    With noise False the ring's and the DAC's noise runs are left out, and
    the ring entry has no noise: for a bench whose model runs noiseless.
    """
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    noise_figures = {}
    try:
        frontend, input_cm, frontend_power = blocks_sims.frontend_run(bench)

        # ring runs beside the slicer and demux runs, two at a time
        with ThreadPoolExecutor(max_workers=1) as pool:
            ring_future = pool.submit(ring_runs, bench, input_cm)
            slicer, slicer_figures = blocks_sims.slicer_runs(bench, input_cm)
            demux, demux_figures = blocks_sims.demux_run(bench)
            ring, ring_figures = ring_future.result()
        if noise:
            ring["noise"], noise_figures = ring_noise.measure_noise(bench, ring_figures)
    except (measure.MeasureError, frontend_post.PostError) as error:
        raise BlockError(str(error)) from error

    params = {"corner": corner, "vdd": float(vdd), "temp": blocks_sims.temperature(header),
              "source": "schematic, blocks bench", "unit_s": blocks_sims.UNIT,
              "frontend": frontend, "slicer": slicer, "ring": ring, "demux": demux}
    figures = blocks_sims.boost_figures(frontend)
    figures["power_frontend_mw"] = 1e3 * frontend_power
    figures.update(slicer_figures)
    figures.update(ring_figures)
    figures.update(noise_figures)
    figures.update(demux_figures)
    figures.update(blocks_sims.cpu_figures(bench.cpu))
    figures["wall_blocks_s"] = time.monotonic() - started
    return params, {name: float(value) for name, value in figures.items()}


def shared_folder(bench_dir):
    """The folder where the benches of one signoff run share their block runs.

    signoff gives each bench RUN/spec/BENCH/CORNER; outside such a folder a
    bench keeps its runs to itself.
    """
    bench_dir = Path(bench_dir).resolve()
    if len(bench_dir.parents) > 2 and bench_dir.parents[1].name == "spec":
        return bench_dir.parents[2] / SHARED
    return bench_dir / SHARED


def inputs_key(root, header, netlist, vdd, corner):
    """A digest of everything that the block runs read: decks, models' header, supply, corner.

    SPICE comment lines are left out: signoff heads each bench's netlist
    with a comment that names the bench.
    """
    digest = hashlib.sha256()
    paths = [header, netlist, *[Path(root) / block for block in blocks_sims.BLOCKS],
             Path(root) / blocks_sims.KIT, Path(root) / blocks_sims.CHANNEL]
    for path in paths:
        if not Path(path).is_file():
            raise BlockError(f"missing input {path}")
        lines = Path(path).read_bytes().splitlines()
        digest.update(b"\n".join(line for line in lines if not line.lstrip().startswith(b"*")))
        digest.update(b"\0")
    digest.update(f"{float(vdd)!r} {corner}".encode())
    return digest.hexdigest()[:16]


def shared_run(root, header, netlist, bench_dir, vdd, corner):
    """Every block run at one corner, made once for the benches that need them.

    The blocks and the tracking benches make the same runs on the same
    inputs. The first to come makes them in the shared folder under a lock,
    and the other waits and reads its parameters and figures. A failed run
    leaves no result, so the next bench makes the runs again and fails the
    same way. Returns params, figures and the folder of the runs.
    """
    folder = shared_folder(bench_dir)
    folder.mkdir(parents=True, exist_ok=True)
    key = inputs_key(root, header, netlist, vdd, corner)
    result = folder / f"{corner}_{key}.json"
    with open(folder / f"{corner}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            stored = json.loads(result.read_text())
            print(f"blocks: block runs read from {stored['folder']}", file=sys.stderr)
            return stored["params"], stored["figures"], Path(stored["folder"])
        sims = folder / f"{corner}_{key}"
        params, figures = run(root, header, netlist, sims, vdd, corner)
        partial = result.with_suffix(".part")
        partial.write_text(json.dumps({"params": params, "figures": figures,
                                       "folder": str(sims)}) + "\n")
        partial.rename(result)
        return params, figures, sims


def ring_part(root, header, netlist, workdir, vdd, noise=False):
    """The ring's and the DAC's runs alone: reach, DAC and band steps, supply, linearity.

    The fine kicks, which only the model uses, are left to the benches that
    train it.

    The front end runs first for the slicers' input common mode, which the
    ring's loaded run needs. With noise, the ring's and the DAC's noise runs
    follow.
    """
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    try:
        _, input_cm, _ = blocks_sims.frontend_run(bench)
        _, figures, _ = blocks_sims.ring_runs(bench, input_cm)
        figures.update(dac_linearity.measure_linearity(bench, figures))
        if noise:
            figures.update(ring_noise.measure_noise(bench, figures)[1])
    except (measure.MeasureError, frontend_post.PostError) as error:
        raise BlockError(str(error)) from error
    figures.update(blocks_sims.cpu_figures(bench.cpu))
    figures["wall_blocks_s"] = time.monotonic() - started
    return {name: float(value) for name, value in figures.items()}
