# ============================================================================
# test_loop_seeds.py  Values and figures of the loop seed run
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import loop_model as lm
from model import loop_seeds as ls

CASES = Path(__file__).parent / "cases" / "seeds"

LIMITS = {"bandwidth_mhz": (5.0, 12.0), "peaking_db": (-math.inf, 1.5),
          "floquet": (-math.inf, 0.98)}


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

GOOD = """begin seed 0
step preset
rest_v = 3.5000000000e-01
vref_v = 3.4900000000e-01
step open
vdb(vctrl) = 4.0000000000e+01
end seed 0
begin seed 301
step preset
step open
vdb(vctrl) = 3.8000000000e+01
end seed 301
"""


def test_values_known_answer():
    found = ls.parse_values(GOOD, (0, 301))
    assert found[0]["preset"] == {"rest_v": 0.35, "vref_v": 0.349}
    assert found[0]["open"]["vdb(vctrl)"] == 40.0
    # a step whose analysis failed printed nothing and is left out
    assert "preset" not in found[301]
    assert ls.need(found[301], [("preset", "rest_v")]) is None
    assert ls.need(found[0], [("open", "vdb(vctrl)"), ("preset", "rest_v")]) == [40.0, 0.35]


@pytest.mark.parametrize("text", [
    GOOD.replace("4.0000000000e+01", "4.0000.00e+01"),
    GOOD.replace("4.0000000000e+01", "nan"),
    GOOD.replace("end seed 301\n", ""),
    GOOD.replace("end seed 0\n", "end seed 7\n"),
    "stray line\n" + GOOD,
    GOOD.replace("step preset\nrest_v", "rest_v"),
    GOOD.replace("step open\nvdb(vctrl) = 3.8", "step preset\nvdb(vctrl) = 3.8"),
    GOOD + GOOD.split("begin seed 301")[0],
])
def test_values_garbled_fail(text):
    with pytest.raises(ValueError):
        ls.parse_values(text, (0, 301))


def test_values_missing_seed_fails():
    with pytest.raises(ValueError, match="302"):
        ls.parse_values(GOOD, (0, 301, 302))


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def test_filter_known_answer():
    steps = {"preset": {"rest_v": 0.38, "vref_v": 0.35, "vhigh_v": 0.41,
                        "r_preset_ohm": 120.0},
             "sweep": {"vin_mid": 0.3499}, "open": {"vdb(vctrl)": 40.0}}
    found = ls.filter_figures(steps)
    assert found["ota_offset"] == pytest.approx(0.03)
    assert found["a0"] == pytest.approx(100.0)
    assert (found["vref"], found["vhigh"], found["r_preset"]) == (0.35, 0.41, 120.0)
    for name in ("open", "sweep"):
        lacking = {key: value for key, value in steps.items() if key != name}
        assert ls.filter_figures(lacking) is None


def pump_steps(up, dn, up_slopes, dn_slopes, leak_reading):
    legs = {"points": 3.0}
    for side, currents, slopes in (("up", up, up_slopes), ("dn", dn, dn_slopes)):
        for bit in range(6):
            legs[f"{side}{bit}_a"] = currents[bit]
            legs[f"{side}{bit}_s"] = slopes[bit]
    return {"legs": legs, "leak": {"i(vout)": leak_reading}}


def test_pump_known_answer():
    up = [1e-6 * 2 ** bit for bit in range(6)]
    dn = [1.1e-6 * 2 ** bit for bit in range(6)]
    # code 26 uses legs 1, 3 and 4: 0.1 + 0.3 + 0.6 uS up, 0.2 + 0.4 + 0.4 uS dn
    up_slopes = [5e-6, 0.1e-6, 5e-6, 0.3e-6, 0.6e-6, 5e-6]
    dn_slopes = [5e-6, 0.2e-6, 5e-6, 0.4e-6, 0.4e-6, 5e-6]
    found = ls.pump_figures(pump_steps(up, dn, up_slopes, dn_slopes, -2e-9))
    assert found["up"] == up and found["dn"] == dn
    assert found["rout"] == pytest.approx(1e6)
    # a current out of out into the source reads negative: a sinking leak
    assert found["leak"] == pytest.approx(2e-9)
    assert found["i_unit"] == pytest.approx(1.05e-6)

    # the weaker side decides in either order
    swapped = ls.pump_figures(pump_steps(up, dn, dn_slopes, up_slopes, -2e-9))
    assert swapped["rout"] == pytest.approx(1e6)


