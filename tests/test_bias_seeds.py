# ============================================================================
# test_bias_seeds.py  Readings and figures of the bias seed run
# ============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from model import bias_seeds
from model.spice import SimulationError

CELL = Path(__file__).resolve().parent.parent / "cells" / "kbs_bias.sp"


def block(seed, core=9.1e-6, startup=2e-14, probe=-9.96e-6, vbn=0.3717):
    return "\n".join([
        f"begin seed {seed}",
        f"v(vbn) = {vbn:.10e}",
        f"@r.xbias.rset[i] = {core:.10e}",
        f"@n.xbias.nmn7[ids] = {startup:.10e}",
        f"i(vprobe) = {probe:.10e}",
        f"end seed {seed}",
    ])


def reading(core, startup=0.0, probe=10e-6):
    return {"core": core, "startup": startup, "probe": probe}


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

def test_values_known_answer():
    text = "\n".join([block(0), block(101, core=9.6e-6, startup=3e-7, probe=-13.2e-6),
                      "begin seed 102", "end seed 102"]) + "\n"
    found = bias_seeds.parse_values(text, (101, 102))
    assert found[0] == pytest.approx(reading(9.1e-6, 2e-14, 9.96e-6))
    assert found[101]["core"] == pytest.approx(9.6e-6)
    assert found[101]["startup"] == pytest.approx(3e-7)
    assert found[101]["probe"] == pytest.approx(13.2e-6)
    assert found[102] is None


@pytest.mark.parametrize("text", [
    block(0) + "\n" + block(101).replace("9.1000000000e-06", "9.1e-06x"),
    block(0) + "\n" + block(101).replace("9.1000000000e-06", "nan"),
    block(0) + "\n" + "\n".join(line for line in block(101).splitlines()
                                if not line.startswith("i(vprobe)")),
    block(0) + "\n" + block(101).replace("end seed 101", "end seed 102"),
    block(0) + "\n" + block(101).replace("end seed 101", ""),
    block(0) + "\nstray line\n" + block(101),
    block(0) + "\n" + block(101).replace("v(vbn) = ", "v(vbn) = 1\nv(vbn) = "),
    block(0) + "\n" + block(101).replace("begin seed 101", "begin seed 101\nbegin seed 101"),
    block(0) + "\n" + block(101) + "\n" + block(101),
    block(101),
    block(0),
    "",
])
def test_values_garbled_or_missing_fail(text):
    with pytest.raises(ValueError):
        bias_seeds.parse_values(text, (101,))


def test_nodes_known_answer():
    text = "\n".join(["n.xbias.nmn1#di = 9.0e-09", "pmid = 3.5e-01", "vbn = 3.7166e-01",
                      "vbp = 2.8896e-01", "vdd#branch = -3.85e-05",
                      "xbias.rfoot = 1.7770e-01", "xbias.tap = 1.75e-01"])
    assert bias_seeds.parse_nodes(text) == pytest.approx(
        {"vbn": 0.37166, "vbp": 0.28896, "xbias.rfoot": 0.1777, "xbias.tap": 0.175})


@pytest.mark.parametrize("text", [
    "vbn = 3.7e-01\nvbp = 2.9e-01",
    "vbn = 3.7e-01\nvbp = nan\nxbias.rfoot = 1.7e-01",
    "",
])
def test_nodes_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        bias_seeds.parse_nodes(text)


# ----------------------------------------------------------------------------
# Seed state and spread
# ----------------------------------------------------------------------------

def test_running_seed():
    readings = {"zero": reading(9.0e-6), "running": reading(9.05e-6)}
    assert bias_seeds.seed_state(readings, 10e-6) == "running"


@pytest.mark.parametrize("zero, running, state", [
    (reading(5.0e-6), reading(5.0e-6), "off its unit"),
    (reading(20e-6), reading(20e-6), "off its unit"),
    (reading(0.1e-6), reading(9.0e-6), "off its unit"),
    (reading(9.0e-6), reading(0.1e-6), "off its unit"),
    (reading(9.0e-6, startup=0.2e-6), reading(9.0e-6), "start-up on"),
    (reading(9.0e-6), reading(9.0e-6, startup=-0.2e-6), "start-up on"),
    (reading(9.0e-6), reading(9.5e-6), "starts disagree"),
    (reading(9.5e-6), reading(9.0e-6), "starts disagree"),
    (None, reading(9.0e-6), "no operating point"),
    (reading(9.0e-6), None, "no operating point"),
])
def test_seed_not_running(zero, running, state):
    assert bias_seeds.seed_state({"zero": zero, "running": running}, 10e-6) == state


