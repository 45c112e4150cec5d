# ============================================================================
# block_runs.py  every block run of one corner, with the ring's noise
# ============================================================================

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
