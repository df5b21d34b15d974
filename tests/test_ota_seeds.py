# ============================================================================
# test_ota_seeds.py  Known-answer tests of the OTA seed run's parsing
# ============================================================================

import math

import numpy as np
import pytest

from model import ota_seeds as ots

VDD    = 0.7
LEVELS = ots.targets(VDD)


def block(seed, offset=0.0123, gains=(66.5, 61.25, 58.75), outs=None, skip=()):
    outs = outs or LEVELS
    lines = [f"begin seed {seed}"]
    for index, name in enumerate(ots.LEVELS):
        values = {"out_v": f"{outs[name]:.6e}", "offset_v": f"{offset + 1e-4 * index:.6e}",
                  "gain_db": f"{gains[index]:.6e}"}
        for kind, value in values.items():
            key = f"{name}_{kind}"
            lines.append(f"{key} = " + ("" if key in skip else value))
    lines.append(f"end seed {seed}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Levels and deck
# ----------------------------------------------------------------------------

def test_levels_of_the_rows():
    assert LEVELS == pytest.approx({"mid": 0.35, "low": 0.18, "high": 0.52})


def test_seed_block_sets_every_device_and_each_level():
    lines = ots.seed_block(301, VDD, {"nmn_in1": 0.01, "nmp_ld1": 0.0}, {"nmn1": -0.02})
    assert "alter n.xlf.nmn_in1 delvtrand = 1.0000000e-02" in lines
    assert "alter n.xlf.nmp_ld1 delvtrand = 0.0000000e+00" in lines
    assert "alter n.xbias.nmn1 delvtrand = -2.0000000e-02" in lines
    text = "\n".join(lines)
    for name, target in LEVELS.items():
        assert f"let const.shift = inlevel - {target:.6f}" in text
        assert f'echo "{name}_gain_db = $&gain" >> {ots.VALUES}' in text
    assert text.index("begin seed 301") < text.index("end seed 301")


def test_device_offsets_follow_the_name_not_the_list():
    first = ots.device_offsets(["nmn_in1", "nmn_in2"], 301)
    more = ots.device_offsets(["nmn_aaa", "nmn_in1", "nmn_in2", "nmp_zzz"], 301)
    assert more["nmn_in1"] == first["nmn_in1"] and more["nmn_in2"] == first["nmn_in2"]
    assert first["nmn_in1"] != first["nmn_in2"]
    assert ots.device_offsets(["nmn_in1"], 302)["nmn_in1"] != first["nmn_in1"]
    draws = [value for seed in range(200) for value in
             ots.device_offsets([f"n{index}" for index in range(50)], seed).values()]
    assert abs(float(np.std(draws)) - 0.02) < 0.001
    assert abs(float(np.mean(draws))) < 0.001


def test_full_offsets_fills_zeros_and_refuses_unknown_devices():
    assert ots.full_offsets(["nmn_a", "nmn_b"], {"nmn_b": 0.02}, "kbs_lf") == {"nmn_a": 0.0, "nmn_b": 0.02}
    with pytest.raises(ValueError, match="no device nmn_c"):
        ots.full_offsets(["nmn_a"], {"nmn_c": 0.02}, "kbs_lf")
    with pytest.raises(ValueError, match="not finite"):
        ots.full_offsets(["nmn_a"], {"nmn_a": math.nan}, "kbs_lf")


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

def test_known_answer():
    text = block(0, offset=-0.0004) + "\n" + block(301)
    found = ots.parse_values(text, (0, 301), LEVELS)
    assert found[301].offset_mv == pytest.approx(12.3)
    assert found[0].offset_mv == pytest.approx(-0.4)
    assert (found[301].gain_mid_db, found[301].gain_low_db, found[301].gain_high_db) == \
        pytest.approx((66.5, 61.25, 58.75))
    assert not found[301].failure


def test_failed_analysis_marks_its_seed_only():
    text = block(301, skip=("low_out_v",)) + "\n" + block(302)
    found = ots.parse_values(text, (301, 302), LEVELS)
    assert found[301].failure == "no low_out_v value"
    assert math.isnan(found[301].offset_mv)
    assert not found[302].failure


def test_output_off_its_level_is_a_failure():
    outs = dict(LEVELS, high=LEVELS["high"] - 0.01)
    found = ots.parse_values(block(301, outs=outs), (301,), LEVELS)
    assert "not at its high level 0.5200 V" in found[301].failure


@pytest.mark.parametrize("text, message", [
    (block(301).replace("6.650000e+01", "6.65e+01x"), "seed 301"),
    (block(301).replace("6.650000e+01", "nan"), "seed 301"),
    (block(301).replace("mid_gain_db", "mid_gain"), "unknown line"),
    (block(301).replace("end seed 301", ""), "no end"),
    ("mid_out_v = 0.35\n" + block(301), "outside any seed"),
    (block(301) + "\n" + block(301), "printed twice"),
    (block(301).replace("low_out_v = 1.800000e-01", "low_out_v = 1.800000e-01\nlow_out_v = 0.18"),
     "printed twice"),
    (block(301).replace("end seed 301", "end seed 302"), "without its begin"),
    (block(302), "no block for seed 301"),
    ("", "no block for seed 301"),
])
def test_garbled_or_missing_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        ots.parse_values(text, (301,), LEVELS)


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def seed(offset, mid, low, high, failure=""):
    return ots.Seed(offset, mid, low, high, failure)


def test_spread_known_answer():
    found = ots.spread({1: seed(-10.0, 60.0, 55.0, 50.0), 2: seed(30.0, 62.0, 54.0, 52.0),
                        3: seed(10.0, 61.0, 56.0, 40.0)})
    assert found["offset_mean_mv"] == pytest.approx(10.0)
    assert found["offset_sigma_mv"] == pytest.approx(20.0)
    assert (found["offset_min_mv"], found["offset_max_mv"]) == (-10.0, 30.0)
    assert (found["gain_mid_worst_db"], found["gain_mid_worst_seed"]) == (60.0, 1)
    assert (found["gain_low_worst_db"], found["gain_low_worst_seed"]) == (54.0, 2)
    assert (found["gain_high_worst_db"], found["gain_high_worst_seed"]) == (40.0, 3)


def test_spread_picks_the_lowest_gain_in_either_order():
    low, high = seed(0.0, 40.0, 41.0, 42.0), seed(5.0, 60.0, 61.0, 62.0)
    for results in ({7: low, 8: high}, {8: high, 7: low}):
        found = ots.spread(results)
        assert (found["gain_high_worst_db"], found["gain_high_worst_seed"]) == (42.0, 7)


def test_spread_leaves_out_failed_seeds_and_needs_two():
    results = {1: seed(0.0, 60.0, 55.0, 50.0), 2: seed(math.nan, math.nan, math.nan, math.nan, "no op"),
               3: seed(4.0, 61.0, 56.0, 51.0)}
    assert ots.spread(results)["offset_mean_mv"] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="1 seeds solved"):
        ots.spread({1: results[1], 2: results[2]})
