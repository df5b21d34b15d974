# ============================================================================
# test_pump_seeds.py  Parsing and figures of the pump seed study
# ============================================================================

import math

import numpy as np
import pytest

from model import pump_seeds as ps

UP = [1.0e-6, 2.0e-6, 4.0e-6, 8.0e-6, 16.0e-6, 32.0e-6]
DN = [1.1e-6, 2.2e-6, 4.4e-6, 8.8e-6, 17.6e-6, 35.2e-6]


def block(key, up=UP, dn=DN, code=(26.0e-6, 28.6e-6, -0.012), legs=True, codes=True):
    lines = [f"begin seed {key}", "op legs"]
    if legs:
        lines += [f"@n.xcp.nmnk{b}[ids] = {value:.6e}" for b, value in enumerate(up)]
        lines += [f"@n.xcp.nmpk{b}[ids] = {-value:.6e}" for b, value in enumerate(dn)]
    lines.append("op code")
    if codes:
        lines += [f"@n.xcp.nmnso[ids] = {code[0]:.6e}", f"@n.xcp.nmpso[ids] = {-code[1]:.6e}",
                  f"v(xcp.dump)-v(out) = {code[2]:.6e}"]
    lines.append(f"end seed {key}")
    return "\n".join(lines)


def seed(up=UP, dn=DN, up_code=26e-6, dn_code=26e-6, dump=0.0):
    return {"up": list(up), "dn": list(dn), "up_code": up_code, "dn_code": dn_code,
            "dump": dump}


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

def test_parse_known_answer():
    found = ps.parse_values(block(0) + "\n" + block(301, code=(13e-6, 52e-6, 0.03)), [0, 301])
    assert found[0]["up"] == pytest.approx(UP)
    assert found[0]["dn"] == pytest.approx(DN)
    assert found[0]["dn_code"] == pytest.approx(28.6e-6)
    assert found[301]["up_code"] == pytest.approx(13e-6)
    assert found[301]["dn_code"] == pytest.approx(52e-6)
    assert found[0]["dump"] == pytest.approx(-0.012)
    assert found[301]["dump"] == pytest.approx(0.03)


def test_parse_failed_operating_point_is_none():
    found = ps.parse_values(block(0) + "\n" + block(302, legs=False), [0, 302])
    assert found[302] is None
    assert found[0] is not None


@pytest.mark.parametrize("text", [
    block(0).replace("2.000000e-06", "2.0x-06"),
    block(0).replace("2.000000e-06", "nan"),
    block(0).replace("@n.xcp.nmnk3[ids] = 8.000000e-06\n", ""),
    block(0).replace("end seed 0", ""),
    block(0).replace("end seed 0", "end seed 1"),
    "stray line\n" + block(0),
    block(0) + "\n" + block(0),
    block(0).replace("op code\n", ""),
    block(0).replace("v(xcp.dump)-v(out)", "v(xcp.fout)"),
    block(0).replace("op code\n", "op legs\n"),
])
def test_parse_garbled_fails(text):
    with pytest.raises(ValueError):
        ps.parse_values(text, [0])


def test_parse_missing_seed_fails():
    with pytest.raises(ValueError, match="301"):
        ps.parse_values(block(0), [0, 301])


def test_parse_empty_fails():
    with pytest.raises(ValueError):
        ps.parse_values("", [0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_binary_departure_known_answer():
    assert ps.binary_departure(UP) == pytest.approx(0.0, abs=1e-12)
    legs = np.array(UP)
    legs[0] = 2.0e-6
    # sum 64 uA: leg 0 holds 2/64 against 1/63, the others 63/64 of their share
    assert ps.binary_departure(legs) == pytest.approx(2 / 64 * 63 - 1)
    legs = np.array(UP)
    legs[5] = 16.0e-6
    # sum 47 uA: legs 0 to 4 hold 63/47 of their share, leg 5 only 0.67
    assert ps.binary_departure(legs) == pytest.approx(63 / 47 - 1)


def test_smallest_step_known_answer():
    assert ps.smallest_step_lsb(UP) == pytest.approx(1.0)
    legs = np.array(UP)
    legs[5] = 28.0e-6
    # code 31 to 32 steps by 28 - 31 uA, the mean step is 59/63 uA
    assert ps.smallest_step_lsb(legs) == pytest.approx(-3.0 / (59.0 / 63))


@pytest.mark.parametrize("legs", [UP[:5], [math.nan] * 6, [0.0] * 6])
def test_leg_figures_refuse_bad_legs(legs):
    with pytest.raises(ValueError):
        ps.binary_departure(legs)
    with pytest.raises(ValueError):
        ps.smallest_step_lsb(legs)


@pytest.mark.parametrize("order", [(0.5, 2.0), (2.0, 0.5)])
def test_spread_ratios_both_orders(order):
    nominal = seed()
    found = {0: nominal,
             1: seed(up_code=26e-6 * order[0], dn_code=26e-6, dump=0.01 * order[0]),
             2: seed(up_code=26e-6 * order[1], dn_code=26e-6, dump=-0.01 * order[1]),
             3: None}
    figures = ps.spread(found, nominal, [1, 2, 3])
    assert figures["updn_ratio_min"] == pytest.approx(0.5)
    assert figures["updn_ratio_max"] == pytest.approx(2.0)
    assert figures["up_code_min"] == pytest.approx(0.5)
    assert figures["up_code_max"] == pytest.approx(2.0)
    assert figures["up_code_mean"] == pytest.approx(1.25)
    assert figures["up_code_sigma_pct"] == pytest.approx(100 * np.std([0.5, 2.0], ddof=1))
    assert figures["dn_code_sigma_pct"] == pytest.approx(0.0)
    assert figures["dump_offset_max_mv"] == pytest.approx(20.0)
    assert figures["seeds_solved"] == 2


def test_spread_counts_out_of_order_seeds():
    low = list(UP)
    low[5] = 28.0e-6
    nominal = seed()
    found = {0: nominal, 1: seed(), 2: seed(dn=low)}
    figures = ps.spread(found, nominal, [1, 2])
    assert figures["seeds_out_of_order"] == 1
    assert figures["step_min_lsb"] == pytest.approx(-3.0 / (59.0 / 63))
    assert figures["leg_departure_max_pct"] == pytest.approx(100 * (63 / 59 - 1))


def test_spread_needs_two_seeds():
    nominal = seed()
    with pytest.raises(ValueError):
        ps.spread({0: nominal, 1: seed(), 2: None}, nominal, [1, 2])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_refuses_unknown_device():
    corner = ps.Site("tt", "tt", 0.7, 25.0)
    lines = {name: 0.3 for name in ps.LINES}
    with pytest.raises(ValueError, match="nmzz9"):
        ps.seeds_deck(corner, {1: {"nmzz9": 0.02}}, lines)


def test_deck_offsets_every_device_of_each_seed():
    corner = ps.Site("tt", "tt", 0.7, 25.0)
    lines = {name: 0.3 for name in ps.LINES}
    devices = ps.offset_devices()
    text = ps.seeds_deck(corner, {0: {}, 1: {"nmnk0": 0.02}}, lines)
    alters = [line for line in text.splitlines() if line.startswith("alter n.")]
    assert len(alters) == 2 * len(devices)
    assert "alter n.xcp.nmnk0 delvtrand = 2.0000000e-02" in alters
    assert text.count("echo begin seed") == 2