def test_pump_missing_leg_or_sweep_is_none():
    steps = pump_steps([1e-6] * 6, [1e-6] * 6, [1e-7] * 6, [1e-7] * 6, 0.0)
    assert ls.pump_figures(steps) is not None
    del steps["legs"]["dn5_a"]
    assert ls.pump_figures(steps) is None
    for points in (None, 1.0):
        steps = pump_steps([1e-6] * 6, [1e-6] * 6, [1e-7] * 6, [1e-7] * 6, 0.0)
        if points is None:
            del steps["legs"]["points"]
        else:
            steps["legs"]["points"] = points
        assert ls.pump_figures(steps) is None


def test_ring_ratio_and_scaled_curves():
    assert ls.ring_ratio({"ring": {"ring_hz": 3.6e9}}, 4.0e9) == pytest.approx(0.9)
    assert ls.ring_ratio({}, 4.0e9) is None
    assert ls.ring_ratio({"ring": {"ring_hz": -1.0}}, 4.0e9) is None
    curves = {0: lm.TanhCurve(4.0e9, 1.0e9, 0.35, 0.1), 1: lm.TanhCurve(3.0e9, 0.8e9, 0.33, 0.12)}
    scaled = ls.scaled_curves(curves, 0.9)
    assert scaled[0].frequency(0.4) == pytest.approx(0.9 * curves[0].frequency(0.4))
    assert scaled[1].voltage(0.9 * 3.1e9) == pytest.approx(curves[1].voltage(3.1e9))


def test_logged_runs_known_answer():
    """Values files of the three decks as ngspice wrote them, nominal and seed 301."""
    pump = ls.parse_values((CASES / "pump.txt").read_text(), (0, 301))
    nominal = ls.pump_figures(pump[0])
    assert nominal["up"][0] == pytest.approx(0.9995e-6, rel=1e-4)
    assert nominal["dn"][5] == pytest.approx(32.009e-6, rel=1e-4)
    assert nominal["i_unit"] == pytest.approx(1.0e-6, rel=1e-3)
    assert nominal["rout"] == pytest.approx(1.239e6, rel=1e-3)
    assert nominal["leak"] == pytest.approx(7.28e-12, rel=1e-2)
    seed = ls.pump_figures(pump[301])
    assert seed["up"][0] == pytest.approx(0.7684e-6, rel=1e-3)
    assert seed["dn"][4] == pytest.approx(13.325e-6, rel=1e-3)

    filtered = ls.parse_values((CASES / "filter.txt").read_text(), (0, 301))
    nominal = ls.filter_figures(filtered[0])
    assert nominal["r_preset"] == pytest.approx(67.69, rel=1e-3)
    assert nominal["a0"] == pytest.approx(2981, rel=1e-3)
    assert abs(nominal["ota_offset"]) < 1e-4
    assert ls.filter_figures(filtered[301])["ota_offset"] == pytest.approx(-0.04380, rel=1e-3)

    ring = ls.parse_values((CASES / "ring.txt").read_text(), (0, 301))
    nominal_hz = ring[0]["ring"]["ring_hz"]
    assert nominal_hz == pytest.approx(4.0251e9, rel=1e-4)
    assert ls.ring_ratio(ring[301], nominal_hz) == pytest.approx(0.97129, rel=1e-4)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

DEVICES = {"xbias": ["n.xbias.a", "n.xbias.b"], "xcp": [f"n.xcp.n{k}" for k in range(40)],
           "xlf": ["n.xlf.a", "n.xlf.b", "n.xlf.c"], "xring": [f"n.xring.n{k}" for k in range(400)]}


def test_offsets_fixed_and_independent():
    first = ls.seed_offsets(DEVICES, 301)
    assert first == ls.seed_offsets(DEVICES, 301)
    assert first != ls.seed_offsets(DEVICES, 302)
    assert all(value == 0 for value in ls.seed_offsets(DEVICES, ls.NOMINAL).values())
    # each cell draws from its own stream
    assert first["n.xbias.a"] != first["n.xcp.n0"]
    grown = dict(DEVICES, xcp=DEVICES["xcp"] + ["n.xcp.zz"])
    again = ls.seed_offsets(grown, 301)
    assert all(again[name] == first[name] for name in DEVICES["xring"] + DEVICES["xlf"])
    ring = np.array([first[name] for name in DEVICES["xring"]])
    assert 0.015 < np.std(ring) < 0.025


def test_alter_lines_by_cell():
    offsets = {"n.xbias.a": 0.01, "n.xcp.n0": -0.02, "n.xring.xst1.n1": 0.005}
    lines = ls.alter_lines(offsets, ("xbias", "xring"))
    assert lines == ["alter n.xbias.a delvtrand = 1.0000000e-02",
                     "alter n.xring.xst1.n1 delvtrand = 5.0000000e-03"]


