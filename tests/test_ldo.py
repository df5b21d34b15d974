# ============================================================================
# test_ldo.py  Measurements of the regulated ring supply bench
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import ldo
from model import measure

CASES = Path(__file__).parent / "cases" / "ldo"


def two_tones(a10, a100, phase=0.3, drift=0.0):
    t = np.arange(0, 112e-9 + 1e-15, 2e-12)
    y = (0.6 + drift * t + a10 * np.sin(2 * math.pi * 10e6 * t + phase)
         + a100 * np.cos(2 * math.pi * 100e6 * t - phase))
    return t, y


def test_tone_amplitudes_known_answer():
    t, y = two_tones(2e-3, 0.5e-3, drift=1e4)
    a10, a100 = ldo.tone_amplitudes(t, y, (10e6, 100e6), 12e-9, 112e-9)
    assert a10 == pytest.approx(2e-3, rel=1e-3)
    assert a100 == pytest.approx(0.5e-3, rel=1e-3)


def test_tone_amplitudes_keep_tones_apart():
    t, y = two_tones(0.5e-3, 2e-3)
    a10, a100 = ldo.tone_amplitudes(t, y, (10e6, 100e6), 12e-9, 112e-9)
    assert a10 == pytest.approx(0.5e-3, rel=1e-3)
    assert a100 == pytest.approx(2e-3, rel=1e-3)


def test_tone_window_too_short_fails():
    t, y = two_tones(1e-3, 1e-3)
    with pytest.raises(ValueError):
        ldo.tone_amplitudes(t, y, (10e6,), 12e-9, 40e-9)


def test_rejection_sign():
    assert ldo.rejection_db(2e-3, 2e-5) == pytest.approx(40.0)
    assert ldo.rejection_db(2e-5, 2e-3) == pytest.approx(-40.0)


def test_stand_in():
    r, c = ldo.stand_in(4e-3, 0.6, 5e9)
    assert r == pytest.approx(150.0)
    assert c == pytest.approx(4e-3 / (0.6 * 5e9))
    with pytest.raises(ValueError):
        ldo.stand_in(-4e-3, 0.6, 5e9)


def test_settling_and_deviation():
    t = np.linspace(0, 30e-9, 3001)
    v = 0.6 * (1 - np.exp(-t / 2e-9))
    assert ldo.settling(t, v, 0.0, 0.6, 0.01) == pytest.approx(2e-9 * math.log(100), rel=2e-3)
    assert ldo.deviation_after(t, v, 20e-9, 0.6) == pytest.approx(math.exp(-10), rel=1e-2)


def test_settling_never_inside_fails():
    t = np.linspace(0, 30e-9, 301)
    with pytest.raises(ValueError):
        ldo.settling(t, 0.3 + 0 * t, 0.0, 0.6, 0.01)


def test_chosen_code():
    assert ldo.chosen_code([0, 0, 0, 1, 1, 1, 1, 1]) == 3
    assert ldo.chosen_code([0.01, 0.02, 0.9, 1, 1, 1, 1, 1]) == 2
    with pytest.raises(ValueError):
        ldo.chosen_code([0, 0, 1, 0, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        ldo.chosen_code([0] * 8)
    with pytest.raises(ValueError):
        ldo.chosen_code([1] * 7)


def test_worst_noise_both_orders():
    data = measure.read_wrdata(CASES / "noise_ramp.txt", ["onoise"])
    worst, at = ldo.worst_noise(data["time"], data["onoise"], 1e6, 30e6)
    assert 20e6 < at <= 30e6
    assert worst == pytest.approx(2e-9 * (1 + at / 1e7), rel=1e-6)
    f = data["time"]
    falling = 2e-9 * (1 + 1e7 / f)
    worst, at = ldo.worst_noise(f, falling, 1e6, 30e6)
    assert at == pytest.approx(1e6, rel=0.15)


def test_garbled_noise_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "noise_garbled.txt", ["onoise"])


def test_missing_file_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "absent.txt", ["onoise"])


