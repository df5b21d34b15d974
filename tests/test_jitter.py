# ============================================================================
# test_jitter.py  Known answers of the jitter estimate's measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import fits
from model import jitter
from model import measure
from model import spice

CASES = Path(__file__).parent / "cases" / "jitter"
F0 = 4e9


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_integrated_jitter_of_a_known_one_over_f_squared_spectrum():
    # S = A / f^2 integrates to A (1/f1 - 1/f2); A is chosen for 1 ps
    f1, f2 = jitter.F_LOW, jitter.F_HIGH
    target = 1e-12
    a = (2 * math.pi * F0 * target) ** 2 / (1 / f1 - 1 / f2)
    f = np.logspace(4, 9, 200)
    assert jitter.integrated_jitter_s(f, a / f ** 2, F0) == pytest.approx(target, rel=1e-3)


def test_integrated_jitter_of_a_flat_spectrum_counts_the_band_only():
    f = np.logspace(4, 9, 50)
    level = 1e-14
    expected = math.sqrt(level * (jitter.F_HIGH - jitter.F_LOW)) / (2 * math.pi * F0)
    assert jitter.integrated_jitter_s(f, np.full_like(f, level), F0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("f, s", [
    (np.logspace(6, 9, 20), np.ones(20)),            # starts above 100 kHz
    (np.logspace(4, 9, 20), -np.ones(20)),           # negative
    (np.logspace(4, 9, 20), np.full(20, np.nan)),    # garbled
    (np.logspace(9, 4, 20), np.ones(20)),            # falling frequencies
])
def test_integrated_jitter_refuses_bad_spectra(f, s):
    with pytest.raises(ValueError):
        jitter.integrated_jitter_s(f, s, F0)


# ----------------------------------------------------------------------------
# Cycle averages
# ----------------------------------------------------------------------------

def test_white_coefficient_of_a_sine_is_half_its_peak_squared():
    x = jitter.fine_grid()
    gamma = 3.0 * np.sin(2 * math.pi * x)
    assert jitter.white_coefficient(gamma, np.full_like(x, 2.0)) == pytest.approx(9.0, rel=1e-9)


def test_white_coefficient_follows_the_noise_over_the_cycle():
    # noise only where the sensitivity is high doubles the white term
    x = jitter.fine_grid()
    gamma = np.sin(2 * math.pi * x)
    psd = 2.0 * (np.abs(gamma) > np.sqrt(0.5))
    stationary = jitter.white_coefficient(gamma, np.ones_like(x))
    assert jitter.white_coefficient(gamma, psd) > 1.5 * stationary


def test_flicker_coefficient_takes_the_dc_part_and_ignores_the_sign():
    x = jitter.fine_grid()
    gamma = 0.2 + np.sin(2 * math.pi * x)
    assert jitter.flicker_coefficient(gamma, np.full_like(x, 4.0)) == pytest.approx(0.16, rel=1e-9)
    assert jitter.flicker_coefficient(-gamma, np.full_like(x, 4.0)) == pytest.approx(0.16, rel=1e-9)


def test_cycle_averages_refuse_bad_inputs():
    x = jitter.fine_grid()
    with pytest.raises(ValueError):
        jitter.white_coefficient(np.ones(4), np.ones(5))
    with pytest.raises(ValueError):
        jitter.flicker_coefficient(np.ones_like(x), -np.ones_like(x))
    with pytest.raises(ValueError):
        jitter.white_coefficient(np.full_like(x, np.nan), np.ones_like(x))


def test_periodic_sample_wraps_around_the_cycle():
    x = np.array([0.1, 0.4, 0.9])
    y = np.array([1.0, 4.0, 0.0])
    assert jitter.periodic_sample(x, y, 0.0) == pytest.approx(0.5)
    assert jitter.periodic_sample(x, y, 0.95) == pytest.approx(0.25)
    assert jitter.periodic_sample(x, y, 1.25) == pytest.approx(2.5)
    with pytest.raises(ValueError):
        jitter.periodic_sample([0.25, 1.25], [1.0, 2.0], 0.5)


# ----------------------------------------------------------------------------
# Impulse sensitivity from kick runs
# ----------------------------------------------------------------------------

def synthetic_runs(gamma, charge, period=250e-12, cycles=2, second=0.0):
    """Crossings of +q and -q runs whose kicks move the phase by
    gamma(x) q plus an even term second q^2, as a ring would."""
    phases = (np.arange(24) + 0.5) / 24
    start = 1e-9
    kicks = start + (np.arange(phases.size) * cycles + phases) * period - 0.5 * jitter.KICK_WIDTH_S
    runs = []
    for sign in (+1, -1):
        q = sign * charge
        advance = gamma(phases) * q + second * q ** 2
        shift = -advance / (2 * math.pi) * period
        edges = start - 2 * period + np.arange(phases.size * cycles + 4) * period
        moved = edges + np.array([shift[kicks < t].sum() for t in edges])
        runs.append(moved)
    return phases, kicks, runs, edges


def test_kick_shifts_recover_a_known_sine_and_cancel_the_even_term():
    def gamma(x):
        return 2e13 * np.cos(2 * math.pi * x)
    charge, period = 0.5e-15, 250e-12
    phases, kicks, (plus, minus), edges = synthetic_runs(gamma, charge, second=3e27)
    shifts, _ = jitter.kick_shifts([(plus, minus)], kicks, period)
    found = jitter.sensitivity(shifts, charge, 1 / period)
    assert np.allclose(found, gamma(phases), rtol=1e-6, atol=1e5)
    assert np.allclose(jitter.kick_phases(edges, kicks, jitter.KICK_WIDTH_S), phases)


def test_kick_shifts_change_sign_when_the_runs_are_swapped():
    def gamma(x):
        return 1e13 * (1 + np.sin(2 * math.pi * x))
    charge, period = 0.5e-15, 250e-12
    phases, kicks, (plus, minus), _ = synthetic_runs(gamma, charge)
    shifts, _ = jitter.kick_shifts([(plus, minus)], kicks, period)
    swapped, _ = jitter.kick_shifts([(minus, plus)], kicks, period)
    assert np.allclose(swapped, -shifts)
    assert np.all(jitter.sensitivity(shifts, charge, 1 / period) > 0)


def test_a_positive_kick_that_delays_the_edge_reads_negative():
    assert jitter.sensitivity([1e-15], 1e-15, F0)[0] == pytest.approx(-2 * math.pi * F0)


def test_kick_shifts_refuse_unpaired_or_crowded_runs():
    period = 250e-12
    edges = np.arange(20) * period
    with pytest.raises(ValueError):
        jitter.kick_shifts([(edges, edges[:-1])], [1e-9], period)
    with pytest.raises(ValueError):
        jitter.kick_shifts([(edges, edges)], [1e-9, 1.1e-9], period)
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-15], 0.0, F0)