# ----------------------------------------------------------------------------
# Figures over the seeds
# ----------------------------------------------------------------------------

def loop(bandwidth, peaking=0.8, floquet=0.95, offset=2.0, spur=-80.0, trim=26, vlock=0.38):
    return {"band": 2, "trim": trim, "bandwidth_mhz": bandwidth, "peaking_db": peaking,
            "floquet": floquet, "offset_ps": offset, "spur_dbc": spur, "vlock_v": vlock}


def result(seed, bandwidths=(8.0, 9.0, 10.0), **figures):
    loops = {N: loop(value, **figures) for N, value in zip(ls.N_CHANNELS, bandwidths)}
    return ls.SeedResult(seed, loops=loops)


def test_summary_counts():
    results = [result(1), result(2, (4.0, 9.0, 12.5)), result(3, peaking=1.6),
               result(4, floquet=0.99), ls.SeedResult(5, failure="no lock")]
    found = ls.summary(results, (1, 2, 3, 4, 5), LIMITS)
    assert found["seeds_total"] == 5
    assert found["seeds_cal_fail"] == 1
    assert (found["seeds_bandwidth_ok_n14"], found["seeds_bandwidth_ok_n16"],
            found["seeds_bandwidth_ok_n18"]) == (3, 4, 3)
    assert found["seeds_peaking_ok_n16"] == 3
    assert found["seeds_floquet_ok_n18"] == 3
    assert found["seeds_bandwidth_min_mhz"] == 4.0
    assert (found["seeds_bandwidth_min_seed"], found["seeds_bandwidth_min_n"]) == (2, 14)
    assert (found["seeds_bandwidth_max_mhz"], found["seeds_bandwidth_max_seed"]) == (12.5, 2)


def test_summary_missing_figure_is_a_miss():
    missing = result(2)
    missing.loops[16]["floquet"] = None
    found = ls.summary([result(1), missing], (1, 2), LIMITS)
    assert found["seeds_floquet_ok_n16"] == 1
    assert found["seeds_floquet_ok_n14"] == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_worst_in_both_orders(order):
    pair = [result(7, (6.0, 7.0, 8.0), peaking=1.2, floquet=0.97, offset=-30.0, spur=-60.0,
                   trim=12, vlock=0.30),
            result(9, (9.0, 10.0, 11.0), peaking=0.4, floquet=0.90, offset=20.0, spur=-90.0,
                   trim=40, vlock=0.45)]
    found = ls.summary([pair[k] for k in order], (7, 9), LIMITS)
    assert (found["seeds_bandwidth_min_mhz"], found["seeds_bandwidth_min_seed"]) == (6.0, 7)
    assert (found["seeds_bandwidth_max_mhz"], found["seeds_bandwidth_max_seed"]) == (11.0, 9)
    assert found["seeds_bandwidth_max_n"] == 18
    assert (found["seeds_peaking_max_db"], found["seeds_peaking_max_seed"]) == (1.2, 7)
    assert (found["seeds_floquet_max"], found["seeds_floquet_max_seed"]) == (0.97, 7)
    # the largest offset either way, sign kept
    assert found["seeds_static_offset_max_ps"] == -30.0
    assert found["seeds_static_offset_max_seed"] == 7
    assert (found["seeds_spur_max_dbc"], found["seeds_spur_max_seed"]) == (-60.0, 7)
    assert (found["seeds_trim_min"], found["seeds_trim_max"]) == (12, 40)
    assert (found["seeds_vlock_min_v"], found["seeds_vlock_max_v"]) == (0.30, 0.45)


def test_summary_missing_or_garbled_seed_fails():
    with pytest.raises(ValueError, match="no result for seed 2"):
        ls.summary([result(1)], (1, 2), LIMITS)
    with pytest.raises(ValueError, match="two results"):
        ls.summary([result(1), result(1)], (1,), LIMITS)
    with pytest.raises(ValueError, match="not one of"):
        ls.summary([result(1), result(3)], (1,), LIMITS)
    garbled = result(1)
    garbled.loops[14]["bandwidth_mhz"] = float("nan")
    with pytest.raises(ValueError, match="bandwidth_mhz"):
        ls.summary([garbled], (1,), LIMITS)
    short = result(1)
    del short.loops[18]
    with pytest.raises(ValueError, match="N = 18"):
        ls.summary([short], (1,), LIMITS)
    texty = result(1)
    texty.loops[16]["peaking_db"] = "0.8"
    with pytest.raises(ValueError):
        ls.summary([texty], (1,), LIMITS)


