# ============================================================================
# test_measured_trim.py  Pump measurement and trim against the logic
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from model import fits
from model import loop_model as lm
from model import pll_params
from model.loop_model import (Measurement, PumpLegs, TanhCurve, measured_gain,
                              measured_trim, pump_counts, pump_measurement,
                              research_trim, rounded_quotient, target_count,
                              trim_code, trim_constant)

ROOT      = Path(__file__).resolve().parents[1]
SEARCH    = ROOT / "rtl" / "kbs_cal_search.sv"
REGISTERS = ROOT / "rtl" / "kbs_cal_registers.sv"
CASES     = ROOT / "tests" / "cases"

# tanh so wide that the band is linear at 2 GHz/V over the forced swing
LINEAR    = TanhCurve(40e9, 39e9, 0.35, 19.5)
UNIT      = PumpLegs.binary(1e-6)


def rtl_parameter(path, name):
    found = re.findall(rf"\b(?:local)?param(?:eter)?\s+int\s+{name}\s*=\s*(\d+)\s*[,;]",
                       path.read_text())
    assert len(found) == 1, f"{name} appears {len(found)} times in {path.name}"
    return int(found[0])


# ----------------------------------------------------------------------------
# Constants of the logic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("MEASURE_WAIT", lm.MEASURE_WAIT),
    ("MEASURE_CYCLES", lm.MEASURE_CYCLES),
    ("MEASURE_CODE", lm.MEASURE_CODE),
    ("GAIN_POINT", lm.GAIN_POINT),
    ("COUNT_WIDTH", lm.COUNT_BITS),
    ("TABLE_CYCLES", lm.TABLE_CYCLES),
])
def test_model_constants_match_the_search(name, value):
    assert rtl_parameter(SEARCH, name) == value


def test_one_pass_a_trim_bit():
    assert lm.MEASURE_CODE == 2 ** (lm.TRIM_BITS - 1)
    assert lm.MEASURE_PASSES == lm.TRIM_BITS


def test_reader_refuses_a_missing_or_repeated_parameter(tmp_path):
    source = tmp_path / "search.sv"
    source.write_text("parameter int MEASURE_CODE = 32,\nparameter int MEASURE_CODE = 16,\n")
    with pytest.raises(AssertionError):
        rtl_parameter(source, "MEASURE_CODE")
    with pytest.raises(AssertionError):
        rtl_parameter(source, "MEASURE_PASSES")


def test_target_reset_is_the_model_aim():
    assert fits.target_reset(REGISTERS) == target_count()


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
    # 2 x 512 x 30 MHz / 250 MHz
    assert trim_constant(30e6) == pytest.approx(122.88)
    assert target_count(30e6) == 123
    with pytest.raises(ValueError):
        target_count(300e6)


# ----------------------------------------------------------------------------
# Divider and one pass
# ----------------------------------------------------------------------------

def test_rounded_quotient_rounds_half_up_and_saturates():
    assert rounded_quotient(7, 2) == 4
    assert rounded_quotient(5, 2) == 3
    assert rounded_quotient(4, 3) == 1
    assert rounded_quotient(2 ** 20, 1) == 2 ** lm.COUNT_BITS - 1
    for bad in ((1, 0), (-1, 3), (1.5, 2), (True, 2)):
        with pytest.raises(ValueError):
            rounded_quotient(*bad)


def test_trim_code_rounds_to_the_nearer_difference():
    # kept 20 with D(20) = 140 and D(21) = 147 around T: up only above 143.5
    assert trim_code(144, 20, 140, 147) == 21
    assert trim_code(143, 20, 140, 147) == 20
    assert trim_code(141, 20, 140, 147) == 20
    # a swapped pair sums the same
    assert trim_code(144, 20, 147, 140) == 21


def test_trim_code_ends():
    # nothing kept is held at 1
    assert trim_code(10, 0, 0, 12) == 1
    # 63 x T / D(63) = 63.49 passes, 63.51 fails
    assert trim_code(1016, 63, 1008 + 0, 0) == 63
    assert trim_code(1000, 63, 993, 0) == 63
    with pytest.raises(ValueError, match="too weak"):
        trim_code(1000, 63, 992, 0)


@pytest.mark.parametrize("args", [
    (0, 20, 140, 147), (1024, 20, 140, 147), (143, 64, 140, 147), (143, -1, 140, 147),
    (143, 20.5, 140, 147), (143, True, 140, 147),
])
def test_trim_code_refuses_garbage(args):
    with pytest.raises(ValueError):
        trim_code(*args)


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
# Forced counts
# ----------------------------------------------------------------------------

def test_pump_counts_hand_computed():
    # 10 uA through 5 kOhm moves vctrl 50 mV, 100 MHz at 2 GHz/V: C = 512 x
    # 40.1 GHz / (16 x 250 MHz) = 5132.8 and 512 x 39.9 / 4 = 5107.2
    assert pump_counts(LINEAR, 0.35, 10e-6, 10e-6, 5e3, 16) == (5132, 5107)


def test_pump_counts_unequal_currents_in_both_orders():
    up_strong = pump_counts(LINEAR, 0.35, 20e-6, 10e-6, 5e3, 16)
    dn_strong = pump_counts(LINEAR, 0.35, 10e-6, 20e-6, 5e3, 16)
    assert up_strong == (5145, 5107)                # 40.2 GHz up, 39.9 GHz down
    assert dn_strong == (5132, 5094)                # 40.1 GHz up, 39.8 GHz down


