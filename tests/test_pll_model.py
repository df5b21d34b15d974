# ============================================================================
# test_pll_model.py  Behavioural PLL against the loop model
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import pll_params
from model.loop_model import TanhCurve, Transient, filter_coefficients

ROOT    = Path(__file__).resolve().parents[1]
MODEL   = ROOT / "tb" / "kbs_pll_model.sv"
CHECK   = ROOT / "tb" / "kbs_pll_check_tb.sv"
CASE    = ROOT / "tests" / "cases" / "pll_hand.txt"

FREF          = 250e6
PERIOD_PS     = 1e12 / FREF
WINDOW        = 2048
CLOSED_BAND   = 5
CLOSED_TRIM   = 43
START_SHARE   = 0.1        # first divider edge after the reference edge
CLOSED_EDGES  = 40

SIGN_SWAP = """\
Deliberate test bug: the pump's sign is swapped, so UP lowers vctrl.
-    i_pump  = (dn ? i_dn : 0.0) - (up ? i_up : 0.0) - (active ? leak : 0.0);
+    i_pump  = (up ? i_up : 0.0) - (dn ? i_dn : 0.0) - (active ? leak : 0.0);
"""


# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------

def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def verilator_build(folder, model):
    require("verilator")
    command = ["verilator", "--binary", "--timing", "-j", "2", "-CFLAGS", "-O0",
               "--top-module", "kbs_pll_check_tb", "-Mdir", str(folder),
               str(model), str(CHECK), "-o", "check"]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return [str(folder / "check")]


def icarus_build(folder, model):
    require("iverilog")
    require("vvp")
    image = folder / "check.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model), str(CHECK)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ["vvp", "-n", str(image)]


def apply_patch(source, patch, folder):
    """Copy of source with the patch's removed lines replaced by its added lines."""
    lines = patch.splitlines()
    assert lines[0].startswith("Deliberate test bug")
    removed = "\n".join(line[1:] for line in lines[1:] if line.startswith("-"))
    added = "\n".join(line[1:] for line in lines[1:] if line.startswith("+"))
    text = source.read_text()
    assert text.count(removed) == 1, "patch does not apply"
    copy = folder / source.name
    copy.write_text(text.replace(removed, added))
    return copy


@pytest.fixture(scope="session")
def check(tmp_path_factory):
    return verilator_build(tmp_path_factory.mktemp("pll_model"), MODEL)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line.strip())
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def simulate(command, params=CASE, cycles=100, **controls):
    """Runs the check top; the run must reach its last reference edge."""
    arguments = command + [f"+params={params}", f"+cycles={cycles}"]
    arguments += [f"+{name}={value}" for name, value in controls.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    found = figures(result.stdout)
    end_ps = ((cycles - 0.5) * PERIOD_PS + 1.0)
    assert found.get("end_ps") == [pytest.approx(end_ps, abs=1e-3)], "run did not reach its end"
    return found


def one(found, name):
    assert len(found.get(name, [])) == 1, f"no single {name}"
    return found[name][0]


def band_hz(band, vsel=0):
    curves, settings = pll_params.read(CASE)
    return curves[band].frequency(settings["vhigh" if vsel else "vref"])


# ----------------------------------------------------------------------------
# Held loop: counts at vref and vhigh
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [2, 6])
def test_held_count_at_vref_and_vhigh(check, band):
    counts = []
    for vsel in (0, 1):
        found = simulate(check, cycles=64 + WINDOW + 2, preset=1, pfd_en=0, cp_en=0,
                         band=band, msel=1, vsel=vsel, window_start=64, window=WINDOW)
        expected = math.floor(WINDOW * band_hz(band, vsel) / (16 * FREF))
        counts.append(one(found, "window_count"))
        assert abs(counts[-1] - expected) <= 1
    # counts far apart, so a swapped vsel cannot pass
    assert counts[1] - counts[0] > 100