def test_limits_from_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "bandwidth"\nmin = 5\nmax = 12\n'
                    '[[spec]]\nname = "peaking"\nmax = 1.5\n'
                    '[[spec]]\nname = "floquet_trimmed"\nmax = 0.98\n')
    found = ls.read_limits(path)
    assert found["bandwidth_mhz"] == (5, 12)
    assert found["peaking_db"] == (-math.inf, 1.5)
    assert found["floquet"] == (-math.inf, 0.98)
    path.write_text('[[spec]]\nname = "bandwidth"\nmin = 5\nmax = 12\n')
    with pytest.raises(ValueError, match="peaking"):
        ls.read_limits(path)


def test_seed_line_lists_misses():
    text = ls.seed_line(result(4, (4.5, 9.0, 10.0), floquet=0.99), LIMITS)
    assert text.startswith("seed 4:")
    assert "misses bandwidth n14, floquet n14, floquet n16, floquet n18" in text
    failed = ls.seed_line(ls.SeedResult(5, failure="no lock"), LIMITS)
    assert "calibration failed: no lock" in failed


def test_other_process_refused(monkeypatch, tmp_path, capsys):
    for key, value in (("SIGNOFF_CORNER", "ss_0p665v_105c"), ("SIGNOFF_PROCESS", "ss"),
                       ("SIGNOFF_VDD", "0.665"), ("SIGNOFF_HEADER", str(tmp_path / "h")),
                       ("SIGNOFF_NETLIST", str(tmp_path / "n")), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(key, value)
    assert ls.main() == 1
    assert "tt only" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Sampled loop figures
# ----------------------------------------------------------------------------

def test_sampled_edge_known_answer():
    f = np.linspace(1e3, 125e6, 2001)
    first_order = 1 / np.sqrt(1 + (f / 8e6) ** 2)
    assert ls.sampled_edge_mhz(f, first_order) == pytest.approx(8.0, abs=1e-3)
    assert ls.sampled_peak_db(first_order) == 0.0
    assert ls.sampled_edge_mhz(f, np.ones_like(f)) is None
    assert ls.sampled_edge_mhz(f, 0.5 * np.ones_like(f)) is None
    peaked = 1.2 * first_order
    assert ls.sampled_peak_db(peaked) == pytest.approx(20 * math.log10(1.2), abs=1e-3)


def test_loop_figures_match_the_model():
    curve = lm.TanhCurve(4.0e9, 1.0e9, 0.35, 0.12)
    params = lm.LoopParameters(N=16, Icp=15e-6, dn_ratio=0.7, curve=curve, A0=2000.0,
                               Rout=2e6, ota_offset=0.01)
    found = ls.loop_figures(params)
    assert found["bandwidth_mhz"] == pytest.approx(lm.sampled_bandwidth_mhz(params), rel=1e-3)
    assert found["peaking_db"] == pytest.approx(lm.sampled_peaking_db(params), abs=1e-3)
    assert found["floquet"] == pytest.approx(lm.floquet_trimmed(params))
    assert found["vlock_v"] == pytest.approx(params.v_lock)
    # dn the weaker side and varying: the bandwidth follows dn, not up
    assert found["bandwidth_mhz"] < 0.85 * lm.bandwidth_mhz(params)


# ----------------------------------------------------------------------------
# Seed blocks of the decks
# ----------------------------------------------------------------------------

def test_blocks_alter_their_own_cells():
    offsets = ls.seed_offsets(DEVICES, 301)
    pump = ls.pump_block(301, offsets, 0.7, 0.35, 0.33)
    altered = [line.split()[1] for line in pump if line.startswith("alter n.")]
    assert altered == DEVICES["xbias"] + DEVICES["xcp"]
    assert sum(line.startswith("dc vout 0.310000 0.350000") for line in pump) == 1
    assert pump[-1] == "echo end seed 301 >> values.txt"
    filtered = ls.filter_block(301, offsets, 0.7)
    altered = [line.split()[1] for line in filtered if line.startswith("alter n.")]
    assert altered == DEVICES["xbias"] + DEVICES["xlf"]
    # the bias takes the same offsets in both decks
    assert [line for line in pump if ".xbias." in line] == \
        [line for line in filtered if ".xbias." in line]
    ring = ls.ring_block(301, offsets, 0.7)
    assert [line.split()[1] for line in ring if line.startswith("alter n.")] == DEVICES["xring"]


def test_ring_netlist_band_bits():
    text = ls.ring_netlist(6, 0.3512)
    assert "Vctrl  vctrl 0 0.351200" in text
    assert "Vb0    b0    0 {0*vdd}" in text
    assert "Vb1    b1    0 {1*vdd}" in text
    assert "Vb2    b2    0 {1*vdd}" in text
