# ============================================================================
# test_loop_model.py  Known-answer tests of the loop model
# ============================================================================

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.linalg import expm

from model import pll_params
from model.loop_model import (LOCK_CODE, LoopParameters, PumpLegs, TanhCurve,
                              Transient, bandwidth_mhz, epsilon,
                              filter_impedance, fit_tanh, floquet, floquet_max,
                              floquet_trimmed, gain_counts, jacobian,
                              lock_time_us, locked_state, peaking_db,
                              period_map, pump_measurement, rates,
                              reference_spur_dbc, sampled_gain,
                              static_offset_ps, step_response, target_count)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "kobringspine.limits.toml"

CURVE = TanhCurve(4.0e9, 0.6e9, 0.35, 0.3)      # 2 GHz/V at vref, N = 16


def curve_locking_at(v_lock, N=16, vref=0.35):
    """2 GHz/V band that reaches N x 250 MHz at v_lock."""
    return TanhCurve(N * 250e6 - 0.6e9 * math.tanh((v_lock - vref) / 0.3),
                     0.6e9, vref, 0.3)


# ----------------------------------------------------------------------------
# Oscillator curve
# ----------------------------------------------------------------------------

def test_fit_tanh_recovers_parameters():
    known = TanhCurve(3.9e9, 0.8e9, 0.36, 0.28)
    v = np.linspace(0.15, 0.55, 15)
    curve, worst = fit_tanh(v, known.frequency(v))
    assert curve.f0 == pytest.approx(known.f0, rel=1e-7)
    assert curve.df == pytest.approx(known.df, rel=1e-6)
    assert curve.v0 == pytest.approx(known.v0, abs=1e-7)
    assert curve.vs == pytest.approx(known.vs, rel=1e-6)
    assert worst < 10.0


def test_fit_tanh_worst_error_at_either_end():
    known = TanhCurve(3.9e9, 0.8e9, 0.36, 0.28)
    v = np.linspace(0.15, 0.55, 15)
    for end in (0, -1):
        f = known.frequency(v)
        f[end] += 20e6
        _, worst = fit_tanh(v, f)
        assert 5e6 < worst < 20e6
        _, reversed_worst = fit_tanh(v[::-1], f[::-1])
        assert reversed_worst == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("v, f", [
    ([0.1, 0.2, np.nan, 0.4, 0.5], [1e9, 2e9, 3e9, 4e9, 5e9]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e9, 2e9, np.nan, 4e9, 5e9]),
    ([0.1, 0.2, 0.3, 0.4], [1e9, 2e9, 3e9, 4e9]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [1e9, 2e9, 3e9, 4e9]),
    ([0.1, 0.2, 0.3, 0.4, 0.5], [5e9, 4e9, 3e9, 2e9, 1e9]),
    ([0.1, 0.2, 0.2, 0.4, 0.5], [1e9, 2e9, 3e9, 4e9, 5e9]),
    ([], []),
])
def test_fit_tanh_rejects_garbled_input(v, f):
    with pytest.raises(ValueError):
        fit_tanh(v, f)


def test_kvco_is_the_slope_and_voltage_the_inverse():
    v = 0.41
    slope = (CURVE.frequency(v + 1e-6) - CURVE.frequency(v - 1e-6)) / 2e-6
    assert CURVE.kvco(v) == pytest.approx(slope, rel=1e-7)
    assert CURVE.kvco(0.35) == pytest.approx(2e9)
    assert CURVE.voltage(CURVE.frequency(v)) == pytest.approx(v, abs=1e-12)
    with pytest.raises(ValueError):
        CURVE.voltage(4.7e9)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def test_epsilon_hand_computed():
    # 1 / (30 pF x (4.7 kOhm + 101 x 100 kOhm)) = 1 / 303.141 us
    assert epsilon(100, 100e3, 4.7e3, 30e-12) == pytest.approx(3298.8, rel=1e-4)
    assert epsilon(math.inf, 100e3, 4.7e3, 30e-12) == 0.0
    with pytest.raises(ValueError):
        epsilon(0, 100e3, 4.7e3, 30e-12)


