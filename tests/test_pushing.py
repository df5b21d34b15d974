# ============================================================================
# test_pushing.py  Known-answer tests of the supply pushing measurements
# ============================================================================

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from model import loop_model as lm
from model.pushing import (PLATEAUS, error_transfer, filter_result,
                           fractional, gain_at, logic_code,
                           plateau_frequencies, pushing_hz_per_v, read_ac,
                           ring_result, ripple_jitter_ps)
from model.spice import SimulationError

CASES   = Path(__file__).resolve().parent / "cases" / "pushing"
POLE_HZ = 1 / (2 * math.pi * 1e3 * 1e-9)     # rc_pole.sp, 1 kOhm and 1 nF
F_OUT   = 4e9


def stepped_wave(frequencies, start, length, step=1e-12):
    """Sine of one frequency per plateau, phase continuous, from t = 0."""
    t = np.arange(0, start + len(frequencies) * length + step / 2, step)
    plateau = np.clip(((t - start) // length).astype(int), 0, len(frequencies) - 1)
    f = np.asarray(frequencies)[plateau]
    phase = np.concatenate(([0.0], np.cumsum(2 * math.pi * f[:-1] * step)))
    return t, 0.35 + 0.35 * np.sin(phase)


# ----------------------------------------------------------------------------
# Plateau frequencies and pushing
# ----------------------------------------------------------------------------

def test_plateaus_known_frequencies():
    known = [4.0e9, 3.96e9, 4.04e9, 3.9e9]
    t, v = stepped_wave(known, 1e-9, 4.5e-9)
    found = plateau_frequencies(t, v, 0.35, 1e-9, 4.5e-9, 4, 0.5e-9)
    assert found == pytest.approx(known, rel=2e-5)


def test_plateaus_too_few_edges():
    t, v = stepped_wave([4.0e9, 0.5e9], 1e-9, 4.5e-9)
    with pytest.raises(ValueError, match="plateau 1"):
        plateau_frequencies(t, v, 0.35, 1e-9, 4.5e-9, 2, 0.5e-9)


def test_plateaus_record_too_short():
    t, v = stepped_wave([4.0e9, 4.0e9], 1e-9, 4.5e-9)
    with pytest.raises(ValueError, match="record ends"):
        plateau_frequencies(t, v, 0.35, 1e-9, 4.5e-9, 3, 0.5e-9)


def test_plateaus_no_edges():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        plateau_frequencies(t, np.zeros_like(t), 0.35, 1e-9, 4.5e-9, 2, 0.5e-9)


def test_pushing_known_answer_and_sign():
    # 80 MHz over 10 mV is 8 MHz per mV
    assert pushing_hz_per_v(3.96e9, 4.04e9, 5e-3) == pytest.approx(8e9, rel=1e-12)
    assert pushing_hz_per_v(4.04e9, 3.96e9, 5e-3) == pytest.approx(-8e9, rel=1e-12)


@pytest.mark.parametrize("args", [(3.96e9, 4.04e9, 0.0), (math.nan, 4.04e9, 5e-3),
                                  (3.96e9, -1.0, 5e-3)])
def test_pushing_bad_input(args):
    with pytest.raises(ValueError):
        pushing_hz_per_v(*args)


def test_fractional_known_answer():
    # 7.72 MHz per mV at 0.7 V and 4.0 GHz
    assert fractional(7.72e9, 0.7, 4e9) == pytest.approx(1.351, rel=1e-12)
    with pytest.raises(ValueError):
        fractional(7.72e9, 0.0, 4e9)


# ----------------------------------------------------------------------------
# ac data
# ----------------------------------------------------------------------------

def test_read_ac_first_order_pole():
    f, gain = read_ac(CASES / "rc_pole.txt")
    assert f.size == 121
    assert f[0] == pytest.approx(1e5) and f[-1] == pytest.approx(1e8)
    exact = 1 / (1 + 1j * f / POLE_HZ)
    assert np.max(np.abs(gain - exact)) < 1e-6


@pytest.mark.parametrize("name", ["rc_truncated.txt", "rc_nan.txt", "missing.txt"])
def test_read_ac_bad_file(name):
    with pytest.raises(ValueError):
        read_ac(CASES / name)


@pytest.mark.parametrize("f_at", [1e5, 1e6, 3e7, 1e8])
def test_gain_at_pole(f_at):
    f, gain = read_ac(CASES / "rc_pole.txt")
    exact = 1 / (1 + 1j * f_at / POLE_HZ)
    found = gain_at(f, gain, f_at)
    assert abs(found) == pytest.approx(abs(exact), rel=2e-3)
    assert np.angle(found) == pytest.approx(np.angle(exact), abs=2e-3)


def test_gain_at_across_half_turn():
    # Phases of 179 and -179 degrees interpolate to 180, not to a zero.
    f = np.array([1e6, 1e7])
    gain = np.exp(1j * np.radians([179.0, -179.0]))
    found = gain_at(f, gain, math.sqrt(1e13))
    assert abs(found) == pytest.approx(1.0, rel=1e-9)
    assert found.real == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("f_at", [5e4, 2e8])
def test_gain_at_outside_sweep(f_at):
    f, gain = read_ac(CASES / "rc_pole.txt")
    with pytest.raises(ValueError, match="outside"):
        gain_at(f, gain, f_at)


def test_gain_at_bad_data():
    with pytest.raises(ValueError):
        gain_at([1e6, 1e7], [1.0, math.nan], 3e6)
    with pytest.raises(ValueError):
        gain_at([1e7, 1e6], [1.0, 1.0], 3e6)


# ----------------------------------------------------------------------------
# Ripple jitter
# ----------------------------------------------------------------------------

def test_ripple_open_loop_hand_case():
    # 2.5 MHz per mV at 10 MHz: 0.25 rad peak, 9.947 ps peak, 7.034 ps rms
    found = ripple_jitter_ps(10e6, 1e-3, 2.5e9, 0.0, 0.0, 1.0, F_OUT)
    assert found == pytest.approx(0.25 / (2 * math.pi * F_OUT) / math.sqrt(2) * 1e12,
                                  rel=1e-12)
    assert found == pytest.approx(7.0337, abs=1e-3)


def test_ripple_pure_integrator_loop():
    # L = wc / s gives E = s / (s + wc). With fc = fm = 1 MHz, |E| = 1/sqrt(2),
    # and 5 MHz per mV gives 5 rad open, 3.536 rad closed: 99.47 ps rms.
    fm = fc = 1e6
    s = 2j * math.pi * fm
    error = s / (s + 2 * math.pi * fc)
    found = ripple_jitter_ps(fm, 1e-3, 5e9, 0.0, 0.0, error, F_OUT)
    assert found == pytest.approx(2.5 / (2 * math.pi * F_OUT) * 1e12, rel=1e-12)
    assert found == pytest.approx(99.472, abs=1e-3)


def test_ripple_paths_add_with_their_phase():
    alone = ripple_jitter_ps(1e6, 1e-3, 5e9, 0.0, 0.0, 1.0, F_OUT)
    assert ripple_jitter_ps(1e6, 1e-3, 5e9, 5e9, 1.0, 1.0, F_OUT) == pytest.approx(2 * alone)
    assert ripple_jitter_ps(1e6, 1e-3, 5e9, 5e9, -1.0, 1.0, F_OUT) == pytest.approx(0, abs=1e-9)
    quadrature = ripple_jitter_ps(1e6, 1e-3, 5e9, 5e9, 1j, 1.0, F_OUT)
    assert quadrature == pytest.approx(math.sqrt(2) * alone)


@pytest.mark.parametrize("args", [(0.0, 1e-3, 5e9, 0.0, 0.0, 1.0, F_OUT),
                                  (1e6, 1e-3, math.nan, 0.0, 0.0, 1.0, F_OUT),
                                  (1e6, 1e-3, 5e9, 0.0, complex(math.nan, 0), 1.0, F_OUT),
                                  (1e6, 1e-3, 5e9, 0.0, 0.0, 1.0, 0.0)])
def test_ripple_bad_input(args):
    with pytest.raises(ValueError):
        ripple_jitter_ps(*args)


def test_error_transfer_limits():
    # an ideal integrator, so the loop is type II down to DC
    p = replace(lm.LoopParameters(), A0=math.inf, Rout=math.inf)
    bandwidth = lm.bandwidth_mhz(p) * 1e6
    assert abs(error_transfer(p, 100 * bandwidth)) == pytest.approx(1, abs=0.02)
    # type II: |E| falls 40 dB a decade far below the bandwidth
    low, lower = abs(error_transfer(p, 1e3)), abs(error_transfer(p, 1e2))
    assert low < 1e-3
    assert low / lower == pytest.approx(100, rel=0.05)
    assert error_transfer(p, 1e6) == pytest.approx(1 - lm.closed_loop(p, 1e6))


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------

FILTER_LOG = """lock_vctrl_v = 0.3822
stiff_vctrl_v = {stiff}
preset_vctrl_v = 0.3499
preset_vref_v = 0.35
ac_runs = 3
"""


def filter_folder(tmp_path):
    folder = tmp_path / "push_filter"
    folder.mkdir()
    for name in ("lock", "stiff", "preset"):
        (folder / f"ac_{name}.txt").write_text((CASES / "rc_pole.txt").read_text())
    return folder


def test_filter_result_reads_sweeps(tmp_path):
    folder = filter_folder(tmp_path)
    sweeps, preset_v, preset_vref = filter_result(FILTER_LOG.format(stiff=0.3825),
                                                  folder, 0.3822)
    assert preset_v == pytest.approx(0.3499) and preset_vref == pytest.approx(0.35)
    f, gain = sweeps["stiff"]
    assert abs(gain_at(f, gain, POLE_HZ)) == pytest.approx(2 ** -0.5, rel=2e-3)


def test_filter_result_hold_off_target(tmp_path):
    folder = filter_folder(tmp_path)
    with pytest.raises(SimulationError, match="stiff operating point"):
        filter_result(FILTER_LOG.format(stiff=0.3872), folder, 0.3822)


def test_filter_result_missing_figure(tmp_path):
    folder = filter_folder(tmp_path)
    text = FILTER_LOG.format(stiff=0.3822).replace("ac_runs = 3\n", "")
    with pytest.raises(SimulationError, match="ac_runs"):
        filter_result(text, folder, 0.3822)


def test_filter_result_missing_sweep(tmp_path):
    folder = filter_folder(tmp_path)
    (folder / "ac_preset.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        filter_result(FILTER_LOG.format(stiff=0.3822), folder, 0.3822)


def test_ring_result_stopped_early(tmp_path):
    folder = tmp_path / "push_ring"
    folder.mkdir()
    corner = SimpleNamespace(vdd=0.7)
    with pytest.raises(SimulationError, match="stopped at"):
        ring_result("tstop_reached = 2.0e-08\n", folder, corner, PLATEAUS)
    with pytest.raises(SimulationError, match="tstop_reached"):
        ring_result("", folder, corner, PLATEAUS)


@pytest.mark.parametrize("codes", [{}, {"band_n16": 8.0}, {"band_n16": 2.5},
                                   {"band_n16": math.nan}])
def test_logic_code_refused(codes):
    with pytest.raises(SimulationError):
        logic_code(codes, "band", 16, 0, 7)


def test_logic_code_read():
    assert logic_code({"trim_n16": 26.0, "trim_n18": 29.0}, "trim", 16, 1, 63) == 26