def two_pole_impedance(f, unity_hz, pole_hz, capacitance):
    w = 2 * math.pi * f
    loop = (2 * math.pi * unity_hz / (1j * w)) / (1 + 1j * f / pole_hz)
    return 1 / (1j * w * capacitance * (1 + loop))


def test_loop_margin_known_answer():
    f = np.logspace(5, 9, 401)
    zout = two_pole_impedance(f, 50e6, 150e6, 1.1e-9)
    crossing, margin = ldo.loop_margin(f, zout, 1.1e-9)
    # |T| = 1 where (fu/f)^2 = 1 + (f/fp)^2
    x = np.sqrt((-1 + math.sqrt(1 + 4 * (50e6 / 150e6) ** 2)) / 2) * 150e6
    assert crossing == pytest.approx(x, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x / 150e6)), abs=0.5)


def test_loop_margin_orders_pole_positions():
    f = np.logspace(5, 9, 401)
    near = ldo.loop_margin(f, two_pole_impedance(f, 50e6, 60e6, 1.1e-9), 1.1e-9)[1]
    far = ldo.loop_margin(f, two_pole_impedance(f, 50e6, 500e6, 1.1e-9), 1.1e-9)[1]
    assert near < 60 < far


def test_loop_margin_without_crossing_fails():
    f = np.logspace(5, 7, 101)
    with pytest.raises(ValueError):
        ldo.loop_margin(f, two_pole_impedance(f, 500e6, 1e9, 1.1e-9), 1.1e-9)
    with pytest.raises(ValueError):
        ldo.loop_margin(f, np.full(f.shape, np.nan + 0j), 1.1e-9)


def test_detector_running_reads_both_levels():
    t = np.linspace(0, 30e-9, 301)
    high = np.where(t < 5e-9, 0.0, 0.69)
    assert ldo.detector_running(t, high, 15e-9, 0.7) == (1, pytest.approx(0.69))
    low = np.where(t < 5e-9, 0.7, 0.01)
    assert ldo.detector_running(t, low, 15e-9, 0.7) == (0, pytest.approx(0.01))


def test_detector_running_chatter_fails():
    t = np.linspace(0, 30e-9, 301)
    sat = np.where(np.arange(t.size) % 50 == 0, 0.0, 0.7)
    with pytest.raises(ValueError):
        ldo.detector_running(t, sat, 15e-9, 0.7)
    with pytest.raises(ValueError):
        ldo.detector_running(t, sat, 31e-9, 0.7)


def test_seed_outcome():
    drops = [0.06 + 0.025 * k for k in range(8)]
    code, drop, threshold, text = ldo.seed_outcome(drops, [0, 0, 0.7, 0.7, 1, 1, 1, 1])
    assert (code, drop) == (2, pytest.approx(0.11))
    assert threshold == pytest.approx(0.0975)
    assert text.startswith("code 2")
    assert ldo.seed_outcome(drops, [0] * 8)[3].startswith("no code")
    holed = list(drops)
    holed[3] = None
    assert ldo.seed_outcome(holed, [0, 0, 1, None, 1, 1, 1, 1])[3] == "no operating point at code 3"


def test_flipped_start_takes_the_other_state():
    high = ldo.flipped({"sat": 0.7, "vring": 0.6}, 0.7)
    assert high["sat"] == 0.0 and high["xldo.dlow"] == pytest.approx(0.7)
    assert high["vring"] == 0.6
    low = ldo.flipped({"sat": 0.0}, 0.7)
    assert low["sat"] == pytest.approx(0.7) and low["xldo.dlow"] == 0.0


def test_pacing_corners():
    text = ldo.pacing(1e-9, 1.01e-9, 2e-12)
    assert text.count("e-09 ") == 6
    assert "1.00000e-09 0m" in text and "1.01000e-09 1m" in text
    with pytest.raises(ValueError):
        ldo.pacing(2e-9, 1e-9, 2e-12)


def test_stalled_at():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 2.77542e-06, timestep = 6.25e-22: trouble'
    assert ldo.stalled_at(log) == pytest.approx(2.77542e-6)
    assert ldo.stalled_at("tstop_reached = 8E-06") is None