def test_filter_dc_gain_and_zero():
    p = LoopParameters(A0=100.0, Rout=100e3)
    assert abs(filter_impedance(p, 0.0)) == pytest.approx(100 * 100e3, rel=1e-9)
    zero = -1 / (p.R1 * p.C1)
    assert abs(filter_impedance(p, zero)) < 1e-9

    # DC of the state equations: dv1/dt = 0 at a constant current
    i = 10e-6
    leak = rates(p, [1.0, 0.0, 0.0], 0.0)[0]
    v1 = -rates(p, [0.0, 0.0, 0.0], i)[0] / leak
    vc = rates(p, [v1, 0.0, 0.0], i)[1] * p.R3 * p.C3
    assert -vc / i == pytest.approx(100 * 100e3, rel=1e-9)


def test_closed_form_matches_state_equations():
    p = LoopParameters(curve=curve_locking_at(0.42), dn_ratio=1.2)
    x0 = np.array([0.08, 0.06, -0.3])
    T, N, fref = p.period, p.N, p.fref

    def segment(t0, t1, x, i):
        return solve_ivp(lambda t, y: rates(p, y, i), (t0, t1), x,
                         method="DOP853", rtol=1e-13, atol=1e-16,
                         dense_output=True)

    # reference edge at T/2 sets up, divider edge then sets dn
    first = segment(0.0, 0.5 * T, x0, 0.0)
    second = segment(0.5 * T, T, first.y[:, -1], -p.Icp)
    t_div = brentq(lambda t: N * fref * (t - 0.5 * T) + second.sol(t)[2],
                   0.5 * T, T, xtol=1e-24)
    overlap = (p.dn_ratio - 1) * p.Icp
    third = segment(t_div, t_div + p.t_reset, second.sol(t_div), overlap)
    last = segment(t_div + p.t_reset, T, third.y[:, -1], 0.0)

    run = Transient(p, x0).run(1)
    assert run.divider_edge(0) == pytest.approx(t_div, abs=1e-18)
    assert run.sections[-1] == pytest.approx(last.y[:, -1], rel=1e-9, abs=1e-12)


# ----------------------------------------------------------------------------
# Floquet multipliers
# ----------------------------------------------------------------------------

def analytic_multipliers(p, kappa, g, eps):
    """Eigenvalues of the linear impulse map of a loop locked at vref.

    The pump charge Icp phi / (N fref) lands at the reference edge (T/2), so
    the map is exp(A T/2) (I + b k') exp(A T/2).
    """
    b = 1 / (p.R3 * p.C3)
    A = np.array([[-eps, 0, 0],
                  [b * g, -b, 0],
                  [0, p.curve.kvco(p.vref), 0]])
    jump = np.array([-kappa, -b * g * p.R1, 0.0])
    gain = np.array([0, 0, p.Icp / (p.N * p.fref)])
    half = expm(A * p.period / 2)
    values = np.linalg.eigvals(half @ (np.eye(3) + np.outer(jump, gain)) @ half)
    return values[np.argsort(-np.abs(values))]


@pytest.mark.parametrize("icp", [70e-6, 10e-6])
def test_floquet_matches_analytic_ideal_integrator(icp):
    p = LoopParameters(Icp=icp, A0=math.inf, Rout=math.inf, curve=CURVE)
    expected = analytic_multipliers(p, 1 / p.C1, 1.0, 0.0)
    assert np.max(np.abs(floquet(p) - expected)) < 1e-6


def test_floquet_matches_analytic_finite_gain():
    A0, Rout = 100.0, 100e3
    p = LoopParameters(Icp=70e-6, A0=A0, Rout=Rout, curve=CURVE)
    D = p.R1 + (A0 + 1) * Rout
    expected = analytic_multipliers(p, (A0 + 1) * Rout / (p.C1 * D),
                                    A0 * Rout / D, 1 / (p.C1 * D))
    assert np.max(np.abs(floquet(p) - expected)) < 1e-6


def test_locked_state_is_a_fixed_point_with_offset():
    p = LoopParameters(curve=curve_locking_at(0.45))
    x = locked_state(p)
    assert period_map(p, x) == pytest.approx(x, rel=1e-10, abs=1e-12)
    assert x[1] == pytest.approx(0.10, abs=1e-4)

    # eps needs an up-going average current above vref, so ref leads
    assert 0.5 < static_offset_ps(p) < 2.0
    below = LoopParameters(curve=curve_locking_at(0.25))
    assert -2.0 < static_offset_ps(below) < -0.5