def test_new_msel_loads_at_the_next_divider_edge(check):
    found = simulate(check, cycles=40, preset=1, pfd_en=0, cp_en=0, band=5, msel=1,
                     msel_cycle=20, msel_next=2, edges=40)
    edges = np.array(found["div_edge_ps"])
    cycle_ps = 1e12 / band_hz(5)
    written = (20 - 0.5) * PERIOD_PS
    first = int(np.argmax(edges > written))
    gaps = np.diff(edges) / cycle_ps
    assert gaps[:first] == pytest.approx(16, abs=1e-3)
    assert gaps[first:] == pytest.approx(18, abs=1e-3)
    assert one(found, "illegal_msel") == 0


def test_illegal_msel_keeps_the_modulus(check):
    found = simulate(check, cycles=64 + 256 + 2, preset=1, pfd_en=0, cp_en=0, band=5,
                     msel=3, window_start=64, window=256)
    expected = math.floor(256 * band_hz(5) / (16 * FREF))
    assert abs(one(found, "window_count") - expected) <= 1
    assert one(found, "illegal_msel") == one(found, "divider_edges") > 0


def test_frequency_scale_moves_the_count(check):
    found = simulate(check, cycles=64 + WINDOW + 2, preset=1, pfd_en=0, cp_en=0, band=5,
                     msel=1, window_start=64, window=WINDOW, freq_scale=1.01)
    expected = math.floor(WINDOW * 1.01 * band_hz(5) / (16 * FREF))
    assert abs(one(found, "window_count") - expected) <= 1
    assert one(found, "frequency_hz") == pytest.approx(1.01 * band_hz(5), rel=1e-12)


# ----------------------------------------------------------------------------
# Closed loop against the loop model
# ----------------------------------------------------------------------------

def python_errors(params_path):
    curves, settings = pll_params.read(params_path)
    p = pll_params.loop_parameters(curves, settings, CLOSED_BAND, CLOSED_TRIM, 16)
    run = Transient(p, [0.0, 0.0, -p.N * START_SHARE]).run(CLOSED_EDGES + 1)
    return np.array([(run.divider_edges[k] - run.ref_edges[k]) * 1e12
                     for k in range(CLOSED_EDGES)])


def model_errors(command, params_path):
    """Divider minus reference edge of each cycle, and the model's own figure."""
    found = simulate(command, params=params_path, cycles=CLOSED_EDGES + 4,
                     band=CLOSED_BAND, trim=CLOSED_TRIM, msel=1,
                     start_phase=0.5 + START_SHARE, edges=CLOSED_EDGES)
    divider = np.array(found.get("div_edge_ps", []))
    reference = np.array(found.get("ref_edge_ps", []))
    edges = min(divider.size, reference.size)
    return divider[:edges] - reference[:edges], np.array(found.get("error_ps", []))[:edges]


def worst_gap(model, python, edges=CLOSED_EDGES):
    """Largest gap over the first edges as a share of the tolerance, inf when short."""
    if model.size < edges:
        return math.inf
    tolerance = max(0.5, 0.01 * START_SHARE * PERIOD_PS)
    return float(np.max(np.abs(model[:edges] - python[:edges]))) / tolerance


@pytest.fixture(scope="module")
def written_case(tmp_path_factory):
    # the Python writer feeds both models, so the reader and writer agree
    path = tmp_path_factory.mktemp("pll_case") / "pll_written.txt"
    curves, settings = pll_params.read(CASE)
    pll_params.write(path, curves, **settings)
    return path


def test_closed_loop_matches_loop_model(check, written_case):
    python = python_errors(written_case)
    assert python[0] == pytest.approx(START_SHARE * PERIOD_PS, rel=0.2)
    model, reported = model_errors(check, written_case)
    assert worst_gap(model, python) <= 1.0
    # the model's own last_error_ps, and the 1 fs time grid of the edges
    assert reported == pytest.approx(model, abs=2e-3)


# A second Verilator build costs about 30 CPU seconds, so the copy with the
# planted bug runs in Icarus, beside the unchanged model in Icarus.
def test_closed_loop_matches_in_icarus(tmp_path, written_case):
    command = icarus_build(tmp_path, MODEL)
    model, _ = model_errors(command, written_case)
    assert worst_gap(model, python_errors(written_case)) <= 1.0


def test_swapped_pump_sign_fails_the_comparison(tmp_path, written_case):
    command = icarus_build(tmp_path, apply_patch(MODEL, SIGN_SWAP, tmp_path))
    model, _ = model_errors(command, written_case)
    python = python_errors(written_case)
    assert worst_gap(model, python, edges=4) > 1.0
    assert worst_gap(model, python) > 1.0


