# ============================================================================
# test_wire_table.py  Margins and inputs of the wire-load table
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import make_wire_table as wt          # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire"


# margins

def test_margin_of_a_max_row():
    assert wt.margin(1.27, high=1.5) == pytest.approx(0.23)
    assert wt.margin(1.7, high=1.5) == pytest.approx(-0.2)


def test_margin_of_a_min_row():
    assert wt.margin(50.0, low=20.0) == pytest.approx(30.0)
    assert wt.margin(10.0, low=20.0) == pytest.approx(-10.0)


def test_margin_of_a_window_takes_the_nearer_side_in_both_orders():
    assert wt.margin(10.8, low=5.0, high=12.0) == pytest.approx(1.2)
    assert wt.margin(6.0, low=5.0, high=12.0) == pytest.approx(1.0)


def test_margin_needs_a_limit():
    with pytest.raises(wt.TableError):
        wt.margin(1.0)


# table

def test_move_is_second_margin_less_first():
    rows = [{"name": "peaking", "figure": "model.peaking_db", "min": None,
             "max": 1.5, "unit": "dB", "corners": ("ff_0p735v_m20c",),
             "stretch": False}]
    lines, misses = wt.table_lines(rows, {("peaking", "ff_0p735v_m20c"): 1.2},
                                   {("peaking", "ff_0p735v_m20c"): 1.6})
    assert lines[-5:] == ["     - 1.2", "     - 0.3", "     - 1.6", "     - -0.1",
                          "     - -0.4"]
    assert misses == ["peaking ff"]


def test_missing_figure_is_named():
    rows = [{"name": "power", "figure": "loop.power_mw", "min": None, "max": 18,
             "unit": "mW", "corners": ("tt_0p70v_25c",), "stretch": False}]
    lines, _ = wt.table_lines(rows, {("power", "tt_0p70v_25c"): 7.0}, {})
    assert lines[-3:] == ["     - no figure", "     - no figure", "     - no figure"]


# inputs

def test_values_are_read_and_empty_ones_left_out():
    found = wt.read_values(CASES / "values_ok.csv")
    assert found[("range_low", "ss_0p665v_105c")] == pytest.approx(1.15057)
    assert ("jitter", "tt_0p70v_25c") not in found


def test_garbled_value_fails():
    with pytest.raises(wt.TableError):
        wt.read_values(CASES / "values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(wt.TableError):
        wt.read_values(tmp_path / "values.csv")
    with pytest.raises(wt.TableError):
        wt.wire2_values(tmp_path)


def test_rows_of_the_configuration_include_the_locked_file():
    names = [row["name"] for row in wt.spec_rows()]
    assert "phase_spacing" in names and "bias_startup" in names


def test_wire2_runs_must_be_at_doubled_wire(tmp_path):
    run = tmp_path / "ring.tt_0p70v_25c" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n"
                                    "range_low,tt_0p70v_25c wire_scale=2.0,1.9,GHz,schematic\n")
    assert wt.wire2_values(tmp_path) == {("range_low", "tt_0p70v_25c"): 1.9}
    (run / "values.csv").write_text("row,where,value,unit,netlist\n"
                                    "range_low,tt_0p70v_25c,1.9,GHz,schematic\n")
    with pytest.raises(wt.TableError):
        wt.wire2_values(tmp_path)