def ideal(**changes):
    """Ideal integrator at 50 uA, so that only the pump sets the offset."""
    return LoopParameters(Icp=50e-6, A0=math.inf, Rout=math.inf, curve=CURVE,
                          **changes)


def test_static_offset_of_unequal_currents_and_leak():
    # dn 10 % strong: up stays on (dn_ratio - 1) t_reset = 4 ps longer
    assert static_offset_ps(ideal(dn_ratio=1.1)) == pytest.approx(4.0, abs=1e-3)
    # dn 10 % weak: dn alone for (1 - dn_ratio) t_reset / dn_ratio = 4.44 ps
    assert static_offset_ps(ideal(dn_ratio=0.9)) == pytest.approx(-4.0 / 0.9, abs=1e-3)
    # a 100 nA leak raising vctrl is met by dn for leak T / Icp = 8 ps
    assert static_offset_ps(ideal(leak=100e-9)) == pytest.approx(-8.0, abs=1e-3)
    assert static_offset_ps(ideal(leak=-100e-9)) == pytest.approx(8.0, abs=1e-3)


def test_static_offset_follows_the_ota_offset():
    # The integrator's leak needs a current in proportion to v1, which is
    # vctrl - vref - offset: no offset where the OTA offset meets vctrl at
    # lock, twice the offset where it doubles v1.
    p = LoopParameters(curve=curve_locking_at(0.45))
    plain = static_offset_ps(p)
    assert abs(static_offset_ps(replace(p, ota_offset=0.1))) < 1e-3
    assert static_offset_ps(replace(p, ota_offset=-0.1)) == pytest.approx(2 * plain, rel=1e-3)


def pump_to_vctrl(p, f):
    """|vctrl / i| of the filter with its third pole at f."""
    s = 2j * math.pi * f
    return abs(filter_impedance(p, s) / (1 + s * p.R3 * p.C3))


def test_reference_spur_of_a_leak():
    # The leak is constant and the dn pulse that returns its charge is short,
    # so the current's fundamental is 2 leak and the sideband
    # kvco 2 leak |Z| / (2 fref).
    p = ideal(leak=100e-9, t_reset=0.0)
    expected = 20 * math.log10(CURVE.kvco(p.v_lock) * p.leak
                               * pump_to_vctrl(p, p.fref) / p.fref)
    assert reference_spur_dbc(p) == pytest.approx(expected, abs=0.05)
    assert reference_spur_dbc(replace(p, leak=200e-9)) == pytest.approx(expected + 6.02, abs=0.05)


def test_reference_spur_of_unequal_currents():
    # Up alone for 4 ps, then the 40 ps overlap returns the charge: a doublet
    # of Icp 4 ps whose centroids lie 22 ps apart.
    p = ideal(dn_ratio=1.1)
    charge, spread = p.Icp * 4e-12, 22e-12
    fundamental = 2 * p.fref * charge * 2 * math.pi * p.fref * spread
    expected = 20 * math.log10(CURVE.kvco(p.v_lock) * fundamental
                               * pump_to_vctrl(p, p.fref) / (2 * p.fref))
    assert reference_spur_dbc(p) == pytest.approx(expected, abs=0.2)
    assert reference_spur_dbc(ideal(dn_ratio=0.9)) == pytest.approx(expected, abs=0.3)
    # equal currents and no leak leave nothing
    assert reference_spur_dbc(ideal()) < -200


def test_floquet_max_picks_worst_in_both_orders():
    # underdamped: worst at the trimmed current
    low = LoopParameters(Icp=5e-6, curve=CURVE)
    at_one = floquet_trimmed(low)
    at_top = floquet_trimmed(replace(low, Icp=2.5 * low.Icp))
    assert at_one > at_top
    assert floquet_max(low, [1.0, 2.5]) == at_one
    assert floquet_max(low, [2.5, 1.0]) == at_one

    # overdamped: worst at 2.5 times
    high = LoopParameters(Icp=72e-6, curve=CURVE)
    at_one = floquet_trimmed(high)
    at_top = floquet_trimmed(replace(high, Icp=2.5 * high.Icp))
    assert at_top > at_one
    assert floquet_max(high, [1.0, 2.5]) == at_top
    assert floquet_max(high, [2.5, 1.0]) == at_top