@pytest.mark.parametrize("values", [[9e-6, 11e-6], [11e-6, 9e-6]])
def test_spread_known_answer(values):
    figures = bias_seeds.spread(values, "bias_current")
    assert figures["bias_current_mean_ua"] == pytest.approx(10.0)
    assert figures["bias_current_sigma_pct"] == pytest.approx(100 * math.sqrt(2) / 10)
    assert figures["bias_current_min_ua"] == pytest.approx(9.0)
    assert figures["bias_current_max_ua"] == pytest.approx(11.0)


@pytest.mark.parametrize("values", [[10e-6], [], [10e-6, math.nan], [-1e-6, -2e-6]])
def test_spread_refuses(values):
    with pytest.raises(ValueError):
        bias_seeds.spread(values, "bias_current")


def figures_printed(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_report_counts_and_figures(capsys):
    unit = 10e-6
    logs = {
        "zero": {0: reading(unit), 101: reading(9e-6, probe=8e-6), 102: reading(0.2e-6),
                 103: reading(11e-6, startup=1e-6, probe=12e-6)},
        "running": {0: reading(unit), 101: reading(9e-6, probe=8e-6),
                    102: reading(11e-6, probe=14e-6), 103: reading(11e-6, startup=1e-6, probe=12e-6)},
    }
    figures = bias_seeds.report(logs, (101, 102, 103))
    printed = figures_printed(capsys.readouterr().out)
    assert figures["bias_seeds_running"] == 1
    assert printed["bias_seeds_running"] == 1
    assert printed["bias_seeds_total"] == 3
    assert printed["bias_current_mean_ua"] == pytest.approx(31 / 3, abs=1e-4)
    assert printed["bias_current_min_ua"] == pytest.approx(9.0)
    assert printed["bias_current_max_ua"] == pytest.approx(11.0)
    assert printed["bias_probe_mean_ua"] == pytest.approx(34 / 3, abs=1e-4)
    assert printed["bias_probe_min_ua"] == pytest.approx(8.0)


def test_report_refuses_a_nominal_that_is_not_running():
    logs = {"zero": {0: reading(0.1e-6), 101: reading(9e-6)},
            "running": {0: reading(10e-6), 101: reading(9e-6)}}
    with pytest.raises(SimulationError):
        bias_seeds.report(logs, (101,))


def test_report_refuses_a_missing_start():
    with pytest.raises(ValueError):
        bias_seeds.report({"running": {0: reading(10e-6), 101: reading(9e-6)}}, (101,))


# ----------------------------------------------------------------------------
# Devices, decks and corners
# ----------------------------------------------------------------------------

def test_devices_of_the_cell():
    devices = bias_seeds.offset_devices(CELL.read_text())
    assert devices == sorted(devices)
    assert "n.xbias.nmn1" in devices
    assert "n.xbias.nmn7" in devices
    assert all(name.startswith("n.xbias.") for name in devices)


def test_devices_need_the_cell():
    with pytest.raises(ValueError):
        bias_seeds.offset_devices(".subckt other a b\nR1 a b 1k\n.ends other\n")


@dataclass
class Site:
    name: str
    process: str
    vdd: float = 0.7
    header: Path = Path("header.spice")
    netlist: Path = CELL


def test_seeds_deck_offsets_every_device():
    devices = bias_seeds.offset_devices(CELL.read_text())
    start = bias_seeds.zero_start(0.7)
    text = bias_seeds.seeds_deck(Site("tt_0p70v_25c", "tt"), start, devices, (101, 102))
    assert text.count("alter ") == 3 * len(devices)
    assert text.count("\nop\n") == 3
    assert "v(vbn)=0.00000" in text and "v(xbias.rfoot)=0.70000" in text


@pytest.mark.parametrize("process", ["ss", "ff", ""])
def test_run_refuses_other_processes(process, tmp_path):
    with pytest.raises(SimulationError):
        bias_seeds.run(Site(f"{process}_corner", process), tmp_path)
    assert not any(tmp_path.iterdir())
