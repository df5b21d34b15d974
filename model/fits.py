# ============================================================================
# fits.py  Block fits and loop parameters at one corner
# ============================================================================

import math
from dataclasses import dataclass, replace

import numpy as np

from model import logic
from model import loop_model as lm
from model import pll_params
from model import spice
from model.spice import ROOT, SimulationError

FREF          = lm.FREF_HZ
LOOP_N        = 16
WINDOW_NUM    = 17        # usable prediction: 17/6 table steps from vref
WINDOW_DEN    = 6


# ----------------------------------------------------------------------------
# Block benches at this corner
# ----------------------------------------------------------------------------

@dataclass
class Blocks:
    curves: dict           # band -> TanhCurve
    fit_error_hz: float
    A0: float
    Rout: float
    i_unit: float
    vref: float
    vhigh: float


def run_blocks(corner, names=("ring", "ota", "pump")):
    """Runs the ring, OTA and pump decks side by side and returns their figures."""
    jobs = []
    for name in names:
        deck = spice.assemble(corner, ROOT / "benches" / f"{name}.sp")
        jobs.append((name, deck, corner.folder / name))
    logs = spice.run_many(jobs)
    return {name: spice.figures(text) for name, text in logs.items()}


def read_blocks(found):
    ring = found["ring"]
    points = sorted({int(key[2:]) for key in ring if key.startswith("v_")})
    if len(points) < 5:
        raise SimulationError(f"ring bench printed {len(points)} control points")
    volts = np.array(spice.require(ring, [f"v_{i}" for i in points], "ring"))
    curves, worst = {}, 0.0
    for band in range(8):
        ghz = spice.require(ring, [f"f_b{band}_{i}" for i in points], "ring")
        curve, error = lm.fit_tanh(volts, np.array(ghz) * 1e9)
        curves[band] = curve
        worst = max(worst, error)

    blocks = Blocks(curves=curves, fit_error_hz=worst, A0=0, Rout=0, i_unit=0,
                    vref=0, vhigh=0)
    return read_filter_pump(blocks, found)


def read_filter_pump(blocks, found):
    if "ota" in found:
        gain_db, vref, step_mv = spice.require(
            found["ota"], ["gain_db", "vref_v", "vhigh_step_mv"], "ota")
        blocks = replace(blocks, A0=10 ** (gain_db / 20), vref=vref,
                         vhigh=vref + step_mv * 1e-3)
    if "pump" in found:
        i_unit_ua, rout_kohm = spice.require(
            found["pump"], ["i_unit_ua", "rout_kohm"], "pump")
        blocks = replace(blocks, Rout=rout_kohm * 1e3, i_unit=i_unit_ua * 1e-6)
    return blocks


# ----------------------------------------------------------------------------
# Band and trim by the model's own rule
# ----------------------------------------------------------------------------

def gain_table(blocks):
    """Counts of div_clk at N = 16 over 2048 cycles, at vref and vhigh."""
    table = {}
    for band, curve in blocks.curves.items():
        table[band] = tuple(
            math.floor(lm.TABLE_CYCLES * curve.frequency(v) / (lm.TABLE_N * FREF))
            for v in (blocks.vref, blocks.vhigh))
    return table


def choose_band(table, N):
    """Band whose predicted lock voltage lies nearest vref, by the logic's rule.

    The prediction is vref + (T - C_ref) / (C_high - C_ref) table steps, with
    T = 2048 N / 16. The logic accepts at most 17/6 steps either way (vref
    +- 0.17 V at the nominal 60 mV step), and the lower band wins a tie.
    """
    target = lm.TABLE_CYCLES * N // lm.TABLE_N
    best = None
    for band in sorted(table):
        count_ref, count_high = table[band]
        difference = count_high - count_ref
        if difference <= 0:
            continue
        distance = abs(target - count_ref)
        if distance * WINDOW_DEN > difference * WINDOW_NUM:
            continue
        if best is None or distance * best[2] < best[1] * difference:
            best = (band, distance, difference)
    if best is None:
        raise SimulationError(f"no band predicts lock inside the usable range at N = {N}")
    return best[0]


def filter_values(corner):
    """R1, C1, R3, C3 of kbs_lf at this corner."""
    values = spice.subckt_defaults(ROOT / "cells" / "kbs_lf.sp", "kbs_lf")
    return {"r1": values["r1"] * corner.rscale, "c1": values["c1"] * corner.cscale,
            "r3": values["r3"] * corner.rscale, "c3": values["c3"] * corner.cscale}


def loop_parameters(corner, blocks, N, K):
    table = gain_table(blocks)
    band = choose_band(table, N)
    trim = lm.trim_code(K, N, *table[band])
    return band, trim, parameters_for(corner, blocks, N, band, trim)


def parameters_for(corner, blocks, N, band, trim):
    values = filter_values(corner)
    return lm.LoopParameters(
        N=N, Icp=trim * blocks.i_unit,
        R1=values["r1"], C1=values["c1"], R3=values["r3"], C3=values["c3"],
        A0=blocks.A0, Rout=blocks.Rout, vref=blocks.vref,
        curve=blocks.curves[band])


# ----------------------------------------------------------------------------
# Band and trim from the logic
# ----------------------------------------------------------------------------

def write_pll_params(path, corner, blocks):
    """Fitted parameters of this corner for the behavioural PLL of the logic."""
    values = filter_values(corner)
    defaults = lm.LoopParameters()
    pll_params.write(path, blocks.curves, fref=FREF, vdd=corner.vdd,
                     vref=blocks.vref, vhigh=blocks.vhigh, i_unit=blocks.i_unit,
                     r1=values["r1"], c1=values["c1"], r3=values["r3"],
                     c3=values["c3"], a0=blocks.A0, rout=blocks.Rout,
                     t_reset=defaults.t_reset, dn_ratio=defaults.dn_ratio)


def logic_codes(corner, blocks):
    """Bands, trims and lock time of the RTL around the behavioural PLL
    with this corner's fits. A failed logic case fails the bench."""
    params_file = corner.folder / "pll_params.txt"
    write_pll_params(params_file, corner, blocks)
    folder = corner.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        return logic.corner_codes(params_file, folder)
    except logic.LogicError as error:
        raise SimulationError(str(error)) from error


def logic_code(codes, N):
    """(band, trim) that the logic printed for N, checked as codes."""
    found = []
    for name, low, high in (("band", 0, 7), ("trim", lm.TRIM_MIN, lm.TRIM_MAX)):
        key = f"{name}_n{N}"
        if key not in codes:
            raise SimulationError(f"the logic printed no {key}")
        value = codes[key]
        if not (math.isfinite(value) and value == int(value) and low <= value <= high):
            raise SimulationError(f"the logic printed {key} = {value}, "
                                  f"not a code from {low} to {high}")
        found.append(int(value))
    return tuple(found)


def logic_parameters(corner, blocks, codes, N, K):
    """Loop at N with the logic's codes, and a note where the model's own
    rule would choose otherwise."""
    band, trim = logic_code(codes, N)
    own_band, own_trim, _ = loop_parameters(corner, blocks, N, K)
    if (own_band, own_trim) != (band, trim):
        print(f"note: N = {N}: the logic chose band {band} trim {trim}, "
              f"the model's own rule band {own_band} trim {own_trim}")
    return band, trim, parameters_for(corner, blocks, N, band, trim)
