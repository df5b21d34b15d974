# ============================================================================
# test_measured_trim.py  Pump measurement and trim against the logic
# ============================================================================

import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from model import fits
from model import loop_model as lm
from model import pll_params
from model.loop_model import (LoopParameters, Measurement, PumpLegs, TanhCurve,
                              filter_coefficients, forced_sums, measured_code,
                              measured_gain, pump_difference, pump_measurement,
                              research_trim, rounded_quotient, target_count,
                              trim_constant)

ROOT      = Path(__file__).resolve().parents[1]
SEARCH    = ROOT / "rtl" / "kbs_cal_search.sv"
REGISTERS = ROOT / "rtl" / "kbs_cal_registers.sv"
CASES     = ROOT / "tests" / "cases"

# 2 GHz/V, within 0.3% over the forced swing around the lock at N = 16
LINEAR    = TanhCurve(4.0e9, 3.9e9, 0.35, 1.95)
UNIT      = PumpLegs.binary(2e-6)

# C1 large enough that the integrator adds 0.2% to D
PROPORTIONAL = LoopParameters(curve=LINEAR, C1=1e-9)


def rtl_parameter(path, name):
    found = re.findall(rf"\b(?:local)?param(?:eter)?\s+int\s+{name}\s*=\s*(\d+)\s*[,;]",
                       path.read_text())
    assert len(found) == 1, f"{name} appears {len(found)} times in {path.name}"
    return int(found[0])


def proportional_difference(p, legs):
    """D of the pump through g R1 alone, at the slope of the lock voltage."""
    up, dn = legs.currents(lm.MEASURE_CODE)
    g = filter_coefficients(p)[2]
    return (lm.BURSTS * 2 * lm.FORCE_CYCLES * g * p.R1 * (up + dn)
            * p.curve.kvco(p.v_lock) / (p.N * p.fref))


# ----------------------------------------------------------------------------
# Constants of the logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("LOCK_CODE", lm.LOCK_CODE),
    ("MEASURE_CODE", lm.MEASURE_CODE),
    ("PROBE_CYCLES", lm.PROBE_CYCLES),
    ("DITHER_CYCLES", lm.DITHER_CYCLES),
    ("FORCE_WAIT", lm.FORCE_WAIT),
    ("FORCE_CYCLES", lm.FORCE_CYCLES),
    ("RELOCK_CYCLES", lm.RELOCK_CYCLES),
    ("BURSTS", lm.BURSTS),
    ("GAIN_POINT", lm.GAIN_POINT),
    ("COUNT_WIDTH", lm.COUNT_BITS),
    ("TABLE_CYCLES", lm.TABLE_CYCLES),
])
def test_model_constants_match_the_search(name, value):
    assert rtl_parameter(SEARCH, name) == value


