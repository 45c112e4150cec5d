# ============================================================================
# block_runs.py  block runs of one corner, shared by the benches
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
import command  # noqa: E402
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


def run(root, header, netlist, workdir, vdd, corner):
    """Every block run at one corner but the noise runs; the model's parameters and the figures.

    The ring entry has no noise: noise_run adds it.
    """
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    try:
        frontend, input_cm, frontend_power = blocks_sims.frontend_run(bench)

        # ring runs beside the slicer and demux runs, two at a time
        with ThreadPoolExecutor(max_workers=1) as pool:
            ring_future = pool.submit(ring_runs, bench, input_cm)
            slicer, slicer_figures = blocks_sims.slicer_runs(bench, input_cm)
            demux, demux_figures = blocks_sims.demux_run(bench)
            ring, ring_figures = ring_future.result()
    except (measure.MeasureError, frontend_post.PostError) as error:
        raise BlockError(str(error)) from error

    params = {"corner": corner, "vdd": float(vdd), "temp": blocks_sims.temperature(header),
              "source": "schematic, blocks bench", "unit_s": blocks_sims.UNIT,
              "frontend": frontend, "slicer": slicer, "ring": ring, "demux": demux}
    figures = blocks_sims.boost_figures(frontend)
    figures["power_frontend_mw"] = 1e3 * frontend_power
    figures.update(slicer_figures)
    figures.update(ring_figures)
    figures.update(demux_figures)
    figures.update(blocks_sims.cpu_figures(bench.cpu))
    figures["wall_blocks_s"] = time.monotonic() - started
    return params, {name: float(value) for name, value in figures.items()}


def noise_run(root, header, netlist, workdir, vdd, figures):
    """The ring's and the DAC's noise runs in the folder of the other block runs.

    They start from the loaded ring run's deck and state there. Returns the
    ring's noise entry and its figures, with their CPU and wall seconds.
    """
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    try:
        entry, noise_figures = ring_noise.measure_noise(bench, figures)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    noise_figures = {name: float(value) for name, value in noise_figures.items()}
    noise_figures["cpu_noise_s"] = float(sum(bench.cpu.values()))
    noise_figures["wall_noise_s"] = time.monotonic() - started
    return entry, noise_figures


def with_noise(params, figures, entry, noise_figures):
    """The model's parameters and the figures with the noise stage's added."""
    params = json.loads(json.dumps(params))
    params["ring"]["noise"] = entry
    merged = dict(figures)
    merged.update(noise_figures)
    merged["cpu_blocks_s"] = figures["cpu_blocks_s"] + noise_figures["cpu_noise_s"]
    merged["wall_blocks_s"] = figures["wall_blocks_s"] + noise_figures["wall_noise_s"]
    return params, merged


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


def once(folder, name, make):
    """make() once for every bench of a signoff run, under a lock; its stored result.

    The first bench to come runs make() and stores its result in
    folder/name.json, and the others wait on the lock and read it. A failed
    make() leaves no result, so the next bench runs it again and fails the
    same way.
    """
    result = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result.is_file():
            print(f"blocks: {name} read from {folder}", file=sys.stderr)
            return json.loads(result.read_text())
        made = make()
        partial = result.with_suffix(".part")
        partial.write_text(json.dumps(made) + "\n")
        partial.rename(result)
        return made


def shared_run(root, header, netlist, bench_dir, vdd, corner, noise=True):
    """Every block run at one corner, made once for the benches that need them.

    The blocks, tracking and lane benches make the same runs on the same
    inputs, in two stages: the runs that the model needs, then the ring's
    and the DAC's noise runs. A lane without noise sources takes the first
    stage alone and goes on while another bench makes the noise runs.
    Returns params, figures and the folder of the runs.
    """
    folder = shared_folder(bench_dir)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{corner}_{inputs_key(root, header, netlist, vdd, corner)}"
    sims = folder / name

    # the lanes wait on the model's runs, so those run ahead of the other benches
    def model():
        with command.ahead():
            params, figures = run(root, header, netlist, sims, vdd, corner)
        return {"params": params, "figures": figures, "folder": str(sims)}

    stored = once(folder, name, model)
    params, figures = stored["params"], stored["figures"]
    if noise:
        made = once(folder, f"{name}_noise", lambda: dict(zip(
            ("entry", "figures"), noise_run(root, header, netlist, sims, vdd, figures))))
        params, figures = with_noise(params, figures, made["entry"], made["figures"])
    return params, figures, Path(stored["folder"])


def ring_shared(root, header, netlist, bench_dir, vdd, corner):
    """The ring part's figures from the block runs that a signoff run's benches share.

    Inside a sign-off run the lanes make the ring's runs anyway, so the ring
    bench reads them and adds the fine DAC's linearity, which only it runs.
    """
    started = time.monotonic()
    _, figures, sims = shared_run(root, header, netlist, bench_dir, vdd, corner, noise=False)
    bench = Bench(root, header, netlist, Path(bench_dir) / "linearity", vdd)
    figures = dict(figures)
    try:
        figures.update(dac_linearity.measure_linearity(bench, figures))
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    (Path(bench_dir) / "block_runs.txt").write_text(f"block runs of this corner: {sims}\n")
    figures["wall_ring_s"] = time.monotonic() - started
    return {name: float(value) for name, value in figures.items()}


def band_part(root, header, netlist, workdir, vdd):
    """The band steps alone, from the clocking block alone and the DAC's currents."""
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    try:
        figures = blocks_sims.band_figures(bench)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error
    figures.update(blocks_sims.cpu_figures(bench.cpu))
    figures["wall_band_s"] = time.monotonic() - started
    return {name: float(value) for name, value in figures.items()}


def reach_part(root, header, netlist, workdir, vdd):
    """The ring's reach and steps from its own runs, without the runs either side of the
    code near the target (the local exponent) or the fine DAC's linearity."""
    started = time.monotonic()
    bench = Bench(root, header, netlist, workdir, vdd)
    try:
        _, input_cm, _ = blocks_sims.frontend_run(bench)
        _, figures, _ = blocks_sims.ring_runs(bench, input_cm, with_sides=False)
    except (measure.MeasureError, frontend_post.PostError) as error:
        raise BlockError(str(error)) from error
    figures.update(blocks_sims.cpu_figures(bench.cpu))
    figures["wall_blocks_s"] = time.monotonic() - started
    return {name: float(value) for name, value in figures.items()}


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