# ----------------------------------------------------------------------------
# Resolution of the third pole
# ----------------------------------------------------------------------------

def second_order(icp, tau):
    """Ideal integrator, R3 C3 = tau."""
    return LoopParameters(Icp=icp, C3=tau / 1.5e3, A0=math.inf, Rout=math.inf,
                          curve=CURVE)


def gardner_limit(p):
    """Pump current at which the sampled second-order loop reaches -1.

    Stability needs K < 4 / (T (T + 2 R1 C1)) with K = Icp Kvco / (N C1),
    as in Gardner, "Charge-Pump Phase-Lock Loops" (IEEE Transactions on
    Communications, 1980).
    """
    T = p.period
    return 4 * p.N * p.C1 / (p.curve.kvco(p.vref) * T * (T + 2 * p.R1 * p.C1))


def test_gardner_limit_hand_computed():
    # 4 x 16 x 30 pF / (2 GHz/V x 4 ns x 286 ns)
    assert gardner_limit(second_order(1e-6, 1e-12)) == pytest.approx(839.16e-6, rel=1e-4)


@pytest.mark.parametrize("share, inside", [(0.99, True), (1.01, False)])
def test_floquet_resolved_pole_matches_closed_form_at_minus_one(share, inside):
    # R3 C3 = 1 ps: 40 time constants over the 40 ps reset overlap
    p = second_order(1e-6, 1e-12)
    p = replace(p, Icp=share * gardner_limit(p))
    got = floquet(p)
    expected = analytic_multipliers(p, 1 / p.C1, 1.0, 0.0)
    assert np.max(np.abs(got - expected)) < 1e-4
    assert got[0].real < -0.97 and abs(got[0].imag) < 1e-9
    assert (abs(got[0]) < 1) == inside


def test_floquet_refuses_third_pole_under_the_difference_step():
    # 1.5 as against a 25 as step; unguarded, the map reads about 0.93 at -1
    p = second_order(1e-6, 1.5e3 * 1e-21)
    p = replace(p, Icp=gardner_limit(p))
    for routine in (floquet, floquet_trimmed, floquet_max):
        with pytest.raises(ValueError, match="difference steps"):
            routine(p)
    with pytest.raises(ValueError, match="difference steps"):
        sampled_gain(p, [1e6])


def test_floquet_refuses_third_pole_the_quadrature_misses():
    # 0.1 ps: the 40 ps overlap spans 400 time constants
    p = second_order(1e-6, 1e-13)
    p = replace(p, Icp=gardner_limit(p))
    unguarded = np.max(np.abs(np.linalg.eigvals(jacobian(p, locked_state(p)))))
    assert unguarded < 0.99
    with pytest.raises(ValueError, match="after a pump pulse spans 400 times"):
        floquet(p)


def corner_scales():
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: (corner["params"]["rscale"], corner["params"]["cscale"])
            for corner in corners}


def test_every_corner_is_resolved():
    # every parameter file at every corner's passives, each N, trimmed and
    # at the top of the pump sweep
    scales = corner_scales()
    assert len(scales) == 3
    target = target_count()
    cases = sorted(CASES.glob("pll_*.txt"))
    assert len(cases) >= 4
    checked = weak = 0
    for case in cases:
        curves, settings = pll_params.read(case)
        unit = settings["i_unit"]
        legs = PumpLegs(settings.get("up_legs", [unit * 2 ** bit for bit in range(6)]),
                        settings.get("dn_legs", [unit * settings["dn_ratio"] * 2 ** bit
                                                 for bit in range(6)]))
        for rscale, cscale in scales.values():
            scaled = dict(settings, r1=settings["r1"] * rscale, c1=settings["c1"] * cscale,
                          r3=settings["r3"] * rscale, c3=settings["c3"] * cscale)
            for N in (14, 16, 18):
                reachable = [band for band, curve in curves.items()
                             if curve.f0 - curve.df < N * settings["fref"] < curve.f0 + curve.df]
                band = min(reachable, key=lambda band: abs(
                    curves[band].voltage(N * settings["fref"]) - settings["vref"]))
                probe = pll_params.loop_parameters(curves, scaled, band, LOCK_CODE, N)
                try:
                    trim = pump_measurement(probe, legs, target).code
                except ValueError as error:
                    # a pump too weak for T is the logic's cal_fail; its top code is checked
                    assert "too weak" in str(error)
                    weak += 1
                    trim = 63
                p = pll_params.loop_parameters(curves, scaled, band, trim, N)
                for factor in (1.0, 2.5):
                    largest = floquet_trimmed(replace(p, Icp=factor * p.Icp))
                    assert 0 < largest < 1
                    checked += 1
    assert checked == len(cases) * 3 * 3 * 2
    assert weak < checked / 4