def test_band_short_of_target_slips(check):
    # the ceiling holds the oscillator 0.2% under N fref whatever vctrl does
    found = simulate(check, cycles=2000, band=5, trim=CLOSED_TRIM, msel=1,
                     freq_ceiling_hz=0.998 * 16 * FREF)
    assert one(found, "frequency_hz") == 0.998 * 16 * FREF
    assert one(found, "slips") == pytest.approx(0.002 * 2000, abs=1)
    assert one(found, "vctrl_end_v") == pytest.approx(0.7, abs=1e-6)


def test_vctrl_clips_at_ground_and_recovers_without_windup(check):
    # band 0 runs above N fref even at 0 V, then band 5 locks near vref
    stuck = dict(band=0, trim=CLOSED_TRIM, msel=1, watch_start=100, band_cycle=500,
                 band_next=5)
    found = simulate(check, cycles=499, **stuck)
    assert one(found, "vctrl_min_v") == 0.0
    assert one(found, "vctrl_max_v") < 0.05
    found = simulate(check, cycles=560, **stuck)
    assert one(found, "vctrl_end_v") > 0.25


# ----------------------------------------------------------------------------
# Pump current under preset
# ----------------------------------------------------------------------------

def test_pump_moves_vctrl_under_preset_unless_pfd_is_off(check):
    curves, settings = pll_params.read(CASE)
    p = pll_params.loop_parameters(curves, settings, 5, 63, 16)
    _, _, g = filter_coefficients(p)
    expected = g * p.R1 * p.Icp
    slow = dict(cycles=300, watch_start=50, preset=1, cp_en=1, trim=63, band=5,
                msel=1, freq_ceiling_hz=0.9 * 16 * FREF)

    found = simulate(check, pfd_en=1, **slow)
    assert one(found, "divider_edges") / one(found, "ref_edges") == pytest.approx(0.9, abs=0.01)
    assert one(found, "vctrl_max_v") - settings["vref"] == pytest.approx(expected, rel=0.2)
    assert one(found, "vctrl_min_v") > settings["vref"] - 1e-3

    found = simulate(check, pfd_en=0, **slow)
    assert abs(one(found, "vctrl_max_v") - settings["vref"]) <= 1e-3
    assert abs(one(found, "vctrl_min_v") - settings["vref"]) <= 1e-3


# ----------------------------------------------------------------------------
# Forced pump with one PFD input blocked
# ----------------------------------------------------------------------------

UP_LEGS = (1.1e-6, 2.0e-6, 3.7e-6, 8.4e-6, 15.0e-6, 33.0e-6)
DN_LEGS = (0.6e-6, 1.9e-6, 6.1e-6, 7.5e-6, 25.0e-6, 30.0e-6)
LEAK_A, OFFSET_V, R_PRESET = 1.5e-6, -0.02, 1.3e3


def legs_case(folder):
    """Parameter file with the legs above, and the preset path's gain in V/A."""
    curves, settings = pll_params.read(CASE)
    path = folder / "pll_legs.txt"
    pll_params.write(path, curves, up_legs=UP_LEGS, dn_legs=DN_LEGS, leak_a=LEAK_A,
                     ota_offset_v=OFFSET_V, r_preset=R_PRESET, **settings)
    a0, rout, r1 = settings["a0"], settings["rout"], settings["r1"]
    g = 1.0 / ((1.0 + 1.0 / a0) * (1.0 + r1 / ((a0 + 1.0) * rout)))
    return path, settings, g * (r1 + R_PRESET)


@pytest.mark.parametrize("blocked, sign", [("fb_en", 1.0), ("ref_en", -1.0)])
def test_forced_pump_sums_its_legs(check, tmp_path, blocked, sign):
    # trim 21 switches legs 0, 2 and 4: up 19.8 uA, dn 31.7 uA
    path, settings, gain = legs_case(tmp_path)
    current = sum(UP_LEGS[bit] if sign > 0 else DN_LEGS[bit] for bit in (0, 2, 4))
    expected = settings["vref"] + OFFSET_V + gain * (sign * current + LEAK_A)
    found = simulate(check, params=path, cycles=400, watch_start=50, preset=1, pfd_en=1,
                     cp_en=1, trim=21, band=5, msel=1, **{blocked: 0})
    assert one(found, "vctrl_end_v") == pytest.approx(expected, abs=2e-3)