def test_reader_refuses_a_missing_or_repeated_parameter(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("parameter int BURSTS = 32,\nlocalparam int BURSTS = 16;\n")
    with pytest.raises(AssertionError):
        rtl_parameter(source, "BURSTS")
    with pytest.raises(AssertionError):
        rtl_parameter(source, "FORCE_WAIT")


def test_target_reset_is_the_model_aim():
    assert fits.target_reset(REGISTERS) == target_count() == 160


def test_target_reset_reader_refuses_a_missing_or_repeated_value(tmp_path):
    source = tmp_path / "registers.sv"
    source.write_text("parameter logic [9:0] TARGET_RESET  = 10'd77,\n")
    assert fits.target_reset(source) == 77
    for text in ("parameter logic [9:0] TARGET_RESET = 77,\n",
                 "TARGET_RESET = 10'd77,\nTARGET_RESET = 10'd78,\n"):
        source.write_text(text)
        with pytest.raises(fits.SimulationError):
            fits.target_reset(source)


def test_target_count_of_an_aim():
    # 1024 x 30 MHz / 250 MHz, and T = 160 is 39.06 MHz
    assert trim_constant(30e6) == pytest.approx(122.88)
    assert target_count(30e6) == 123
    assert 160 * lm.FREF_HZ / 1024 == pytest.approx(lm.TRIM_AIM_HZ, rel=1e-3)
    with pytest.raises(ValueError):
        target_count(300e6)


# ----------------------------------------------------------------------------
# Divider and the code from D
# ----------------------------------------------------------------------------

def test_rounded_quotient_rounds_half_up_and_saturates():
    assert rounded_quotient(7, 2) == 4
    assert rounded_quotient(5, 2) == 3
    assert rounded_quotient(4, 3) == 1
    assert rounded_quotient(2 ** 20, 1) == 2 ** lm.COUNT_BITS - 1
    for bad in ((1, 0), (-1, 3), (1.5, 2), (True, 2)):
        with pytest.raises(ValueError):
            rounded_quotient(*bad)


def test_measured_code_rounds_half_up():
    assert 2 * lm.MEASURE_CODE == 24
    # 24 T / D: 24 x 160 / 80 = 48, 24 x 33 / 48 = 16.5 up to 17
    assert measured_code(80, 160) == 48
    assert measured_code(48, 33) == 17
    assert measured_code(48.01, 33) == 16
    # 0.5 goes up to 1, 0.4 is held at 1
    assert measured_code(48, 1) == 1
    assert measured_code(60, 1) == 1
    for difference in (80, 77, 100, 1000):
        assert measured_code(difference, 160) == rounded_quotient(24 * 160, difference)


def test_measured_code_fails_as_the_logic_does():
    # 24 x 127 / 48 = 63.5 rounds to 64 and is held at 63, and
    # 24 x 191 / 48 = 95.5 rounds to 96, a pump too weak
    assert measured_code(48, 127) == 63
    assert measured_code(48.01, 191) == 63
    with pytest.raises(ValueError, match="too weak"):
        measured_code(48, 191)
    with pytest.raises(ValueError, match="too weak"):
        measured_code(1e-3, 170)
    for difference in (0, 0.0, -5):
        with pytest.raises(ValueError, match="no frequency"):
            measured_code(difference, 170)


@pytest.mark.parametrize("difference, target", [
    (math.nan, 170), (math.inf, 170), (True, 170), (80, 0), (80, 1024), (80, 170.5), (80, True),
])
def test_measured_code_refuses_garbage(difference, target):
    with pytest.raises(ValueError):
        measured_code(difference, target)


def test_measured_gain_and_research_trim_hand_computed():
    # K_m = round(8 x 20 x 200 / 16) = 2000, and back at N = 18 on a band of
    # dC = 180: 2000 x 18 / (8 x 180) = 25
    assert measured_gain(20, 2048, 2248, 16) == 2000
    assert measured_gain(20, 2048, 2255, 14) == 2366          # 2365.7
    assert measured_gain(3, 2048, 2049, 16) == 2              # 1.5 up
    assert research_trim(2000, 18, 2048, 2228) == 25
    # 40 x 14 / (8 x 28) = 2.5 -> 3, and 7 x 14 / 224 = 0.44 -> 1
    assert research_trim(40, 14, 2000, 2028) == 3
    assert research_trim(7, 14, 2000, 2028) == 1
    assert research_trim(2 ** 14 - 1, 18, 2048, 2049) == 63
    for bad in ((2000, 18, 2048, 2048), (2000, 18, 2100, 2048), (2000.5, 18, 0, 10)):
        with pytest.raises(ValueError):
            research_trim(*bad)
    with pytest.raises(ValueError):
        measured_gain(160, 2048, 2048, 16)


# ----------------------------------------------------------------------------
# Forced counts from lock
# ----------------------------------------------------------------------------

def test_difference_is_the_proportional_step():
    # 24 uA each way through g R1 = 4.6 kOhm at 2 GHz/V, 1024 cycles a
    # direction at N = 16
    expected = proportional_difference(PROPORTIONAL, UNIT)
    assert expected == pytest.approx(113.4, rel=0.01)
    assert pump_difference(PROPORTIONAL, UNIT) == pytest.approx(expected, rel=0.02)
    sum_up, sum_dn = forced_sums(PROPORTIONAL, UNIT)
    assert sum_up - lm.BURSTS * 2 * lm.FORCE_CYCLES == pytest.approx(expected / 2, rel=0.02)
    assert lm.BURSTS * 2 * lm.FORCE_CYCLES - sum_dn == pytest.approx(expected / 2, rel=0.02)


def test_integrator_ramp_in_the_difference():
    # The ramp of C1 adds the count's start less its distance from the end
    # of the window, over 2 R1 C1, less the lag of R3 C3 at the turns:
    # (2.5 - 3.5) periods and -3.0% at C1 = 30 pF.
    p = replace(PROPORTIONAL, C1=30e-12)
    start = lm.FORCE_WAIT - lm.COUNT_LEAD
    extra = ((start - lm.COUNT_LEAD) * p.period - 2 * p.R3 * p.C3) / (2 * p.R1 * p.C1)
    assert extra == pytest.approx(-0.030, abs=0.001)
    ratio = pump_difference(p, UNIT) / proportional_difference(p, UNIT)
    assert ratio - 1 == pytest.approx(extra, abs=0.005)


def test_unequal_legs_give_the_same_difference_in_both_orders():
    unequal = PumpLegs(UNIT.up, tuple(1.5 * leg for leg in UNIT.dn))
    swapped = PumpLegs(unequal.dn, unequal.up)
    assert pump_difference(PROPORTIONAL, unequal) == pytest.approx(
        proportional_difference(PROPORTIONAL, unequal), rel=0.02)

    # with the ramp of C1 = 30 pF in place
    p = replace(PROPORTIONAL, C1=30e-12)
    assert pump_difference(p, swapped) == pytest.approx(pump_difference(p, unequal), rel=0.02)


def test_leak_and_offset_leave_the_difference():
    plain = pump_difference(PROPORTIONAL, UNIT)
    moved = replace(PROPORTIONAL, leak=2e-6, ota_offset=0.03)
    assert pump_difference(moved, UNIT) == pytest.approx(plain, rel=0.02)


def test_measurement_code_follows_d():
    found = pump_measurement(PROPORTIONAL, UNIT, 170)
    assert isinstance(found, Measurement)
    assert found.difference == pytest.approx(pump_difference(PROPORTIONAL, UNIT))
    assert found.code == measured_code(found.difference, 170) == 36
    # twice the legs, half the code
    double = PumpLegs.binary(4e-6)
    assert pump_measurement(PROPORTIONAL, double, 170).code == 18


def test_measurement_of_a_weak_or_dead_pump_fails():
    # Positive legs on a rising band never give D <= 0, so that failure of
    # the logic is held by the code tests above. A dead band fails as weak.
    # a unit of 1 uA gives a code of about 72, held at 63, and 0.5 uA one
    # of about 144, too weak
    assert pump_measurement(PROPORTIONAL, PumpLegs.binary(1e-6), 170).code == 63
    with pytest.raises(ValueError, match="too weak"):
        pump_measurement(PROPORTIONAL, PumpLegs.binary(0.5e-6), 170)
    flat = replace(PROPORTIONAL, curve=TanhCurve(4.0e9, 1e3, 0.35, 100.0))
    with pytest.raises(ValueError, match="pump"):
        pump_measurement(flat, UNIT, 170)


def test_measurement_of_a_strong_pump_holds_1():
    # D near 2000 counts: 24 x 60 / 2000 rounds to 1, and 24 x 10 / 2000 is held at 1
    assert pump_measurement(PROPORTIONAL, PumpLegs.binary(200e-6), 60).code == 1
    assert pump_measurement(PROPORTIONAL, PumpLegs.binary(200e-6), 10).code == 1


@pytest.mark.parametrize("legs", [
    lambda: PumpLegs((2e-6,) * 5, (2e-6,) * 6),
    lambda: PumpLegs((2e-6,) * 5 + (math.nan,), (2e-6,) * 6),
    lambda: PumpLegs((-2e-6,) * 6, (2e-6,) * 6),
    lambda: PumpLegs((2e-6,) * 6, (0.0,) * 6),
    lambda: ((2e-6,) * 6, (2e-6,) * 6),
])
def test_measurement_refuses_garbage(legs):
    with pytest.raises(ValueError):
        pump_measurement(PROPORTIONAL, legs(), 170)


def test_measurement_off_the_band_fails():
    # N = 40 asks 10 GHz of a band that ends at 7.9 GHz
    with pytest.raises(ValueError, match="outside the band"):
        pump_measurement(replace(PROPORTIONAL, N=40), UNIT, 170)


def test_research_keeps_the_measured_gain():
    found = pump_measurement(PROPORTIONAL, UNIT, 170)
    count_ref, count_high = lm.gain_counts(LINEAR, 0.35)
    gain = measured_gain(found.code, count_ref, count_high, 16)
    # same band at N = 18: the code scales with N, 36 x 18 / 16 = 40.5
    assert research_trim(gain, 16, count_ref, count_high) == found.code
    assert research_trim(gain, 18, count_ref, count_high) in (40, 41)


def test_pump_legs_refuse_garbage():
    with pytest.raises(ValueError):
        PumpLegs((1e-6,) * 5, (1e-6,) * 6)
    with pytest.raises(ValueError):
        PumpLegs((1e-6,) * 5 + (math.nan,), (1e-6,) * 6)
    with pytest.raises(ValueError):
        UNIT.currents(64)
    assert UNIT.currents(5) == pytest.approx((10e-6, 10e-6))


# ----------------------------------------------------------------------------
# Parameter file entries
# ----------------------------------------------------------------------------

def test_parameter_file_keeps_legs_leak_and_offsets(tmp_path):
    curves, settings = pll_params.read(CASES / "pll_fit_tt.txt")
    legs = PumpLegs(tuple(1.1e-6 * 2 ** bit for bit in range(6)),
                    tuple(0.9e-6 * 2 ** bit for bit in range(6)))
    path = tmp_path / "legs.txt"
    pll_params.write(path, curves, **settings, up_legs=legs.up, dn_legs=legs.dn,
                     leak_a=-2e-9, ota_offset_v=3e-3, r_preset=150.0)
    _, read = pll_params.read(path)
    assert read["up_legs"] == pytest.approx(legs.up)
    assert read["dn_legs"] == pytest.approx(legs.dn)
    assert (read["leak_a"], read["ota_offset_v"], read["r_preset"]) == (-2e-9, 3e-3, 150.0)

    p = pll_params.loop_parameters(curves, read, 3, 5, 16)
    assert p.Icp == pytest.approx(5.5e-6)
    assert p.dn_ratio == pytest.approx(0.9 / 1.1)
    assert (p.leak, p.ota_offset) == (-2e-9, 3e-3)

    # without the entries, the legs are binary from i_unit
    plain = pll_params.loop_parameters(curves, settings, 3, 5, 16)
    assert plain.Icp == pytest.approx(5 * settings["i_unit"])
    assert plain.leak == 0.0


@pytest.mark.parametrize("extra, message", [
    ({"up_legs": [1e-6] * 5}, "6 currents"),
    ({"r_preset": -1.0}, "negative"),
    ({"dn_legs": [-1e-6] + [1e-6] * 5}, "negative"),
])
def test_parameter_file_refuses_bad_entries(tmp_path, extra, message):
    curves, settings = pll_params.read(CASES / "pll_fit_tt.txt")
    with pytest.raises(ValueError, match=message):
        pll_params.write(tmp_path / "bad.txt", curves, **settings, **extra)


def test_parameter_file_refuses_part_of_the_legs(tmp_path):
    curves, settings = pll_params.read(CASES / "pll_fit_tt.txt")
    path = tmp_path / "legs.txt"
    pll_params.write(path, curves, **settings, up_legs=UNIT.up)
    text = path.read_text().replace("up_leg3", "# up_leg3")
    path.write_text(text)
    with pytest.raises(ValueError, match="5 of the 6 up legs"):
        pll_params.read(path)


# ----------------------------------------------------------------------------
# Pump and preset figures of the block benches
# ----------------------------------------------------------------------------

def pump_log(up, dn, extra=""):
    lines = ["i_unit_ua = 1.01", "rout_kohm = 2045.8"]
    lines += [f"up_leg{bit}_ua = {value}" for bit, value in enumerate(up)]
    lines += [f"dn_leg{bit}_ua = {value}" for bit, value in enumerate(dn)]
    return "\n".join(lines) + "\n" + extra


def blocks_with(pump_text, ota_text="gain_db = 60\nvref_v = 0.35\nvhigh_step_mv = 60\n"):
    blocks = fits.Blocks(curves={}, fit_error_hz=0.0, A0=0, Rout=0, i_unit=0,
                         vref=0, vhigh=0)
    found = {"pump": fits.block_figures(pump_text), "ota": fits.block_figures(ota_text)}
    return fits.read_filter_pump(blocks, found)


def test_pump_legs_come_from_the_bench_in_order():
    up = [1.0 * 2 ** bit for bit in range(6)]
    dn = [1.2 * 2 ** bit for bit in range(6)]
    blocks = blocks_with(pump_log(up, dn))
    assert blocks.pump.currents(1) == pytest.approx((1e-6, 1.2e-6))
    assert blocks.pump.currents(32) == pytest.approx((32e-6, 38.4e-6))
    assert blocks.i_unit == pytest.approx(1.01e-6)


def test_pump_without_legs_is_binary_from_the_unit(capsys):
    blocks = blocks_with("i_unit_ua = 1.01\nrout_kohm = 2045.8\n")
    assert blocks.pump.currents(5) == pytest.approx((5.05e-6, 5.05e-6))
    assert "no per-leg currents" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    pump_log([1, 2, 4, 8, 16], [1, 2, 4, 8, 16, 32]),                 # a leg missing
    pump_log([1, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 0]),              # a dead leg
    pump_log([1, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 32]).replace(
        "up_leg3_ua = 8", "up_leg3_ua = nan"),                         # garbled
])
def test_pump_legs_refuse_a_missing_or_garbled_leg(text):
    with pytest.raises(fits.SimulationError):
        blocks_with(text)