# ----------------------------------------------------------------------------
# Pump pulse folding
# ----------------------------------------------------------------------------

def test_folded_white_noise_is_the_duty_times_the_level():
    f_psd = np.logspace(3, 11, 81)
    width, fref = 40e-12, 250e6
    folded = jitter.fold_pulse([1e5, 1e7], f_psd, np.full_like(f_psd, 1e-22), fref, width)
    assert np.allclose(folded, 1e-22 * width * fref, rtol=2e-3)


def test_folded_flicker_noise_goes_with_the_duty_squared():
    f_psd = np.logspace(3, 11, 161)
    width, fref = 40e-12, 250e6
    duty = width * fref
    k = 1e-16
    folded = jitter.fold_pulse([1e5], f_psd, k / f_psd, fref, width)[0]
    assert folded == pytest.approx(duty ** 2 * k / 1e5, rel=0.02)


def test_fold_refuses_bad_sweeps():
    f_psd = np.logspace(3, 11, 9)
    with pytest.raises(ValueError):
        jitter.fold_pulse([1e5], f_psd, -np.ones(9), 250e6, 40e-12)
    with pytest.raises(ValueError):
        jitter.fold_pulse([1e5], f_psd[::-1], np.ones(9), 250e6, 40e-12)
    with pytest.raises(ValueError):
        jitter.fold_pulse([1e5], f_psd, np.ones(9), 250e6, 5e-9)


