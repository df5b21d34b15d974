# ============================================================================
# test_bench_codes.py  Loop bench codes taken from the logic
# ============================================================================

from pathlib import Path

import pytest

from model import bench, fits, logic, spice
from model.spice import SimulationError

# the model's own rule gives band 5, trim 35 at N = 16 on these blocks at T = 160
OWN_BAND, OWN_TRIM = 5, 35
TARGET = 160


@pytest.fixture
def corner(tmp_path):
    return spice.Corner(name="tt_0p70v_25c", process="tt", vdd=0.7, temp=25.0,
                        rscale=1.0, cscale=1.0, wire_scale=1.0,
                        header=Path("header.spice"), netlist=Path("cells.spice"),
                        folder=tmp_path)


@pytest.fixture
def blocks(corner):
    return bench.behavioural_blocks(corner)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines()
                if " = " in line and not line.startswith("note:"))


def codes(band, trim):
    return {"band_n14": 6, "trim_n14": 40, "band_n16": band, "trim_n16": trim,
            "band_n18": 4, "trim_n18": 47, "lock_time_us": 1.2}


# ----------------------------------------------------------------------------
# Codes of the logic
# ----------------------------------------------------------------------------

def test_own_rule_of_the_behavioural_blocks(corner, blocks):
    assert fits.loop_parameters(corner, blocks, 16, TARGET)[:2] == (OWN_BAND, OWN_TRIM)


@pytest.mark.parametrize("band, trim", [(4, 45), (6, 43)])
def test_loop_runs_the_logic_codes_and_notes_the_difference(monkeypatch, capsys, corner,
                                                            blocks, band, trim):
    seen = []

    def corner_codes(params, folder):
        seen.append(Path(params))
        return codes(band, trim)

    monkeypatch.setattr(logic, "corner_codes", corner_codes)
    got_band, got_trim, params = bench.loop_codes(corner, blocks)
    assert (got_band, got_trim) == (band, trim)
    assert params.curve == blocks.curves[band]
    assert params.Icp == pytest.approx(trim * blocks.i_unit)

    # the logic ran on this corner's fits
    assert seen == [corner.folder / "pll_params.txt"]
    assert seen[0].is_file()

    out = capsys.readouterr().out
    assert (f"note: N = 16: the logic chose band {band} trim {trim}, "
            f"the model's own rule band {OWN_BAND} trim {OWN_TRIM}") in out
    assert figures(out) == {"band": str(band), "trim": str(trim), "codes_from_logic": "1"}


def test_no_note_where_logic_and_model_agree(monkeypatch, capsys, corner, blocks):
    monkeypatch.setattr(logic, "corner_codes",
                        lambda params, folder: codes(OWN_BAND, OWN_TRIM))
    bench.loop_codes(corner, blocks)
    assert "note:" not in capsys.readouterr().out


def test_own_rule_without_a_code_is_a_note(monkeypatch, capsys, corner, blocks):
    def no_code(*args, **kwargs):
        raise SimulationError("N = 16, band 5: pump too weak")

    monkeypatch.setattr(logic, "corner_codes", lambda params, folder: codes(4, 45))
    monkeypatch.setattr(fits, "loop_parameters", no_code)
    assert bench.loop_codes(corner, blocks)[:2] == (4, 45)
    out = capsys.readouterr().out
    assert "note: N = 16: the logic chose band 4 trim 45, the model's own rule finds no code" in out
    assert figures(out)["codes_from_logic"] == "1"


def test_development_deck_keeps_the_own_rule(monkeypatch, capsys, corner, blocks):
    def corner_codes(params, folder):
        raise AssertionError("the logic ran for the development deck")

    monkeypatch.setattr(logic, "corner_codes", corner_codes)
    assert bench.loop_codes(corner, blocks, from_logic=False)[:2] == (OWN_BAND, OWN_TRIM)
    assert figures(capsys.readouterr().out)["codes_from_logic"] == "0"


def test_failed_logic_case_fails_the_bench(monkeypatch, corner, blocks):
    def corner_codes(params, folder):
        raise logic.LogicError("corner case failed 1 of 24 checks")

    monkeypatch.setattr(logic, "corner_codes", corner_codes)
    with pytest.raises(SimulationError, match="1 of 24 checks"):
        bench.loop_codes(corner, blocks)


@pytest.mark.parametrize("found", [
    {"trim_n16": 25},
    {"band_n16": 0},
    {"band_n16": 0, "trim_n16": 25.5},
    {"band_n16": 8, "trim_n16": 25},
    {"band_n16": -1, "trim_n16": 25},
    {"band_n16": 0, "trim_n16": 0},
    {"band_n16": 0, "trim_n16": 64},
    {"band_n16": float("nan"), "trim_n16": 25},
])
def test_garbled_logic_codes_fail(found):
    with pytest.raises(SimulationError):
        fits.logic_code(found, 16)


def test_logic_code_reads_its_own_n():
    found = codes(0, 25) | {"band_n18": 1, "trim_n18": 28}
    assert fits.logic_code(found, 16) == (0, 25)
    assert fits.logic_code(found, 18) == (1, 28)