def test_preset_switch_from_the_ota_bench(capsys):
    legs = pump_log([2 ** bit for bit in range(6)], [2 ** bit for bit in range(6)])
    ota = "gain_db = 60\nvref_v = 0.35\nvhigh_step_mv = 60\n"
    assert blocks_with(legs, ota + "r_preset_ohm = 180.5\n").r_preset == 180.5
    assert blocks_with(legs, ota).r_preset == 0.0
    assert "no r_preset_ohm" in capsys.readouterr().out
    for bad in ("r_preset_ohm = -3\n", "r_preset_ohm = ??\n"):
        with pytest.raises(fits.SimulationError):
            blocks_with(legs, ota + bad)


def test_block_runs_at_most_two_at_once(monkeypatch, tmp_path):
    running, most = [], [0]

    class Run:
        def __init__(self, name):
            self.name, self.polls = name, 0
            running.append(self)
            most[0] = max(most[0], len(running))

        def poll(self):
            self.polls += 1
            return 0 if self.polls > 2 else None

    def start(text, folder):
        return Run(Path(folder).name), None, folder

    def finish(handle):
        running.remove(handle[0])
        return f"figure_of_{handle[0].name} = 1\n"

    monkeypatch.setattr(fits.spice, "assemble", lambda corner, path: "deck")
    monkeypatch.setattr(fits.spice, "start", start)
    monkeypatch.setattr(fits.spice, "finish", finish)
    monkeypatch.setattr(fits.time, "sleep", lambda seconds: None)
    corner = type("Corner", (), {"folder": tmp_path})()
    found = fits.run_blocks(corner, ("ring", "ota", "pump", "lf"))
    assert most[0] == 2
    assert found == {name: {f"figure_of_{name}": 1.0} for name in ("ring", "ota", "pump", "lf")}