# ----------------------------------------------------------------------------
# Noise files
# ----------------------------------------------------------------------------

def test_read_raw_and_contributions_by_instance():
    raw = jitter.read_raw(CASES / "noise_small.rawtxt")
    assert np.allclose(raw["frequency"], [1e5, 1e6, 1e7])
    found = jitter.contributions(raw)
    assert set(found) == {"xlf.nmn_in1", "xlf.r1"}
    total, flicker = found["xlf.nmn_in1"]
    assert np.allclose(total, [16e-18, 4e-18, 1e-18])
    assert np.allclose(flicker, [9e-18, 1e-18, 0.0])
    sums = jitter.group_noise(found, raw["frequency"])
    assert np.allclose(sums["r1"], 9e-18)
    assert np.allclose(sums["ota"], [16e-18, 4e-18, 1e-18])


@pytest.mark.parametrize("name", ["noise_garbled.rawtxt", "noise_short.rawtxt", "no_such_file.rawtxt"])
def test_read_raw_refuses_garbled_short_or_missing_files(name):
    with pytest.raises(ValueError):
        jitter.read_raw(CASES / name)


def test_group_noise_refuses_an_unknown_instance():
    f = np.array([1e5, 1e6])
    with pytest.raises(ValueError):
        jitter.group_noise({"xspine.nmp1": (np.ones(2), np.zeros(2))}, f)


# ----------------------------------------------------------------------------
# Edge estimate
# ----------------------------------------------------------------------------

def test_edge_jitter_is_kt_over_c_over_the_slew():
    kt = jitter.BOLTZMANN * 300.0
    expected = math.sqrt(4 * kt / 1e-15) / 30e9
    assert jitter.edge_jitter_s(4, 1e-15, 30e9, 300.0 - 273.15) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        jitter.edge_jitter_s(4, 0.0, 30e9, 25.0)


def test_kick_record_drops_a_repeated_time_point_and_keeps_the_later_one():
    wave = measure.read_wrdata(CASES / "wave_repeat.txt", ["a", "b"], repeats="keep_last")
    assert np.allclose(wave["time"], [1e-12, 2e-12, 3e-12])
    assert np.allclose(wave["a"], [0.10, 0.31, 0.50])
    assert np.allclose(wave["b"], [0.20, 0.41, 0.60])


def test_repeated_time_point_is_refused_unless_asked_for():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wave_repeat.txt", ["a", "b"])
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wave_repeat.txt", ["a", "b"], repeats="keep")


@pytest.mark.parametrize("name, vectors", [("wave_garbled.txt", ["a", "b"]),
                                           ("wave_repeat.txt", ["a"]),
                                           ("no_such_wave.txt", ["a", "b"])])
def test_kick_record_refuses_garbled_misfit_or_missing_files(name, vectors):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, vectors, repeats="keep_last")


# ----------------------------------------------------------------------------
# Ring stage sums
# ----------------------------------------------------------------------------

def synthetic_stage(white=1e-22, flicker_1mhz=0.0):
    devices = [jitter.Device("mpa", "outn", "inp", "vdd", "vdd", "pmos_lvt", "nfin=1"),
               jitter.Device("ft", "tail", "vctrl", "vss", "vss", "nmos_lvt", "nfin=1")]
    frequency = np.logspace(4, 10, 7)
    noise = {}
    for k in range(jitter.BIAS_POINTS):
        for device in devices:
            flick = flicker_1mhz * 1e6 / frequency
            noise[f"nk{k:02d}_{device.name}"] = (white + flick, flick)
    x = (np.arange(64) + 0.5) / 64
    isf = {"out": (x, 1e13 * np.sin(2 * math.pi * x)),
           "tail": (x, np.full_like(x, 2e12))}
    return devices, noise, frequency, isf


