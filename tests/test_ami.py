# ============================================================================
# test_ami.py  AMI library, fits and model files through pyibis-ami
# ============================================================================

import copy
import ctypes
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import ami_params_string

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ami_eye  # noqa: E402
import ami_model  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
from model import eye, params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ami"
UNIT = 62.5e-12
EDGE = 5e-12            # ramp of the alternating test pattern


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def library():
    built = subprocess.run(["make", "-C", str(ROOT / "ami")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    path = ROOT / "build" / "ami" / ami_model.LIBRARY
    assert path.is_file()
    return path


@pytest.fixture
def package(library, tmp_path):
    """The typed-in IBIS file with pole_zero.ami and the library, as a board team gets them."""
    def make(ami="pole_zero.ami"):
        shutil.copyfile(CASES / "rx_test.ibs", tmp_path / "rx_test.ibs")
        shutil.copyfile(CASES / ami, tmp_path / "rx_test.ami")
        shutil.copyfile(library, tmp_path / ami_model.LIBRARY)
        return tmp_path / "rx_test.ibs"
    return make


class Raw:
    """The library through ctypes alone."""

    def __init__(self, path):
        self.lib = ctypes.CDLL(str(path))
        double_p = ctypes.POINTER(ctypes.c_double)
        self.lib.AMI_Init.restype = ctypes.c_long
        self.lib.AMI_Init.argtypes = [double_p, ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                      ctypes.c_double, ctypes.c_char_p,
                                      ctypes.POINTER(ctypes.c_char_p),
                                      ctypes.POINTER(ctypes.c_void_p),
                                      ctypes.POINTER(ctypes.c_char_p)]
        self.lib.AMI_GetWave.restype = ctypes.c_long
        self.lib.AMI_GetWave.argtypes = [double_p, ctypes.c_long, double_p,
                                         ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
        self.lib.AMI_Close.restype = ctypes.c_long
        self.lib.AMI_Close.argtypes = [ctypes.c_void_p]

    def init(self, text, impulse, interval, bit_time=UNIT):
        """(status, message, equalised impulse, memory)."""
        row = (ctypes.c_double * len(impulse))(*impulse)
        out, memory, message = ctypes.c_char_p(), ctypes.c_void_p(), ctypes.c_char_p()
        status = self.lib.AMI_Init(row, len(impulse), 0, interval, bit_time,
                                   None if text is None else text.encode(), ctypes.byref(out),
                                   ctypes.byref(memory), ctypes.byref(message))
        return status, message.value.decode(), np.array(row[:]), memory

    def getwave(self, memory, wave, samples_per_unit, block):
        """Slicer input and clock times, in blocks of the given length."""
        wave = np.asarray(wave, float)
        output, ticks = [], []
        for first in range(0, wave.size, block):
            part = (ctypes.c_double * len(wave[first:first + block]))(*wave[first:first + block])
            clock = (ctypes.c_double * (len(part) // samples_per_unit + 2))()
            out = ctypes.c_char_p()
            assert self.lib.AMI_GetWave(part, len(part), clock, ctypes.byref(out), memory) == 1
            clock = np.array(clock[:])
            output += list(part)
            ticks += list(clock[:np.nonzero(clock == -1)[0][0]])
        return np.array(output), np.array(ticks)

    def walk(self, memory, bits, samples_per_unit, block=32):
        """Clock times over an idle input, and the last output parameters."""
        pointer = ctypes.POINTER(ctypes.c_double)
        wave = np.zeros(block * samples_per_unit)
        clock = np.zeros(block + 2)
        out = ctypes.c_char_p()
        ticks = []
        for _ in range(bits // block):
            wave[:] = 0
            assert self.lib.AMI_GetWave(wave.ctypes.data_as(pointer), wave.size,
                                        clock.ctypes.data_as(pointer), ctypes.byref(out), memory) == 1
            ticks.append(clock[:np.nonzero(clock == -1)[0][0]].copy())
        return np.concatenate(ticks), out.value.decode()


@pytest.fixture(scope="module")
def raw(library):
    return Raw(library)


def parameter_text(ami="pole_zero.ami", **settings):
    configurator = AMIParamConfigurator((CASES / ami).read_text())
    for name, value in settings.items():
        configurator.set_param_val(["Model_Specific", name], value)
    return ami_params_string(configurator.input_ami_params)


def alternating(bits, period, interval):
    """1010... from +-0.2 V with linear EDGE ramps starting at each k * period."""
    time = np.arange(int(bits * period / interval)) * interval
    index = np.floor(time / period)
    level = np.where(index % 2 == 0, 0.2, -0.2)
    return -level + 2 * level * np.clip((time - index * period) / EDGE, 0, 1)


def tick_phase(ticks, period):
    """Clock times against the pattern's crossings, UI, unwrapped."""
    return np.unwrap(2 * np.pi * (ticks - EDGE / 2) / period) / (2 * np.pi)


def until_end(ticks):
    """Clock times before the -1 that ends them, which pyibis-ami may cut off."""
    ends = np.nonzero(ticks == -1)[0]
    return ticks[:ends[0]] if ends.size else ticks


# ----------------------------------------------------------------------------
# AMI_Init: CTLE
# ----------------------------------------------------------------------------
# Code 3 of pole_zero.ami is H(s) = k (1 + s/wz) / (1 + s/wp) with k = 1.3,
# fz = 2 GHz and fp = 8 GHz, so
#   h(t) = k (wp/wz) delta(t) + k wp (1 - wp/wz) exp(-wp t)
# A unit impulse sample is a triangle of area 1 and half width T between
# samples, which scales the tail by (2 cosh(wp T) - 2) / (wp T)^2.

def unit_impulse(interval, points=4096, at=10):
    impulse = np.zeros(points)
    impulse[at] = 1 / interval
    return impulse, at


def pole_zero_tail(points, at, interval, gain=1.3, zero_hz=2e9, pole_hz=8e9):
    wz, wp = 2 * np.pi * zero_hz, 2 * np.pi * pole_hz
    spread = wp * interval
    time = (np.arange(points) - at) * interval
    return (gain * wp * (1 - wp / wz) * np.exp(-wp * time)
            * (2 * np.cosh(spread) - 2) / spread ** 2)


def test_init_returns_the_pole_zero_impulse_through_pyibis_ami(package):
    interval = UNIT / 64
    impulse, at = unit_impulse(interval)
    _, configurator, path = ami_eye.load(package())
    model = ami_eye.initialise(path, configurator, impulse, interval, UNIT, {"ctle_peak": 3})
    response = np.array(model.initOut[:impulse.size])

    tail = pole_zero_tail(impulse.size, at, interval)
    after = np.arange(at + 1, impulse.size)
    assert np.max(np.abs(response[after] / tail[after] - 1)) < 1e-6
    assert np.sum(response) * interval == pytest.approx(1.3, rel=1e-6)
    assert b"CTLE code 3" in model.msg


def test_init_pole_zero_known_answer_catches_swap_and_factor(raw):
    interval = UNIT / 64
    impulse, at = unit_impulse(interval)
    status, message, response, memory = raw.init(parameter_text(ctle_peak=3), impulse, interval)
    raw.lib.AMI_Close(memory)
    assert status == 1, message
    after = np.arange(at + 1, impulse.size)
    right = pole_zero_tail(impulse.size, at, interval)
    swapped = pole_zero_tail(impulse.size, at, interval, zero_hz=8e9, pole_hz=2e9)
    assert np.max(np.abs(response[after] / right[after] - 1)) < 1e-6
    assert np.max(np.abs(response[after] / swapped[after] - 1)) > 0.5
    assert np.max(np.abs(response[after] / (2 * right[after]) - 1)) > 0.4


def test_init_takes_the_chosen_code(raw):
    interval = UNIT / 64
    impulse, _ = unit_impulse(interval)
    for code, gain in [(0, 1.0), (7, 1.7), (15, 2.5)]:
        status, message, response, memory = raw.init(parameter_text(ctle_peak=code), impulse, interval)
        raw.lib.AMI_Close(memory)
        assert status == 1, message
        assert np.sum(response) * interval == pytest.approx(gain, rel=1e-6)
    assert np.allclose(raw.init(parameter_text(ctle_peak=0), impulse, interval)[2], impulse)


# ----------------------------------------------------------------------------
# AMI_Init: parameters that must fail
# ----------------------------------------------------------------------------

def test_raw_init_fails_on_missing_parameter(raw):
    impulse, _ = unit_impulse(UNIT / 64, 64)
    text = parameter_text().replace("(sampling_delay 5e-12)", "")
    status, message, _, memory = raw.init(text, impulse, UNIT / 64)
    assert status == 0
    assert "sampling_delay is missing" in message
    assert raw.lib.AMI_GetWave((ctypes.c_double * 4)(), 4, (ctypes.c_double * 4)(), None, memory) == 0
    raw.lib.AMI_Close(memory)

    for text, name in [(None, "does not start"), ("", "does not start"),
                       (parameter_text().replace("(pole_1_im 0.0)", "", 1), "ctle.code_0.pole_1_im")]:
        status, message, _, memory = raw.init(text, impulse, UNIT / 64)
        raw.lib.AMI_Close(memory)
        assert status == 0 and name in message, message


def test_raw_init_fails_on_garbled_parameter(raw):
    impulse, _ = unit_impulse(UNIT / 64, 64)
    cases = [
        ("(sampling_delay 5e-12)", '(sampling_delay "fast")', "sampling_delay is not a number: 'fast'"),
        ("(ctle_peak 3)", "(ctle_peak 16)", "ctle_peak must be an integer from 0 to 15"),
        ("(pole_1_re -8000000000.0)", "(pole_1_re 8000000000.0)", "is not stable"),
        ("(pole_1_im 0.0)", "(pole_1_im 1e9)", "not in conjugate pairs"),
        ("(loop_delay 3)", "(loop_delay 3 4)", "loop_delay must hold one number"),
    ]
    for old, new, expected in cases:
        text = parameter_text()
        assert old in text
        status, message, _, memory = raw.init(text.replace(old, new, 1), impulse, UNIT / 64)
        raw.lib.AMI_Close(memory)
        assert status == 0 and expected in message, message


def test_python_fails_on_missing_parameter_file(package):
    ibs = package()
    (ibs.parent / "rx_test.ami").unlink()
    with pytest.raises(ami_eye.AmiError, match="missing AMI parameter file"):
        ami_eye.load(ibs)


def test_python_fails_on_garbled_parameter(package):
    interval = UNIT / 64
    impulse, _ = unit_impulse(interval, 256)
    _, configurator, path = ami_eye.load(package("garbled.ami"))
    with pytest.raises(ami_eye.AmiError, match="AMI_Init returned 0.*sampling_delay is not a number"):
        ami_eye.initialise(path, configurator, impulse, interval, UNIT, {"ctle_peak": 3})


def test_python_fails_on_missing_library(tmp_path):
    with pytest.raises(ami_eye.AmiError, match="missing AMI library"):
        ami_eye.package(params.synthetic(), 3, tmp_path, library=tmp_path / "none.so")


# ----------------------------------------------------------------------------
# AMI_GetWave
# ----------------------------------------------------------------------------
# Through the flat code 0, an alternating pattern crosses zero in the middle
# of each ramp, so the data samples lock half a UI later and the clock times,
# half a UI before the samples, land on the crossings. A loop of the wrong
# sign locks the data samples on the crossings instead, 0.5 UI away.

def test_getwave_tracking_locks_clock_on_crossings(package):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    _, configurator, path = ami_eye.load(package())
    for start in (0.3, 0.8):
        model = ami_eye.initialise(path, configurator, impulse, interval, UNIT,
                                   {"ctle_peak": 0, "acquire_updates": 0, "clock_start": start})
        _, ticks, _ = model.getWave(alternating(8000, UNIT, interval), bits_per_call=8000)
        phase = (tick_phase(until_end(ticks), UNIT)[-1500:] + 0.5) % 1.0 - 0.5
        assert abs(np.mean(phase)) < 0.01
        assert np.max(np.abs(phase)) < 0.02


def test_getwave_acquisition_follows_transmitter_offset(raw):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    for ppm in (300, -300):
        period = UNIT * (1 - ppm * 1e-6)
        status, message, _, memory = raw.init(
            parameter_text(ctle_peak=0, acquire_updates=1000000, clock_start=0.5), impulse, interval)
        assert status == 1, message
        _, ticks = raw.getwave(memory, alternating(6000, period, interval), 16, 16 * 6000)
        raw.lib.AMI_Close(memory)

        # without the loop the phase would move 1.8 UI over the pattern
        phase = tick_phase(ticks, period)[-3000:]
        phase = (phase - np.round(np.mean(phase)))
        assert np.max(np.abs(phase)) < 0.3
        slope = np.polyfit(np.arange(ticks.size - 3000, ticks.size), ticks[-3000:], 1)[0]
        assert abs(slope / period - 1) < 60e-6


def test_getwave_keeps_state_across_blocks(raw):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    wave = alternating(1500, UNIT * (1 + 1e-4), interval)
    results = []
    for block in (wave.size, 1000, 37):
        status, message, _, memory = raw.init(parameter_text(ctle_peak=5, clock_start=0.2),
                                              impulse, interval)
        assert status == 1, message
        results.append(raw.getwave(memory, wave, 16, block))
        raw.lib.AMI_Close(memory)
    for output, ticks in results[1:]:
        assert np.array_equal(output, results[0][0])
        assert np.array_equal(ticks, results[0][1])
    assert not np.allclose(results[0][0], wave)


# ----------------------------------------------------------------------------
# AMI_GetWave: ring noise
# ----------------------------------------------------------------------------
# With the loop's gains and kicks at zero and an integer fine_start the ring
# runs open at the unit interval, so the clock times' walk is the noise's
# alone. Over tau = m clk1g cycles of P = 16 UI the ring term's variance is
# ring_kappa^2 tau at every m. The DAC term's is P^2 sigma_y^2 at m = 1,
# sigma_y^2 = pi f_c dac_kappa^2, and near dac_kappa^2 tau for tau long
# against 1 / (2 pi f_c) = 1.8 ns.

OPEN_LOOP = {"ctle_peak": 0, "acquire_updates": 0, "fine_start": 512, "clock_start": 0.5,
             "kick_acquire": 0, "kick_track": 0, "gain_acquire": 0, "gain_track": 0}
RING_KAPPA = 3.0e-8
DAC_KAPPA = 1.7e-7
DAC_CORNER = 90e6
CYCLE = 16 * UNIT


def open_walk(raw, bits, samples_per_unit=2, **settings):
    interval = UNIT / samples_per_unit
    impulse, _ = unit_impulse(interval, 64)
    text = parameter_text("ring_noise.ami", **dict(OPEN_LOOP, **settings))
    status, message, _, memory = raw.init(text, impulse, interval)
    assert status == 1, message
    ticks, out = raw.walk(memory, bits, samples_per_unit)
    raw.lib.AMI_Close(memory)
    assert "(dropped_ticks 0)" in out, out
    return ticks, message


def walk_kappa(ticks, cycles):
    """sqrt(s) from the variance of the clock's walk over the given number of clk1g cycles."""
    error = ticks - ticks[0] - np.arange(ticks.size) * UNIT
    at_cycles = error[::16]
    change = at_cycles[cycles:] - at_cycles[:-cycles]
    return np.sqrt(np.var(change) / (cycles * CYCLE))


def test_open_loop_walk_gives_back_ring_kappa(raw):
    ticks, message = open_walk(raw, 16 * 32768, dac_kappa=0)
    assert "ring noise of 3e-08 sqrt(s)" in message
    for cycles in (1, 4, 16, 64):
        assert walk_kappa(ticks, cycles) == pytest.approx(RING_KAPPA, rel=0.1)


def test_open_loop_walk_gives_back_dac_kappa_and_corner(raw):
    ticks, _ = open_walk(raw, 16 * 65536, ring_kappa=0)
    short = DAC_KAPPA * np.sqrt(np.pi * DAC_CORNER * CYCLE)
    assert walk_kappa(ticks, 1) == pytest.approx(short, rel=0.1)
    assert walk_kappa(ticks, 64) == pytest.approx(DAC_KAPPA, rel=0.1)
    assert walk_kappa(ticks, 1) < 0.6 * walk_kappa(ticks, 64)


def test_open_loop_walk_adds_both_terms(raw):
    ticks, _ = open_walk(raw, 16 * 32768)
    assert walk_kappa(ticks, 1) == pytest.approx(
        np.hypot(RING_KAPPA, DAC_KAPPA * np.sqrt(np.pi * DAC_CORNER * CYCLE)), rel=0.1)


def test_open_loop_walk_takes_the_dac_floor(raw):
    floor = 4.0e-8
    ticks, message = open_walk(raw, 16 * 32768, dac_kappa=0, dac_floor_kappa=floor)
    assert "a DAC floor of 4e-08 sqrt(s)" in message
    for cycles in (1, 16, 64):
        assert walk_kappa(ticks, cycles) == pytest.approx(np.hypot(RING_KAPPA, floor), rel=0.1)

    # the same draws: the floor raises the ring's walk by hypot over its own, at every tick
    plain, _ = open_walk(raw, 16 * 4096, dac_kappa=0)
    raised, _ = open_walk(raw, 16 * 4096, dac_kappa=0, dac_floor_kappa=floor)
    size = min(plain.size, raised.size)
    plain_error = plain[:size] - plain[0] - np.arange(size) * UNIT
    raised_error = raised[:size] - raised[0] - np.arange(size) * UNIT
    assert raised_error == pytest.approx(plain_error * np.hypot(RING_KAPPA, floor) / RING_KAPPA,
                                         rel=1e-6, abs=1e-18)

    # alone, the floor walks as the ring would at its kappa
    alone, _ = open_walk(raw, 16 * 4096, ring_kappa=0, dac_kappa=0, dac_floor_kappa=RING_KAPPA)
    assert np.array_equal(alone, plain)


def test_zero_floor_or_none_gives_the_same_clock_times(raw):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    wave = alternating(1500, UNIT * (1 + 1e-4), interval)
    with_floor = parameter_text("ring_noise.ami", ctle_peak=5, clock_start=0.2)
    without = with_floor.replace("(dac_floor_kappa 0.0)", "")
    assert "dac_floor_kappa" in with_floor and "dac_floor_kappa" not in without
    runs = []
    for text in (with_floor, without):
        status, message, _, memory = raw.init(text, impulse, interval)
        assert status == 1, message
        assert "a DAC floor of 0 sqrt(s)" in message
        runs.append(raw.getwave(memory, wave, 16, 1000)[1])
        raw.lib.AMI_Close(memory)
    assert np.array_equal(runs[0], runs[1])


def test_zero_kappas_give_the_noiseless_clock_times(raw):
    recorded = np.loadtxt(CASES / "noiseless_clock_times.txt")
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    wave = alternating(3000, UNIT * (1 + 300e-6), interval)
    settings = {"ctle_peak": 5, "acquire_updates": 40, "clock_start": 0.3}
    texts = {"without noise parameters": parameter_text(**settings),
             "zero kappas": parameter_text("ring_noise.ami", ring_kappa=0, dac_kappa=0, noise_seed=7, **settings),
             "noise": parameter_text("ring_noise.ami", **settings)}
    ticks = {}
    for name, text in texts.items():
        status, message, _, memory = raw.init(text, impulse, interval)
        assert status == 1, message
        ticks[name] = raw.getwave(memory, wave, 16, 1000)[1]
        raw.lib.AMI_Close(memory)
        assert ("noiseless ring" in message) == (name != "noise"), message
    assert np.array_equal(ticks["without noise parameters"], recorded)
    assert np.array_equal(ticks["zero kappas"], recorded)
    size = min(recorded.size, ticks["noise"].size)
    assert np.max(np.abs(ticks["noise"][:size] - recorded[:size])) > 0.1e-12


def test_same_seed_gives_the_same_clock_times(raw):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    wave = alternating(1500, UNIT * (1 + 1e-4), interval)
    runs = []
    for seed, block in [(1, wave.size), (1, 37), (2, wave.size)]:
        status, message, _, memory = raw.init(
            parameter_text("ring_noise.ami", ctle_peak=5, clock_start=0.2, noise_seed=seed), impulse, interval)
        assert status == 1, message
        runs.append(raw.getwave(memory, wave, 16, block)[1])
        raw.lib.AMI_Close(memory)
    assert np.array_equal(runs[0], runs[1])
    size = min(runs[0].size, runs[2].size)
    assert not np.allclose(runs[0][:size], runs[2][:size], rtol=0, atol=0.1e-12)


def test_raw_init_fails_on_garbled_noise_parameter(raw):
    impulse, _ = unit_impulse(UNIT / 64, 64)
    text = parameter_text("ring_noise.ami")
    cases = [
        ("(ring_kappa 3e-08)", "(ring_kappa -3e-08)", "ring_kappa must not be negative, not -3e-08"),
        ("(dac_kappa 1.7e-07)", "(dac_kappa nan)", "dac_kappa is not a number: 'nan'"),
        ("(dac_kappa 1.7e-07)", "(dac_kappa inf)", "dac_kappa is not a number: 'inf'"),
        ("(dac_corner 90000000.0)", '(dac_corner "fast")', "dac_corner is not a number: 'fast'"),
        ("(dac_corner 90000000.0)", "(dac_corner 0)", "dac_corner must be positive where dac_kappa"),
        ("(noise_seed 1)", "(noise_seed 1.5)", "noise_seed must be an integer from 0 to 2147483647"),
        ("(noise_seed 1)", "(noise_seed -1)", "noise_seed must be an integer from 0 to 2147483647"),
        ("(dac_corner 90000000.0)", "", "parameter dac_corner is missing"),
        ("(ring_kappa 3e-08)", "(ring_kappa 3e-05)", "exceed the model's 0.05"),
        ("(dac_kappa 1.7e-07)", "(dac_kappa 3e-06)", "exceed the model's 0.05"),
        ("(dac_floor_kappa 0.0)", "(dac_floor_kappa -1e-08)", "dac_floor_kappa must not be negative"),
        ("(dac_floor_kappa 0.0)", "(dac_floor_kappa nan)", "dac_floor_kappa is not a number: 'nan'"),
        ("(dac_floor_kappa 0.0)", "(dac_floor_kappa 3e-05)", "exceed the model's 0.05"),
    ]
    for old, new, expected in cases:
        assert old in text
        status, message, _, memory = raw.init(text.replace(old, new, 1), impulse, UNIT / 64)
        raw.lib.AMI_Close(memory)
        assert status == 0 and expected in message, message


def test_raw_init_needs_the_noise_parameters_beside_a_floor(raw):
    impulse, _ = unit_impulse(UNIT / 64, 64)
    text = parameter_text("ring_noise.ami")
    for name in ("ring_kappa", "dac_kappa", "dac_corner"):
        text = re.sub(rf"\({name} [^)]*\)", "", text)
    status, message, _, memory = raw.init(text, impulse, UNIT / 64)
    raw.lib.AMI_Close(memory)
    assert status == 0 and "parameter ring_kappa is missing" in message, message


def test_python_fails_on_garbled_noise_parameter(package):
    interval = UNIT / 64
    impulse, _ = unit_impulse(interval, 256)
    _, configurator, path = ami_eye.load(package("ring_noise.ami"))
    with pytest.raises(ami_eye.AmiError, match="AMI_Init returned 0.*ring_kappa must not be negative"):
        ami_eye.initialise(path, configurator, impulse, interval, UNIT, {"ctle_peak": 3, "ring_kappa": -3e-8})


# The clock ticks once a ring period from the first at or after time zero up
# to the last sample, 1000 UI less a sixteenth: 999 ticks at the unit
# interval and 1009 at 0.99 UI, of which 1001 fit.

def test_getwave_counts_ticks_without_room(raw):
    interval = UNIT / 16
    impulse, _ = unit_impulse(interval, 64)
    for unit, written, dropped in [(UNIT, 999, 0), (0.99 * UNIT, 1001, 8)]:
        status, message, _, memory = raw.init(parameter_text(ctle_peak=0, acquire_updates=0, fine_start=512,
                                                            unit_interval=unit),
                                              impulse, interval)
        assert status == 1, message
        _, ticks = raw.getwave(memory, np.zeros(16 * 1000), 16, 16 * 1000)
        out = ctypes.c_char_p()
        clock = (ctypes.c_double * 2)()
        assert raw.lib.AMI_GetWave((ctypes.c_double * 1)(), 0, clock, ctypes.byref(out), memory) == 1
        text = out.value.decode()
        raw.lib.AMI_Close(memory)
        assert ticks.size == written
        assert f"(dropped_ticks {dropped})" in text, text


def test_python_reads_dropped_ticks():
    assert ami_eye.dropped_ticks(["(rx (fine 3) (tracking True) (dropped_ticks 0))",
                                  "(rx (fine 3) (tracking True) (dropped_ticks 12))"]) == 12
    for garbled in [[], ["(rx (fine 3) (tracking True))"], ["(rx (dropped_ticks -1))"]]:
        with pytest.raises(ami_eye.AmiError, match="no dropped_ticks"):
            ami_eye.dropped_ticks(garbled)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

FREQUENCY = np.geomspace(1e6, 100e9, 126)


def typed_in(gain, zeros, poles):
    return ami_model.Rational(gain, np.array(zeros, complex), np.array(poles, complex))


def same_roots(found, expected):
    found = np.sort_complex(np.asarray(found))
    expected = np.sort_complex(np.asarray(expected, complex))
    return found.shape == expected.shape and np.allclose(found, expected, rtol=1e-6, atol=0)


def test_fit_recovers_typed_in_poles_and_zeros():
    cases = [
        typed_in(0.5, [-1.5e9, -30e9 + 20e9j, -30e9 - 20e9j], [-6e9, -25e9 + 40e9j, -25e9 - 40e9j]),
        typed_in(0.8, [-3e9, 400e9 + 60e9j, 400e9 - 60e9j], [-2e9 + 0.3e9j, -2e9 - 0.3e9j, -50e9]),
        typed_in(1.0, [-3e9], [-16e9, -24e9]),
    ]
    for truth in cases:
        fit = ami_model.vector_fit(FREQUENCY, truth.response(FREQUENCY), poles=truth.poles.size)
        assert fit.gain == pytest.approx(truth.gain, rel=1e-9)
        assert same_roots(fit.poles, truth.poles)
        assert same_roots(fit.zeros, truth.zeros)
        assert fit.error < 1e-8


def test_fit_of_pad_recovers_termination_and_capacitance():
    synthetic = params.synthetic()
    resistance, capacitance, error = ami_model.fit_pad(synthetic)
    assert resistance == pytest.approx(100.0, rel=1e-9)
    assert capacitance == pytest.approx(140e-15, rel=1e-9)
    assert error < 1e-9

    inductive = copy.deepcopy(synthetic)
    inductive["frontend"]["zin_ohm"] = [[100.0, 2 * np.pi * f * 1e-9]
                                        for f in synthetic["frontend"]["frequency_hz"]]
    with pytest.raises(ami_model.FitError, match="no parallel R and C"):
        ami_model.fit_pad(inductive)


def test_fit_fails_on_garbled_transfer():
    garbled = copy.deepcopy(params.synthetic())
    garbled["frontend"]["transfer"]["4"][10] = [0.0, 0.0]
    with pytest.raises(ami_model.FitError, match="zero or a value that is not finite"):
        ami_model.fit_ctle(garbled)
    with pytest.raises(ami_model.FitError, match="cannot fix"):
        ami_model.vector_fit(FREQUENCY[:10], np.ones(10), poles=6)


def test_gears_come_from_the_logic(tmp_path):
    assert ami_model.loop_gears() == {"kick_acquire": 6, "kick_track": 1,
                                      "gain_acquire": 64, "gain_track": 1}
    top = tmp_path / "rx_logic.sv"
    top.write_text("module rx_logic #(parameter int KICK_ACQ = 6) ();\nendmodule\n")
    with pytest.raises(ami_model.FitError, match="KICK_TRACK"):
        ami_model.loop_gears(top)


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

def three_corners():
    """Synthetic tt, ss and ff sets that differ in delay, termination and CTLE gain."""
    sets = []
    for corner, delay, scale in [("tt", 5e-12, 1.0), ("ss", 7e-12, 1.2), ("ff", 4e-12, 0.8)]:
        each = copy.deepcopy(params.synthetic())
        each["corner"] = corner
        each["slicer"]["sampling_delay_s"] = delay
        each["frontend"]["zin_ohm"] = [[value[0] * scale, value[1] * scale]
                                       for value in each["frontend"]["zin_ohm"]]
        for code, points in each["frontend"]["transfer"].items():
            each["frontend"]["transfer"][code] = [[value[0] / scale, value[1] / scale] for value in points]
        sets.append(each)
    return sets


def test_corner_files_load_in_pyibis_ami(library, tmp_path):
    ami_model.write(tmp_path, three_corners(), 5, ["test set"], poles=2)
    shutil.copyfile(library, tmp_path / ami_model.LIBRARY)
    ibis, configurator, path = ami_eye.load(tmp_path / "rx.ibs")
    assert ibis.model.zin == pytest.approx(50.0, rel=1e-6)
    assert ibis.model.ccomp == pytest.approx([280e-15, 280e-15 / 1.2, 280e-15 / 0.8], rel=1e-3)

    for corner, delay, gain in [("typ", 5e-12, 1.0), ("min", 7e-12, 1 / 1.2), ("max", 4e-12, 1 / 0.8)]:
        configurator.sim_corner = corner
        values = configurator.input_ami_params
        assert values["ctle_peak"] == 5
        assert values["sampling_delay"] == pytest.approx(delay)
        assert values["ctle"]["code_5"]["gain"] == pytest.approx(gain, rel=1e-6)

        impulse, _ = unit_impulse(UNIT / 64)
        model = ami_eye.initialise(path, configurator, impulse, UNIT / 64, UNIT, {})
        assert np.sum(model.initOut) * UNIT / 64 == pytest.approx(gain, rel=1e-4)


def with_noise(each, ring_kappa, dac_kappa, dac_corner, dac_floor_kappa=None):
    each = copy.deepcopy(each)
    each["ring"]["noise"] = {"ring_kappa_s": ring_kappa, "dac_kappa_s": dac_kappa, "dac_corner_hz": dac_corner}
    if dac_floor_kappa is not None:
        each["ring"]["noise"]["dac_floor_kappa_s"] = dac_floor_kappa
    return each


def test_corner_files_carry_the_ring_noise(library, tmp_path):
    figures = [(3.0e-8, 1.7e-7, 90e6, 3.0e-8), (4.0e-8, 2.2e-7, 70e6, 3.5e-8), (2.5e-8, 1.4e-7, 110e6, 2.8e-8)]
    sets = [with_noise(each, *noise) for each, noise in zip(three_corners(), figures)]
    ami_model.write(tmp_path, sets, 5, ["test set"], poles=2)
    shutil.copyfile(library, tmp_path / ami_model.LIBRARY)
    _, configurator, path = ami_eye.load(tmp_path / "rx.ibs")
    for corner, (ring_kappa, dac_kappa, dac_corner, floor) in zip(("typ", "min", "max"), figures):
        configurator.sim_corner = corner
        values = configurator.input_ami_params
        assert values["ring_kappa"] == pytest.approx(ring_kappa, rel=1e-9)
        assert values["dac_kappa"] == pytest.approx(dac_kappa, rel=1e-9)
        assert values["dac_corner"] == pytest.approx(dac_corner, rel=1e-9)
        assert values["dac_floor_kappa"] == pytest.approx(floor, rel=1e-9)
        assert values["noise_seed"] == ami_model.NOISE_SEED

        impulse, _ = unit_impulse(UNIT / 64)
        model = ami_eye.initialise(path, configurator, impulse, UNIT / 64, UNIT, {})
        assert f"ring noise of {ring_kappa:.6g} sqrt(s), DAC noise of {dac_kappa:.6g}".encode() in model.msg
        assert f"a DAC floor of {floor:.6g} sqrt(s)".encode() in model.msg


def test_corner_files_without_noise_write_zeros(library, tmp_path):
    ami_model.write(tmp_path, [params.synthetic()], 5, ["test set"], poles=2)
    text = (tmp_path / "rx.ami").read_text()
    for name in ("ring_kappa", "dac_kappa", "dac_corner", "dac_floor_kappa"):
        assert f"({name:<16} (Usage In) (Type Float) (Value 0)" in text
    shutil.copyfile(library, tmp_path / ami_model.LIBRARY)
    _, configurator, path = ami_eye.load(tmp_path / "rx.ibs")
    impulse, _ = unit_impulse(UNIT / 64)
    model = ami_eye.initialise(path, configurator, impulse, UNIT / 64, UNIT, {})
    assert b"noiseless ring" in model.msg


def test_corner_files_fail_on_garbled_noise():
    synthetic = params.synthetic()
    cases = [
        (with_noise(synthetic, -3e-8, 1.7e-7, 90e6), "ring.noise.ring_kappa_s must not be negative"),
        (with_noise(synthetic, 3e-8, float("nan"), 90e6), "ring.noise.dac_kappa_s is not a finite number"),
        (with_noise(synthetic, 3e-8, 1.7e-7, float("inf")), "ring.noise.dac_corner_hz is not a finite number"),
        (with_noise(synthetic, "3e-8", 1.7e-7, 90e6), "ring.noise.ring_kappa_s is not a finite number"),
        (with_noise(synthetic, 3e-8, True, 90e6), "ring.noise.dac_kappa_s is not a finite number"),
        (with_noise(synthetic, 3e-8, 1.7e-7, 0), "dac_corner_hz must be positive"),
        (with_noise(synthetic, 3e-8, 1.7e-7, 90e6, -1e-8), "ring.noise.dac_floor_kappa_s must not be negative"),
        (with_noise(synthetic, 3e-8, 1.7e-7, 90e6, "1e-8"), "ring.noise.dac_floor_kappa_s is not a finite number"),
    ]
    missing = with_noise(synthetic, 3e-8, 1.7e-7, 90e6)
    del missing["ring"]["noise"]["dac_corner_hz"]
    cases.append((missing, "ring.noise.dac_corner_hz is missing"))
    listed = copy.deepcopy(synthetic)
    listed["ring"]["noise"] = [3e-8, 1.7e-7, 90e6]
    cases.append((listed, "ring.noise.ring_kappa_s is missing"))
    for garbled, expected in cases:
        with pytest.raises(ami_model.FitError, match=expected):
            ami_model.corner(garbled, gears={}, poles=2)


def test_corner_files_need_equal_orders():
    corners = [ami_model.corner(each, poles=2) for each in three_corners()]
    corners[1].ctle[3].zeros = corners[1].ctle[3].zeros[:0]
    with pytest.raises(ami_model.FitError, match="code 3 has different orders"):
        ami_model.ami_text(corners, 3, [])


def test_committed_example_loads(library, tmp_path):
    for name in ("rx.ibs", "rx.ami"):
        shutil.copyfile(ROOT / "ami" / name, tmp_path / name)
    shutil.copyfile(library, tmp_path / ami_model.LIBRARY)
    ibis, configurator, path = ami_eye.load(tmp_path / "rx.ibs")
    resistance, capacitance = ami_eye.pad_load(ibis)
    for corner in ("typ", "min", "max"):
        configurator.sim_corner = corner
        impulse, _ = unit_impulse(UNIT / 64)
        model = ami_eye.initialise(path, configurator, impulse, UNIT / 64, UNIT, {})
        assert b"CTLE code" in model.msg
    assert 80 < resistance < 120 and 50e-15 < capacitance < 200e-15


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def test_pulse_eye_measures_as_the_lane_does():
    synthetic = params.synthetic()
    sent = measure.prbs7(200)
    window = {"first_bit": 16, "bits": sent[16:166].tolist()}
    pulse = eye.pulse_response(synthetic, 6)
    height, width, _ = ami_eye.pulse_eye(pulse, sent, window)
    assert (height, width) == lane.model_eye(pulse, sent, window)


def test_ami_eye_matches_the_model_eye(library, tmp_path):
    synthetic = params.synthetic()
    sent = measure.prbs7(200)
    window = {"first_bit": 16, "bits": sent[16:166].tolist()}
    model_height, model_width = lane.model_eye(eye.pulse_response(synthetic, 5), sent, window)
    height, width, extra = ami_eye.ami_eye(synthetic, 5, sent, window, tmp_path)
    assert height == pytest.approx(model_height, rel=0.01)
    assert width == pytest.approx(model_width, abs=0.01)
    assert abs(extra["ami_clock_period_ui"] - 1) < 1e-3
    assert abs(extra["ami_sampling_phase_ui"]) < 0.02
    assert (tmp_path / "rx.ami").is_file() and (tmp_path / "rx.ibs").is_file()


def test_ami_eye_with_ring_noise(library, tmp_path):
    synthetic = params.synthetic()
    sent = measure.prbs7(200)
    window = {"first_bit": 16, "bits": sent[16:166].tolist()}
    quiet = ami_eye.ami_eye(synthetic, 5, sent, window, tmp_path / "quiet")
    noisy = ami_eye.ami_eye(with_noise(synthetic, 3e-8, 1.7e-7, 90e6), 5, sent, window, tmp_path / "noisy")
    assert noisy[:2] == quiet[:2]
    assert noisy[2]["ami_phase_drift_ui"] != quiet[2]["ami_phase_drift_ui"]
    assert abs(noisy[2]["ami_clock_period_ui"] - 1) < 0.01


def test_noise_taken_from_blocks_sets_by_corner():
    quiet = three_corners()
    figures = [(3.0e-8, 1.7e-7, 90e6), (4.0e-8, 2.2e-7, 70e6), (2.5e-8, 1.4e-7, 110e6)]
    noisy = [with_noise(each, *noise) for each, noise in zip(three_corners(), figures)]
    ami_model.take_noise(quiet, noisy)
    for each, (ring_kappa, dac_kappa, dac_corner) in zip(quiet, figures):
        assert ami_model.ring_noise(each) == {"ring_kappa": ring_kappa, "dac_kappa": dac_kappa,
                                              "dac_corner": dac_corner, "dac_floor_kappa": 0.0}


def test_noise_from_blocks_sets_fails_on_mismatch():
    figures = [(3.0e-8, 1.7e-7, 90e6), (4.0e-8, 2.2e-7, 70e6), (2.5e-8, 1.4e-7, 110e6)]
    noisy = [with_noise(each, *noise) for each, noise in zip(three_corners(), figures)]
    with pytest.raises(ami_model.FitError, match="2 noise sets for 3 corners"):
        ami_model.take_noise(three_corners(), noisy[:2])
    with pytest.raises(ami_model.FitError, match="given for"):
        ami_model.take_noise(three_corners(), noisy[::-1])
    quiet = three_corners()
    with pytest.raises(ami_model.FitError, match="has no ring noise"):
        ami_model.take_noise(three_corners(), quiet)
