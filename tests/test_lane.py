# ============================================================================
# test_lane.py  lane bench stimulus, codes and recorded state
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402


def pwl_points(line):
    values = [float(v) for v in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def bare_deck():
    deck = lane.Deck.__new__(lane.Deck)
    deck.vdd = 0.7
    return deck


# ----------------------------------------------------------------------------
# Transmitter
# ----------------------------------------------------------------------------

def test_transmitter_levels_and_idle():
    lines = bare_deck().transmitter([1, 1, 0, 1], 1e-9)
    time_p, level_p = pwl_points(lines[0])
    time_n, level_n = pwl_points(lines[1])
    assert np.all(level_p[time_p <= 1e-9] == 0)
    assert np.interp(1e-9 + 0.5 * lane.UNIT, time_p, level_p) == pytest.approx(lane.TX_SWING)
    assert np.interp(1e-9 + 2.5 * lane.UNIT, time_p, level_p) == pytest.approx(-lane.TX_SWING)
    assert np.allclose(level_n, -level_p)
    assert np.array_equal(time_n, time_p)


def test_transmitter_edge_is_fifteen_ps_twenty_to_eighty():
    time_p, level_p = pwl_points(bare_deck().transmitter([1, 0], 0.0)[0])
    fine = np.linspace(lane.UNIT, lane.UNIT + 40e-12, 40001)
    wave = np.interp(fine, time_p, level_p)
    at_80 = fine[np.argmax(wave <= 0.6 * lane.TX_SWING)]
    at_20 = fine[np.argmax(wave <= -0.6 * lane.TX_SWING)]
    assert at_20 - at_80 == pytest.approx(15e-12, abs=0.1e-12)


def test_transmitter_source_impedance_and_blocks():
    text = "\n".join(bare_deck().transmitter([1], 0.0))
    assert re.search(r"^rtxp txsp txp 50$", text, re.M)
    assert re.search(r"^cdcp txp chp 100n$", text, re.M)
    assert re.search(r"^ctxp txp 0 200f$", text, re.M)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_codes_bit_order():
    codes = lane.codes_for(band=0b1000, fine=0b1000000001, peak=0b0110, gain=0b010)
    assert [codes[f"band{b}"] for b in range(4)] == [0, 0, 0, 1]
    assert codes["fine0"] == 1 and codes["fine9"] == 1 and codes["fine5"] == 0
    assert [codes[f"ctle_peak{b}"] for b in range(4)] == [0, 1, 1, 0]
    assert [codes[f"ctle_gain{b}"] for b in range(3)] == [0, 1, 0]


def test_code_drivers_invert_through_kit_cells():
    lines = bare_deck().code_drivers({"band3": 1, "band2": 0})
    assert "vin_band3 in_band3 0 dc 0" in lines
    assert "vin_band2 in_band2 0 dc 0.7" in lines
    assert "xinv_band3 0 vdd_dig in_band3 band3 INVx1_ASAP7_75t_R" in lines


# ----------------------------------------------------------------------------
# Recorded state
# ----------------------------------------------------------------------------

def test_snapshot_takes_last_point_and_leaves_device_nodes():
    waves = {
        "time": np.array([0.0, 1.0]),
        "v(xrx.xck.p1)": np.array([0.1, 0.2]),
        "xrx.xdm.q": np.array([0.7, 0.0]),
        "xrx.xck.xb0.a": np.array([0.3, 0.4]),
        "n.xrx.xck.nm1#t": np.array([0.0, 0.0]),
        "v(xrx.slp)": np.array([0.5, 0.5]),
        "i(vrx)": np.array([1e-3, 1e-3]),
    }
    entries = lane.snapshot(waves, lane.STATE)
    assert entries == ["v(xrx.xck.p1)=0.2", "v(xrx.xdm.q)=0"]


def test_nodes_missing_prefix_fails():
    with pytest.raises(lane.LaneError):
        lane.nodes({"time": np.zeros(2), "v(a)": np.zeros(2)}, ["xrx.xdm."])


def test_every_deck_selects_klu_before_its_transient(tmp_path):
    deck = bare_deck()
    deck.workdir = tmp_path
    deck.includes = lambda: []
    for name, shunt in [("prerun", True), ("names", False), ("lane", True)]:
        path = deck.write(name, ["r1 a 0 1k"], 1e-9, f"{name}.raw", shunt=shunt)
        lines = path.read_text().splitlines()
        transient = next(index for index, line in enumerate(lines) if line.startswith(".tran"))
        assert lines.index(".option klu") < transient
        assert lines[transient].endswith(f"0 {lane.MAX_STEP}")


def test_run_spice_reads_log_for_abort(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n")
    with pytest.raises(lane.LaneError):
        lane.run_spice(deck, tmp_path / "bad.log")


# ----------------------------------------------------------------------------
# Settling times and the prerun's step
# ----------------------------------------------------------------------------

def test_prerun_scales_with_the_ring_supply():
    assert lane.prerun_time(4.3e-9) == pytest.approx(9 * 4.3e-9)
    assert lane.prerun_time(0.5e-9) == pytest.approx(20e-9)


@pytest.mark.parametrize("tau", [0.0, -1e-9, float("nan"), float("inf")])
def test_prerun_rejects_a_bad_time_constant(tau):
    with pytest.raises(lane.LaneError):
        lane.prerun_time(tau)


def test_step_code_stays_in_range():
    assert lane.step_code(400) == 416
    assert lane.step_code(1015) == 999


def test_corrected_params_meet_level_and_slope():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from model import params as model_params
    from model.ring import RingModel

    params = model_params.synthetic()
    ring = RingModel(params["ring"])
    base = ring.frequency(8, 400)
    ratio = (ring.frequency(8, 416) / base) ** 1.25
    alone = {"frequency": 1.001 * base, "fine": 400, "other": 416, "stepped": 1.001 * base * ratio}
    corrected, factor = lane.corrected_params(params, 4.01e9, 8, alone)
    fixed = RingModel(corrected["ring"])
    assert factor == pytest.approx(1.25, rel=1e-9)
    assert fixed.frequency(8, 400) == pytest.approx(4.01e9, rel=1e-12)
    assert fixed.frequency(8, 416) / fixed.frequency(8, 400) == pytest.approx(ratio, rel=1e-12)
    assert params["ring"]["frequency_hz"] is not corrected["ring"]["frequency_hz"]


def test_restart_offset_of_a_shifted_edge():
    settled = np.array([-0.5e-9, -0.25e-9])
    probe = np.array([0.5e-9, 0.75e-9 - 3e-12, 1.0e-9 - 3e-12])
    assert lane.restart_offset(settled, probe, 4e9) == pytest.approx(-3e-12, abs=1e-15)
    assert lane.restart_offset(settled, probe + 6e-12, 4e9) == pytest.approx(3e-12, abs=1e-15)


def noise_record():
    return {"nodes": ["xck.p1", "xck.n1"],
            "ground_densities_a2_per_hz": {"xck.p1": 4.0e-23, "xck.n1": 1.0e-23},
            "vring_densities_a2_per_hz": {"xck.p1": 9.0e-24, "xck.n1": 0.0},
            "dac_white_a2_per_hz": 8.0e-22, "dac_corner_hz": 80e6,
            "dac_floor_a2_per_hz": 3.1e-23, "dac_floor_corner_hz": None}


def source_sigma(line):
    return float(re.search(r"trrandom\(2 \S+ 0 (\S+) 0\)", line).group(1))


def test_noise_lines_sizes_and_nodes():
    lines = lane.noise_lines(noise_record(), 3)
    assert lines[0] == ".option seed=3"
    ring = [line for line in lines if line.startswith("inoise") and "vring" not in line]
    assert [line.split()[1:3] for line in ring] == [["0", "xrx.xck.p1"], ["0", "xrx.xck.n1"]]
    supply = [line for line in lines if line.startswith("inoise_vring")]
    assert [line.split()[1:3] for line in supply] == [["xrx.xck.vring", "xrx.xck.p1"]]
    assert 2 * source_sigma(supply[0]) ** 2 * lane.NOISE_HOLD == pytest.approx(9.0e-24, rel=1e-5)
    hold = lane.NOISE_HOLD
    # a held gaussian of sigma and hold h has a one-sided density of 2 sigma^2 h
    assert 2 * source_sigma(ring[0]) ** 2 * hold == pytest.approx(4.0e-23, rel=1e-5)
    assert source_sigma(ring[0]) == pytest.approx(2 * source_sigma(ring[1]), rel=1e-5)
    dac = next(line for line in lines if line.startswith("idac_noise"))
    assert 2 * source_sigma(dac) ** 2 * hold == pytest.approx(8.0e-22, rel=1e-5)
    capacitor = next(line for line in lines if line.startswith("cdac_noise")).split()
    assert 1 / (2 * np.pi * 1.0 * float(capacitor[3])) == pytest.approx(80e6, rel=1e-5)
    assert next(line for line in lines if line.startswith("gdac_noise")).split()[2] == "xrx.xck.vring"
    floor = next(line for line in lines if line.startswith("idac_floor"))
    assert floor.split()[1:3] == ["0", "xrx.xck.vring"]
    assert 2 * source_sigma(floor) ** 2 * hold == pytest.approx(3.1e-23, rel=1e-5)


def test_noise_lines_floor_with_a_corner_or_none():
    record = dict(noise_record(), dac_floor_corner_hz=3e9)
    lines = lane.noise_lines(record, 2)
    source = next(line for line in lines if line.startswith("idac_floor"))
    assert source.split()[1:3] == ["0", "dac_floor"]
    assert 2 * source_sigma(source) ** 2 * lane.NOISE_HOLD == pytest.approx(3.1e-23, rel=1e-5)
    capacitor = next(line for line in lines if line.startswith("cdac_floor")).split()
    assert 1 / (2 * np.pi * float(capacitor[3])) == pytest.approx(3e9, rel=1e-5)
    assert next(line for line in lines if line.startswith("gdac_floor")).split()[1:5] == \
        ["0", "xrx.xck.vring", "dac_floor", "0"]
    quiet = lane.noise_lines(dict(noise_record(), dac_floor_a2_per_hz=0.0), 2)
    assert not any("dac_floor" in line for line in quiet)
    assert len(quiet) == len(lane.noise_lines(noise_record(), 2)) - 1


def floor_run(folder, seed, density=3.1e-23, stop=100e-9):
    """Current of the floor's source from noise_lines through 1 ohm, on the hold's middles."""
    lines = lane.noise_lines(dict(noise_record(), dac_floor_a2_per_hz=density), seed)
    floor = next(line for line in lines if line.startswith("idac_floor"))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "floor.sp"
    deck.write_text("\n".join(["* floor source", lines[0], floor, "rload xrx.xck.vring 0 1",
                               f".tran 1p {stop:.3e} 0 1p", ".control", "run",
                               "wrdata floor.dat v(xrx.xck.vring)", ".endc", ".end"]) + "\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True)
    table = np.loadtxt(folder / "floor.dat")
    middles = (np.arange(int(stop / lane.NOISE_HOLD) - 1) + 0.5) * lane.NOISE_HOLD
    return np.interp(middles, table[:, 0], table[:, 1])


def test_floor_source_density_and_seed_in_ngspice(tmp_path):
    # a held gaussian of sigma and hold h has a one-sided density of 2 sigma^2 h
    held = floor_run(tmp_path / "first", 3)
    assert 2 * np.var(held) * lane.NOISE_HOLD == pytest.approx(3.1e-23, rel=0.1)
    assert abs(np.corrcoef(held[1:], held[:-1])[0, 1]) < 0.05
    assert np.array_equal(held, floor_run(tmp_path / "again", 3))
    assert not np.allclose(held, floor_run(tmp_path / "other", 4))


@pytest.mark.parametrize("change", [
    lambda record: record.pop("dac_corner_hz"),
    lambda record: record["ground_densities_a2_per_hz"].pop("xck.n1"),
    lambda record: record.pop("vring_densities_a2_per_hz"),
    lambda record: record["vring_densities_a2_per_hz"].update({"xck.p1": -1e-24}),
    lambda record: record.update(dac_white_a2_per_hz=-1.0),
    lambda record: record.update(nodes=[]),
    lambda record: record.update(dac_corner_hz="fast"),
    lambda record: record.pop("dac_floor_a2_per_hz"),
    lambda record: record.pop("dac_floor_corner_hz"),
    lambda record: record.update(dac_floor_a2_per_hz=-1e-24),
    lambda record: record.update(dac_floor_a2_per_hz=float("nan")),
    lambda record: record.update(dac_floor_corner_hz=0.0),
    lambda record: record.update(dac_floor_corner_hz="white"),
])
def test_noise_lines_fail_on_garbled_record(change):
    record = noise_record()
    change(record)
    with pytest.raises(lane.LaneError):
        lane.noise_lines(record, 1)


@pytest.mark.parametrize("seed", [0, -2, 1.5, True, "1"])
def test_noise_lines_fail_on_bad_seed(seed):
    with pytest.raises(lane.LaneError):
        lane.noise_lines(noise_record(), seed)


def test_model_phase_error_grows_with_the_noise():
    from model import params
    quiet = params.synthetic()
    quiet["ring"]["noise"] = {"ring_kappa_s": 0.0, "dac_kappa_s": 0.0, "dac_corner_hz": 80e6}
    noisy = params.synthetic()
    noisy["ring"]["noise"] = {"ring_kappa_s": 5e-8, "dac_kappa_s": 1.5e-7, "dac_corner_hz": 80e6}
    calm = lane.model_phase_error(quiet, 5, 512, 1, 400, 0.0)
    walked = lane.model_phase_error(noisy, 5, 512, 1, 400, 0.0)
    assert calm["rms_ui"] < 0.02
    assert walked["rms_ui"] > 2 * calm["rms_ui"]


def ideal_lane(offsets_ui, delay_bits=32, latency=100e-12, sampling_delay=5e-12, supply_ma=4.0):
    """Waves of an ideal lane: NRZ at the slicer input, ck0 edges offset from the eye centres."""
    unit = lane.UNIT
    start, stop = 0.5e-9, 25e-9
    time = np.arange(0.0, stop, 1e-12)
    sent = lane.measure.prbs7(int(np.ceil((stop - start) / unit)), lane.SEED)
    symbol = 2.0 * np.asarray(sent) - 1.0

    # slicer input: 20 ps linear edges centred on the bit boundaries
    launch = start + latency + np.arange(len(sent)) * unit
    value = np.interp(time, np.repeat(launch, 2) + np.tile([-10e-12, 10e-12], len(sent)),
                      np.repeat(np.concatenate(([symbol[0]], symbol[:-1])), 2)
                      * np.tile([1, 0], len(sent)) + np.repeat(symbol, 2) * np.tile([0, 1], len(sent)))
    value = 0.1 * value

    # ck0 rising at the eye centre of every fourth bit, less the slicer's delay
    centres = launch[::4] + 0.5 * unit
    rises = centres - sampling_delay + np.resize(offsets_ui, len(centres)) * unit
    ck0 = np.zeros_like(time)
    for rise in rises:
        ck0 = np.where((time >= rise) & (time < rise + 2 * unit), 0.7, ck0)

    # clk1g and the words: bit i of the word at edge j is sent[16 j + i - delay_bits]
    edges = np.arange(1e-9, stop, 1e-9)
    clk1g = np.where((time % 1e-9) < 0.5e-9, 0.7, 0.0)
    waves = {"time": time, "clk1g": clk1g, "xrx.ck0": ck0,
             "xrx.slp": 0.35 + value / 2, "xrx.sln": 0.35 - value / 2,
             "vrx#branch": np.full_like(time, -1e-3 * supply_ma)}
    for bit in range(16):
        level = np.zeros_like(time)
        for word, edge in enumerate(edges):
            index = 16 * word + bit - delay_bits
            if 0 <= index < len(sent) and sent[index]:
                level = np.where((time >= edge - 0.9e-9) & (time < edge + 0.1e-9), 0.7, level)
        waves[f"data{bit}"] = level
    return waves, sent, start


def test_judge_of_an_ideal_lane_known_figures():
    waves, sent, start = ideal_lane([0.05, 0.15])
    figures, window = lane.judge(waves, sent, start, 0.7, 5e-12)
    assert figures["bit_errors"] == 0 and figures["bits_checked"] >= lane.MIN_CHECKED
    assert figures["eye_height_mv"] == pytest.approx(200, rel=0.02)
    assert figures["sampling_phase_middle_ui"] == pytest.approx(0.10, abs=0.01)
    assert figures["sampling_error_rms_ui"] == pytest.approx(np.sqrt((0.05 ** 2 + 0.15 ** 2) / 2), abs=0.01)
    assert figures["sampling_error_peak_ui"] == pytest.approx(0.15, abs=0.01)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.7 * 4e-3 / 16e9 * 1e12, rel=1e-3)
    assert window["last"] > window["first"]


def test_judge_of_an_early_lane_reads_a_negative_phase():
    waves, sent, start = ideal_lane([-0.15, -0.05])
    figures, _ = lane.judge(waves, sent, start, 0.7, 5e-12)
    assert figures["sampling_phase_middle_ui"] == pytest.approx(-0.10, abs=0.01)
    assert figures["sampling_error_peak_ui"] == pytest.approx(0.15, abs=0.01)


def test_judge_counts_a_flipped_bit():
    waves, sent, start = ideal_lane([0.1])
    waves["data5"] = 0.7 - waves["data5"]
    figures, _ = lane.judge(waves, sent, start, 0.7, 5e-12)
    assert figures["bit_errors"] > 0