def test_ring_sums_of_a_known_stage():
    devices, noise, frequency, isf = synthetic_stage()
    f = np.array([1e6])
    gm = np.full(jitter.BIAS_POINTS, 1e-3)
    white, flicker, fm_white, fm_flicker, table = jitter.ring_coefficients(
        isf, devices, noise, frequency, gm, 8e9, None, f)
    # the pull-up sits on outn, half a cycle from outp: mean sin^2 = 1/2
    assert white == pytest.approx(0.5 * 1e26 * 1e-22, rel=0.01)
    assert flicker[0] == pytest.approx(0.0, abs=1e-30)
    # the footer enters through a quarter of Kvco over its gm
    assert fm_white == pytest.approx((2e9 / 1e-3) ** 2 * 1e-22, rel=1e-6)
    assert table["ft_isf"][0] == pytest.approx(4e24 * 1e-22, rel=1e-6)


def test_ring_flicker_takes_the_dc_part_of_the_effective_sensitivity():
    devices, noise, frequency, isf = synthetic_stage(white=0.0, flicker_1mhz=1e-20)
    x = isf["out"][0]
    isf["out"] = (x, 1e12 + 1e13 * np.sin(2 * math.pi * x))
    f = np.array([1e6])
    gm = np.full(jitter.BIAS_POINTS, 1e-3)
    _, flicker, _, fm_flicker, _ = jitter.ring_coefficients(
        isf, devices, noise, frequency, gm, 8e9, None, f)
    assert flicker[0] == pytest.approx(1e24 * 1e-20, rel=0.01)
    assert fm_flicker[0] == pytest.approx((2e9 / 1e-3) ** 2 * 1e-20, rel=1e-6)


def test_ring_sums_refuse_a_missing_bias_point():
    devices, noise, frequency, isf = synthetic_stage()
    del noise["nk05_mpa"]
    with pytest.raises(ValueError):
        jitter.ring_coefficients(isf, devices, noise, frequency,
                                 np.full(jitter.BIAS_POINTS, 1e-3), 8e9, None, np.array([1e6]))


# ----------------------------------------------------------------------------
# Jitter bench at each corner
# ----------------------------------------------------------------------------

def signoff_environment(monkeypatch, folder, corner, process, vdd):
    for key, value in {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process,
                       "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "25",
                       "SIGNOFF_HEADER": str(folder / "header.spice"),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder)}.items():
        monkeypatch.setenv(key, value)


def no_simulation(*args, **kwargs):
    raise AssertionError("a simulation was started")


def test_jitter_bench_estimates_nothing_away_from_tt(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "ss_0p665v_105c", "ss", "0.665")
    for name in ("run", "run_many", "start"):
        monkeypatch.setattr(spice, name, no_simulation)
    monkeypatch.setattr(fits, "run_blocks", no_simulation)
    monkeypatch.setattr("sys.argv", ["jitter.py", "estimate"])
    assert jitter.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert "typical corner only" in lines[0]
    assert spice.figures(lines[0]) == {}
    assert list(tmp_path.iterdir()) == []


def test_jitter_bench_fails_at_tt_when_a_block_bench_fails(monkeypatch, capsys, tmp_path):
    signoff_environment(monkeypatch, tmp_path, "tt_0p70v_25c", "tt", "0.70")

    def failed(corner):
        raise spice.SimulationError("ring bench printed 0 control points")

    monkeypatch.setattr(fits, "run_blocks", failed)
    monkeypatch.setattr("sys.argv", ["jitter.py", "estimate"])
    assert jitter.main() == 1
    out, err = capsys.readouterr()
    assert "jitter_ps" not in out
    assert "0 control points" in err


def test_jitter_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["jitter.py", "estimate"])
    assert jitter.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