# ----------------------------------------------------------------------------
# Closed-loop transfer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.7, 1.2])
def test_bandwidth_and_peaking_second_order(zeta):
    # ideal integrator and a third pole far out
    R1, C1, N, kvco = 4.7e3, 30e-12, 16, 2e9
    wn = 2 * zeta / (R1 * C1)
    p = LoopParameters(Icp=wn ** 2 * N * C1 / kvco, R1=R1, C1=C1,
                       C3=1e-21, A0=math.inf, Rout=math.inf, curve=CURVE)

    a = 1 + 2 * zeta ** 2
    f3db = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    assert bandwidth_mhz(p) == pytest.approx(f3db / 1e6, rel=1e-6)

    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    assert peaking_db(p) == pytest.approx(10 * math.log10(peak), abs=1e-6)


def test_third_pole_and_epsilon_move_the_response():
    ideal = LoopParameters(C3=1e-21, A0=math.inf, Rout=math.inf, curve=CURVE)
    real = LoopParameters(curve=CURVE)
    assert peaking_db(real) > peaking_db(ideal)


# ----------------------------------------------------------------------------
# Phase step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_ps", [50.0, -50.0])
def test_step_response_sign_and_decay(step_ps):
    p = LoopParameters(curve=CURVE)
    errors = step_response(p, step_ps, 40)
    assert errors[0] == pytest.approx(step_ps, abs=0.5)
    assert np.all(np.abs(errors[10:]) < 0.2 * abs(step_ps))

    # reference early: the first correction raises the frequency
    run = Transient(p, locked_state(p), ref_shift=step_ps * 1e-12).run(1)
    assert np.sign(run.sections[-1][1] - run.sections[0][1]) == np.sign(step_ps)


def test_step_response_rejects_bad_input():
    p = LoopParameters(curve=CURVE)
    with pytest.raises(ValueError):
        step_response(p, 2500.0, 4)
    with pytest.raises(ValueError):
        step_response(p, 50.0, 0)


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def test_lock_time_without_slips():
    # search, close and four windows: (170 + 128) x 4 ns
    p = LoopParameters(N=18, curve=curve_locking_at(0.45, N=18))
    assert lock_time_us(p, phases=[-0.3, 0.2]) == pytest.approx(1.192)


def test_lock_time_picks_worst_phase_in_both_orders():
    p = LoopParameters(Icp=12e-6, curve=curve_locking_at(0.60))
    early, centre = lock_time_us(p, [-0.4]), lock_time_us(p, [0.0])
    assert early != centre
    assert lock_time_us(p, [-0.4, 0.0]) == max(early, centre)
    assert lock_time_us(p, [0.0, -0.4]) == max(early, centre)


def test_lock_time_out_of_band_never_locks():
    # band tops out at 4.4 GHz against 4.5 GHz
    p = LoopParameters(N=18, curve=TanhCurve(4.0e9, 0.4e9, 0.35, 0.3))
    assert lock_time_us(p, phases=[0.0]) == math.inf
    with pytest.raises(ValueError):
        lock_time_us(p, phases=[0.5])


# ----------------------------------------------------------------------------
# Gain table
# ----------------------------------------------------------------------------

def test_gain_counts():
    count_ref, count_high = gain_counts(CURVE, 0.35)
    assert count_ref == 2048
    # secant over 60 mV: 0.6 GHz tanh(0.2) = 118.4 MHz, 60.6 counts
    assert count_high - count_ref == 60
