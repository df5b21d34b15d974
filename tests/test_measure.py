# ============================================================================
# test_measure.py  Known-answer tests of the loop waveform measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from model.measure import (correction_sign, count_error, crossings,
                           phase_error_ps, phase_errors_ps, power_mw,
                           read_wrdata, spur_dbc, spur_from_ripple_dbc,
                           step_mismatch_pct)

CASES   = Path(__file__).resolve().parent / "cases" / "measure"
NAMES   = ["v(in)", "v(mid)", "i(Vin)"]
LAYOUTS = ["divider_multi.txt", "divider_single.txt", "divider_named.txt"]
FREF    = 250e6
PERIOD  = 1 / FREF


def uneven_time(stop, step, seed=1):
    """Time points from 0 to stop with steps spread from 0.5 to 1.5 step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.1) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def reference_edges(count, offset=1e-9):
    return offset + PERIOD * np.arange(count)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layout", LAYOUTS)
def test_read_wrdata_layouts(layout):
    data = read_wrdata(CASES / layout, NAMES)
    t = data["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(3e-9)
    assert np.allclose(data["v(mid)"], data["v(in)"] / 2, atol=1e-9)
    assert np.interp(1.5e-9, t, data["v(in)"]) == pytest.approx(0.7)

    # a delivering source shows a negative current in ngspice
    assert np.allclose(data["i(Vin)"], -data["v(in)"] / 2e3, atol=1e-12)


def test_read_wrdata_layouts_agree():
    multi = read_wrdata(CASES / "divider_multi.txt", NAMES)
    single = read_wrdata(CASES / "divider_single.txt", NAMES)
    for name in ["time"] + NAMES:
        assert np.array_equal(multi[name], single[name])


def test_read_wrdata_header_order():
    with pytest.raises(ValueError, match="header"):
        read_wrdata(CASES / "divider_named.txt", ["v(mid)", "v(in)", "i(Vin)"])


@pytest.mark.parametrize("names", [["v(in)", "v(mid)"], NAMES + ["v(out)"]])
def test_read_wrdata_wrong_count(names):
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "divider_single.txt", names)


def garble(tmp_path, layout, edit):
    lines = (CASES / layout).read_text().splitlines()
    path = tmp_path / layout
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def edit_row(row, column, word):
    """Edit that replaces one word of a data row (None drops it)."""
    def edit(lines):
        words = lines[row].split()
        if word is None:
            del words[column]
        else:
            words[column] = word
        return lines[:row] + [" ".join(words)] + lines[row + 1:]
    return edit


GARBLED = {
    "text":      edit_row(9, 2, "1.0e-0x"),
    "short row": edit_row(9, -1, None),
    "nan":       edit_row(9, 1, "nan"),
    "reorder":   lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:],
    "one row":   lambda lines: lines[:1],
    "empty":     lambda lines: [],
}


@pytest.mark.parametrize("case", GARBLED)
@pytest.mark.parametrize("layout", ["divider_multi.txt", "divider_single.txt"])
def test_read_wrdata_garbled(tmp_path, layout, case):
    with pytest.raises(ValueError):
        read_wrdata(garble(tmp_path, layout, GARBLED[case]), NAMES)


def test_read_wrdata_time_columns_differ(tmp_path):
    path = garble(tmp_path, "divider_multi.txt", edit_row(9, 2, "9.9e-10"))
    with pytest.raises(ValueError, match="time columns"):
        read_wrdata(path, NAMES)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_sine():
    frequency = 1e9
    t = uneven_time(3e-9, 1e-12)
    v = np.sin(2 * np.pi * frequency * t)

    # sin = 0.5 rising at 1/12 and falling at 5/12 of each period
    cycle = np.arange(3) / frequency
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert np.allclose(rise, cycle + 1 / 12 / frequency, atol=0.05e-12)
    assert np.allclose(fall, cycle + 5 / 12 / frequency, atol=0.05e-12)

    # sin = -0.5 rising at 11/12, falling at 7/12
    rise = crossings(t, v, -0.5, "rise")
    assert np.allclose(rise, cycle + 11 / 12 / frequency, atol=0.05e-12)


def test_crossings_interpolate():
    t = np.array([0.0, 1e-12, 2e-12, 3e-12])
    v = np.array([0.0, 0.2, 0.7, 0.0])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([1.3e-12])
    assert crossings(t, v, 0.35, "fall") == pytest.approx([2.5e-12])


@pytest.mark.parametrize("t, v, edge", [
    ([0, 1, 2], [0, 1, 0], "both"),
    ([0, 1, 2], [0.1, 0.1, 0.1], "rise"),
    ([0, 1, 2], [0, np.nan, 1], "rise"),
    ([0, 1, 1], [0, 1, 0], "rise"),
    ([0, 1, 2], [0, 1], "rise"),
    ([0], [0], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# ----------------------------------------------------------------------------
# phase errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lead_ps", [12.0, -12.0])
def test_phase_errors_sign(lead_ps):
    ref = reference_edges(20)
    errors = phase_errors_ps(ref, ref + lead_ps * 1e-12)
    assert np.allclose(errors, lead_ps, atol=1e-6)


def test_phase_errors_nearest_edge():
    ref = reference_edges(20)
    assert np.allclose(phase_errors_ps(ref[:-1], ref + 1.9e-9), 1.9e3, atol=1e-6)
    assert np.allclose(phase_errors_ps(ref[1:], ref + 2.1e-9), -1.9e3, atol=1e-6)


def test_phase_errors_missing_divider_edge():
    ref = reference_edges(20)
    fb = np.delete(ref + 5e-12, 10)
    with pytest.raises(ValueError, match="half a period"):
        phase_errors_ps(ref, fb)


@pytest.mark.parametrize("ref, fb", [
    ([1e-9], [1e-9]),
    ([1e-9, 5e-9], []),
    ([1e-9, 5e-9, 5e-9], [1e-9, 5e-9, 9e-9]),
    ([1e-9, np.nan, 9e-9], [1e-9, 5e-9, 9e-9]),
])
def test_phase_errors_bad_input(ref, fb):
    with pytest.raises(ValueError):
        phase_errors_ps(ref, fb)


@pytest.mark.parametrize("worst", [4, 19])
def test_phase_error_worst(worst):
    ref = reference_edges(20)
    errors = np.full(20, 3.0)
    errors[worst] = -30.0
    errors[23 - worst] = 20.0

    # cycles 0 to 3 lie before the measured 16
    errors[0:4] = 45.0
    assert phase_error_ps(ref, ref + errors * 1e-12) == pytest.approx(30.0, abs=1e-6)


def test_phase_error_too_few_cycles():
    ref = reference_edges(15)
    with pytest.raises(ValueError, match="16 needed"):
        phase_error_ps(ref, ref)


# ----------------------------------------------------------------------------
# count_error
# ----------------------------------------------------------------------------

def oscillator_edges(ref, counts):
    """Oscillator edges evenly spread over each reference cycle."""
    edges = [ref[0] - 0.3 * PERIOD / counts[0]]
    for start, count in zip(ref[:-1], counts):
        edges.extend(start + (np.arange(count) + 0.3) * PERIOD / count)
    return np.array(edges)


@pytest.mark.parametrize("N", [14, 16, 18])
@pytest.mark.parametrize("offset", [0, -1, 1])
def test_count_error_uniform(N, offset):
    ref = reference_edges(18)
    osc = oscillator_edges(ref, [N + offset] * 17)
    assert count_error(ref, osc, N) == abs(offset)


@pytest.mark.parametrize("worst", [1, 16])
def test_count_error_worst(worst):
    ref = reference_edges(18)
    counts = [16] * 17
    counts[worst] = 14
    counts[17 - worst] = 17

    # cycle 0 lies before the measured 16
    counts[0] = 21
    assert count_error(ref, oscillator_edges(ref, counts), 16) == 2


def test_count_error_bad_input():
    ref = reference_edges(18)
    osc = oscillator_edges(ref, [16] * 17)
    with pytest.raises(ValueError, match="17 needed"):
        count_error(ref[:16], osc, 16)
    with pytest.raises(ValueError, match="positive integer"):
        count_error(ref, osc, 0)
    with pytest.raises(ValueError, match="start after"):
        count_error(ref, osc[osc > ref[1]], 16)
    with pytest.raises(ValueError):
        count_error(ref, osc[::-1], 16)


# ----------------------------------------------------------------------------
# correction_sign
# ----------------------------------------------------------------------------

def pulse(t, start, stop, high=0.7, edge=10e-12):
    corners = [start - edge, start, stop, stop + edge]
    return np.interp(t, corners, [0, high, high, 0])


def pump_pulses(lead_ps, first_ref=2e-9, reset=40e-12):
    """PFD outputs for a reference that leads the divider by lead_ps."""
    t = uneven_time(first_ref + 1.5 * PERIOD, 1e-12)
    fb = first_ref + lead_ps * 1e-12
    stop = max(first_ref, fb) + reset

    # dn resets 5 ps before up, so a window opened at the reference edge
    # would see a net up pulse for a late reference
    up = pulse(t, first_ref, stop)
    dn = pulse(t, fb, stop - 5e-12)

    # a later, larger correction of the other sign must not count
    later = first_ref + PERIOD
    if lead_ps > 0:
        dn += pulse(t, later, later + 200e-12)
    else:
        up += pulse(t, later, later + 200e-12)
    return t, up, dn


@pytest.mark.parametrize("lead_ps, step_sign, expected", [
    (50, +1, 1), (50, -1, 0), (-50, -1, 1), (-50, +1, 0),
])
def test_correction_sign(lead_ps, step_sign, expected):
    t, up, dn = pump_pulses(lead_ps)
    assert correction_sign(t, up, dn, 2e-9, step_sign) == expected


def test_correction_sign_no_pulse():
    t = uneven_time(8e-9, 1e-12)
    quiet = np.zeros_like(t)
    assert correction_sign(t, quiet, quiet, 2e-9, +1) == 0


def test_correction_sign_bad_input():
    t, up, dn = pump_pulses(50)
    with pytest.raises(ValueError, match="step_sign"):
        correction_sign(t, up, dn, 2e-9, 0)
    with pytest.raises(ValueError, match="outside"):
        correction_sign(t, up, dn, t[-1] - 1e-9, +1)
    with pytest.raises(ValueError):
        correction_sign(t, up[:-1], dn, 2e-9, +1)
    up[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        correction_sign(t, up, dn, 2e-9, +1)


# ----------------------------------------------------------------------------
# reference spur
# ----------------------------------------------------------------------------

def fm_signal(f_osc, beta, cycles=16, shape=np.cos):
    t = uneven_time(cycles * PERIOD + 0.3e-9, 1e-12, seed=2)
    phase = 2 * np.pi * f_osc * t + beta * np.sin(2 * np.pi * FREF * t + 0.7)
    return t, shape(phase)


@pytest.mark.parametrize("N", [14, 16, 18])
@pytest.mark.parametrize("beta", [0.1, 0.02])
def test_spur_fm(N, beta):
    t, v = fm_signal(N * FREF, beta)
    expected = 20 * math.log10(jv(1, beta) / jv(0, beta))
    assert spur_dbc(t, v, FREF, N * FREF) == pytest.approx(expected, abs=0.5)


def test_spur_square_wave():
    t, v = fm_signal(16 * FREF, 0.05, shape=lambda phase: 0.35 + 0.35 * np.tanh(8 * np.cos(phase)))
    expected = 20 * math.log10(jv(1, 0.05) / jv(0, 0.05))
    assert spur_dbc(t, v, FREF, 16 * FREF) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("lower, upper", [(0.1, 0.03), (0.03, 0.1)])
def test_spur_larger_sideband(lower, upper):
    f_osc = 16 * FREF
    t = uneven_time(16 * PERIOD, 1e-12, seed=3)
    v = (np.cos(2 * np.pi * f_osc * t)
         + lower * np.cos(2 * np.pi * (f_osc - FREF) * t + 0.4)
         + upper * np.cos(2 * np.pi * (f_osc + FREF) * t + 1.1)
         + 0.05 * np.cos(2 * np.pi * (f_osc + 2 * FREF) * t)
         + 0.05 * np.cos(2 * np.pi * (f_osc - 2 * FREF) * t))
    assert spur_dbc(t, v, FREF, f_osc) == pytest.approx(-20.0, abs=0.05)


def ripple(t, amplitude):
    return (0.35 + amplitude * np.cos(2 * np.pi * FREF * t + 0.4)
            + 0.5 * amplitude * np.cos(4 * np.pi * FREF * t))


def test_spur_from_ripple():
    t = uneven_time(16 * PERIOD, 1e-12, seed=4)
    vctrl = ripple(t, 1e-3) + 2e-3 * t / t[-1]
    expected = 20 * math.log10(2e9 * 1e-3 / (2 * FREF))
    assert spur_from_ripple_dbc(t, vctrl, FREF, 2e9, 16 * FREF) == pytest.approx(expected, abs=0.1)


def test_spur_methods_agree():
    kvco, f_osc = 2e9, 16 * FREF
    t = uneven_time(16 * PERIOD, 0.5e-12, seed=5)
    vctrl = ripple(t, 1e-3)
    frequency = f_osc + kvco * (vctrl - 0.35)
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(np.diff(t) * (frequency[1:] + frequency[:-1]) / 2)))
    by_ripple = spur_from_ripple_dbc(t, vctrl, FREF, kvco, f_osc)
    by_spectrum = spur_dbc(t, np.cos(phase), FREF, f_osc)
    assert by_spectrum == pytest.approx(by_ripple, abs=0.5)


def test_spur_bad_input():
    t, v = fm_signal(16 * FREF, 0.1)
    with pytest.raises(ValueError, match="8 needed"):
        spur_dbc(t[t < 7 * PERIOD], v[t < 7 * PERIOD], FREF, 16 * FREF)
    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(t, np.full_like(t, 0.35), FREF, 16 * FREF)
    with pytest.raises(ValueError, match="no carrier"):
        spur_dbc(t, v, FREF, 18 * FREF)
    with pytest.raises(ValueError, match="kvco"):
        spur_from_ripple_dbc(t, v, FREF, 0, 16 * FREF)
    v[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        spur_dbc(t, v, FREF, 16 * FREF)
    with pytest.raises(ValueError, match="NaN"):
        spur_from_ripple_dbc(t, v, FREF, 2e9, 16 * FREF)


# ----------------------------------------------------------------------------
# power
# ----------------------------------------------------------------------------

def supply_current(t, sign):
    current = sign * (2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t))
    current[t < 1e-9] = sign * 10e-3
    return current


@pytest.mark.parametrize("sign, expected", [(-1, 1.4), (+1, -1.4)])
def test_power_sign_and_mean(sign, expected):
    t = uneven_time(6e-9, 1e-12)
    current = supply_current(t, sign)
    assert power_mw(t, 0.7, current, 2e-9, 5e-9) == pytest.approx(expected, rel=1e-4)
    vdd = np.full_like(t, 0.7)
    assert power_mw(t, vdd, current, 2e-9, 5e-9) == pytest.approx(expected, rel=1e-4)


def test_power_from_ngspice():
    data = read_wrdata(CASES / "divider_single.txt", NAMES)
    power = power_mw(data["time"], data["v(in)"], data["i(Vin)"], 1.2e-9, 1.8e-9)
    assert power == pytest.approx(0.7 ** 2 / 2e3 * 1e3, rel=1e-6)


def test_power_bad_input():
    t = uneven_time(6e-9, 1e-12)
    current = supply_current(t, -1)
    with pytest.raises(ValueError, match="empty"):
        power_mw(t, 0.7, current, 5e-9, 2e-9)
    with pytest.raises(ValueError, match="outside"):
        power_mw(t, 0.7, current, 2e-9, 7e-9)
    with pytest.raises(ValueError):
        power_mw(t, 0.7, current[:-1], 2e-9, 5e-9)
    current[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        power_mw(t, 0.7, current, 2e-9, 5e-9)


# ----------------------------------------------------------------------------
# model agreement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worst", [0, 4])
@pytest.mark.parametrize("step", [50.0, -50.0])
def test_step_mismatch_worst(worst, step):
    model = np.array([50.0, 30.0, 12.0, 4.0, 0.0])
    transistor = model + np.array([0.0, 2.0, -3.0, 1.0, 0.0])
    transistor[worst] -= 10.0
    assert step_mismatch_pct(model, transistor, step) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor, step", [
    ([50, 30], [50, 30, 10], 50),
    ([], [], 50),
    ([50, np.nan], [50, 30], 50),
    ([50, 30], [50, 30], 0),
])
def test_step_mismatch_bad_input(model, transistor, step):
    with pytest.raises(ValueError):
        step_mismatch_pct(model, transistor, step)