def test_pump_counts_offset_leak_and_rails():
    # 50 mV of offset moves both counts by 12.8, a 10 uA leak by 12.8 too
    assert pump_counts(LINEAR, 0.35, 10e-6, 10e-6, 5e3, 16, offset=0.05) == (5145, 5120)
    assert pump_counts(LINEAR, 0.35, 10e-6, 10e-6, 5e3, 16, leak=10e-6) == (5145, 5120)
    # vctrl stops at vdd and at ground
    top = pump_counts(LINEAR, 0.35, 1e-3, 1e-3, 5e3, 16, vdd=0.7)
    assert top == (math.floor(512 * LINEAR.frequency(0.7) / 4e9),
                   math.floor(512 * LINEAR.frequency(0.0) / 4e9))


@pytest.mark.parametrize("args", [
    (0.0, 10e-6, 5e3), (10e-6, -1e-6, 5e3), (10e-6, 10e-6, 0.0), (math.nan, 10e-6, 5e3),
])
def test_pump_counts_refuse_garbage(args):
    with pytest.raises(ValueError):
        pump_counts(LINEAR, 0.35, *args, 16)


# ----------------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------------

def test_measurement_lands_on_the_aim():
    # D = 2.56 counts a code at 2 GHz/V, 1 uA a code, 5 kOhm and N = 16, so
    # T = 123 asks for 48.05 codes: (code x 1 uA) 5 kOhm 2 GHz/V / 16 = 30 MHz
    found = pump_measurement(LINEAR, 0.35, UNIT, 5e3, 16, 123)
    assert isinstance(found, Measurement)
    assert found.codes == (32, 48, 56, 52, 50, 49)
    assert found.differences[0] in (81, 82)
    assert found.code == 48
    assert measured_trim(LINEAR, 0.35, UNIT, 5e3, 16, 123) == (48, list(found.differences))

    # halving the resistance doubles the code, to the top of the range
    assert pump_measurement(LINEAR, 0.35, UNIT, 2.5e3, 16, 62).code == 48

    # a stronger dn side lowers the code by the mean of the two: T = 128 asks
    # for 50 codes of equal legs and 40 of legs 1.5 times stronger on dn
    unequal = PumpLegs(UNIT.up, tuple(1.5 * leg for leg in UNIT.dn))
    assert pump_measurement(LINEAR, 0.35, UNIT, 5e3, 16, 128).code == 50
    assert pump_measurement(LINEAR, 0.35, unequal, 5e3, 16, 128).code == 40
    swapped = PumpLegs(unequal.dn, unequal.up)
    assert pump_measurement(LINEAR, 0.35, swapped, 5e3, 16, 128).code == 40


def test_measurement_rounds_to_the_nearer_code():
    # T = 124 lies at 48.44 codes, T = 125 at 48.83
    assert pump_measurement(LINEAR, 0.35, UNIT, 5e3, 16, 124).code == 48
    assert pump_measurement(LINEAR, 0.35, UNIT, 5e3, 16, 125).code == 49


def test_measurement_of_a_weak_pump_fails_at_63():
    weak = PumpLegs.binary(0.15e-6)
    with pytest.raises(ValueError, match="too weak"):
        pump_measurement(LINEAR, 0.35, weak, 5e3, 16, 123)
    weaker = PumpLegs.binary(0.7e-6)                 # 68.6 codes needed
    with pytest.raises(ValueError, match="too weak"):
        pump_measurement(LINEAR, 0.35, weaker, 5e3, 16, 123)
    # 0.79 uA a code meets T = 123 at 60.8 codes
    assert pump_measurement(LINEAR, 0.35, PumpLegs.binary(0.79e-6), 5e3, 16, 123).code == 61


def test_measurement_of_a_strong_pump_holds_1():
    strong = PumpLegs.binary(200e-6)
    assert pump_measurement(LINEAR, 0.35, strong, 5e3, 16, 123).code == 1


def test_measurement_of_a_dead_pump_fails():
    flat = TanhCurve(4.001e9, 1e3, 0.35, 100.0)
    with pytest.raises(ValueError, match="no frequency"):
        pump_measurement(flat, 0.35, UNIT, 5e3, 16, 123)


def test_research_keeps_the_measured_gain():
    found = pump_measurement(LINEAR, 0.35, UNIT, 5e3, 16, 123)
    count_ref, count_high = lm.gain_counts(LINEAR, 0.35)
    gain = measured_gain(found.code, count_ref, count_high, 16)
    # same band at N = 18: the code scales with N, 48 x 18 / 16 = 54
    assert research_trim(gain, 18, count_ref, count_high) == 54


def test_pump_legs_refuse_garbage():
    with pytest.raises(ValueError):
        PumpLegs((1e-6,) * 5, (1e-6,) * 6)
    with pytest.raises(ValueError):
        PumpLegs((1e-6,) * 5 + (math.nan,), (1e-6,) * 6)
    with pytest.raises(ValueError):
        UNIT.currents(64)
    assert UNIT.currents(5) == pytest.approx((5e-6, 5e-6))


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


def test_preset_resistance_from_the_ota_bench(capsys):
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