def test_pump_off_leaves_the_offset_and_leak(check, tmp_path):
    path, settings, gain = legs_case(tmp_path)
    expected = settings["vref"] + OFFSET_V + gain * LEAK_A
    found = simulate(check, params=path, cycles=400, watch_start=50, preset=1, pfd_en=0,
                     cp_en=0, trim=21, band=5, msel=1)
    assert one(found, "vctrl_end_v") == pytest.approx(expected, abs=2e-3)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def edited_case(folder, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1
    path = folder / "pll_edited.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("band7_vs    0.3\n", "", "band7_vs"),
    ("r1          4.7e3", "r1          4.7k", "4.7k"),
    ("c1          30e-12", "c1          30e-12 30e-12", "not 'name value'"),
    ("vhigh       0.41", "vhigh", "not 'name value'"),
    ("a0          1900", "a0          1e999", "a0"),
    ("dn_ratio    1.0", "dn_ratio    nan", "nan"),
    ("rout        500e3", "rout_ohm    500e3", "rout_ohm"),
    ("dn_ratio    1.0", "dn_ratio    1.0\nup_leg3     -1e-6", "must not be negative"),
    ("dn_ratio    1.0", "dn_ratio    1.0\nr_preset    -10", "r_preset"),
])
def test_bad_parameter_file_stops_the_model(check, tmp_path, old, new, message):
    path = edited_case(tmp_path, old, new)
    result = subprocess.run(check + [f"+params={path}", "+cycles=10"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or "fatal" in output.lower()
    assert "end_ps" not in output
    assert message in output


def test_missing_parameter_file_stops_the_model(check, tmp_path):
    result = subprocess.run(check + [f"+params={tmp_path / 'none.txt'}", "+cycles=10"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "end_ps" not in result.stdout


# ----------------------------------------------------------------------------
# pll_params
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    curves, settings = pll_params.read(CASE)
    assert curves[5] == TanhCurve(4.05e9, 1.2e9, 0.35, 0.3)
    assert settings["i_unit"] == 1e-6 and settings["t_reset"] == 40e-12
    odd = {band: TanhCurve(3.1e9 + band * 0.123456789e9, 0.7e9 + band, 0.3 + band / 7, 0.25)
           for band in range(8)}
    settings = dict(settings, r1=4.7e3 / 3, dn_ratio=1.0 + 1e-9)
    pll_params.write(tmp_path / "a.txt", odd, **settings)
    curves_back, settings_back = pll_params.read(tmp_path / "a.txt")
    assert curves_back == odd
    assert settings_back == settings


def test_writer_refuses_a_missing_band_or_value(tmp_path):
    curves, settings = pll_params.read(CASE)
    partial = {band: curve for band, curve in curves.items() if band != 7}
    with pytest.raises(ValueError, match="band 7"):
        pll_params.write(tmp_path / "a.txt", partial, **settings)
    with pytest.raises(ValueError, match="c3"):
        pll_params.write(tmp_path / "a.txt", curves, **dict(settings, c3=math.nan))
    with pytest.raises(ValueError, match="vdd"):
        pll_params.write(tmp_path / "a.txt", curves, **dict(settings, vdd=None))
    with pytest.raises(TypeError):
        pll_params.write(tmp_path / "a.txt", curves, **{k: v for k, v in settings.items()
                                                         if k != "rout"})


@pytest.mark.parametrize("old, new, message", [
    ("band3_f0    4.65e9\n", "", "band3_f0"),
    ("r3          1.5e3", "r3          1.5e3x", "not a number"),
    ("c3          1.5e-12", "c3          inf", "not a number"),
    ("a0          1900", "a0          1e999", "not finite"),
    ("vdd         0.7", "vdd         0.7\nvdd         0.7", "repeats"),
    ("vref        0.35", "vref", "not 'name value'"),
])
def test_reader_refuses_a_garbled_file(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        pll_params.read(edited_case(tmp_path, old, new))
