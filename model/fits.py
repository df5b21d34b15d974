# ============================================================================
# fits.py  Block fits and loop parameters at one corner
# ============================================================================

import math
import re
import time
from dataclasses import dataclass, replace
from pathlib import Path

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
BLOCK_RUNS    = 2         # block benches at once

UP_LEGS       = tuple(f"up_leg{bit}_ua" for bit in range(lm.TRIM_BITS))
DN_LEGS       = tuple(f"dn_leg{bit}_ua" for bit in range(lm.TRIM_BITS))
CHECKED       = UP_LEGS + DN_LEGS + ("r_preset_ohm",)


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
    legs: lm.PumpLegs = None
    r_preset: float = 0.0

    @property
    def pump(self):
        """Pump legs, binary from the unit where the bench printed none."""
        return self.legs or lm.PumpLegs.binary(self.i_unit)


def block_figures(text):
    """Figures of one block log. A leg or preset line whose value does not
    parse is kept as NaN, so that it fails instead of looking absent."""
    found = spice.figures(text)
    for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=(.*)$", text, re.MULTILINE):
        if match.group(1) in CHECKED and match.group(1) not in found:
            found[match.group(1)] = math.nan
    return found


def run_blocks(corner, names=("ring", "ota", "pump")):
    """Runs the ring, OTA and pump decks, at most BLOCK_RUNS at a time, and
    returns their figures. A failed run stops the others that are still going."""
    pending = [(name, spice.assemble(corner, ROOT / "benches" / f"{name}.sp"),
                corner.folder / name) for name in names]
    running, logs = [], {}
    try:
        while pending or running:
            while pending and len(running) < BLOCK_RUNS:
                name, deck, folder = pending.pop(0)
                running.append((name, spice.start(deck, folder)))
            ended = [item for item in running if item[1][0].poll() is not None]
            if not ended:
                time.sleep(0.2)
                continue
            for item in ended:
                running.remove(item)
                logs[item[0]] = spice.finish(item[1])
    finally:
        for _, (process, log, _) in running:
            process.kill()
            process.wait()
            log.close()
    return {name: block_figures(logs[name]) for name in names}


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
        if "r_preset_ohm" in found["ota"]:
            r_preset = found["ota"]["r_preset_ohm"]
            if not (math.isfinite(r_preset) and r_preset >= 0):
                raise SimulationError(f"ota printed r_preset_ohm = {r_preset}")
            blocks = replace(blocks, r_preset=r_preset)
        else:
            print("note: the OTA bench printed no r_preset_ohm, so the "
                  "behavioural PLL presets vctrl through R1 alone")
    if "pump" in found:
        i_unit_ua, rout_kohm = spice.require(
            found["pump"], ["i_unit_ua", "rout_kohm"], "pump")
        blocks = replace(blocks, Rout=rout_kohm * 1e3, i_unit=i_unit_ua * 1e-6,
                         legs=read_legs(found["pump"]))
    return blocks


def read_legs(pump):
    """Pump legs from the bench's per-leg figures, or None where it printed none."""
    printed = [name for name in UP_LEGS + DN_LEGS if name in pump]
    if not printed:
        print("note: the pump bench printed no per-leg currents, so every leg "
              "is taken as i_unit times 2^b")
        return None
    up = spice.require(pump, UP_LEGS, "pump")
    dn = spice.require(pump, DN_LEGS, "pump")
    try:
        return lm.PumpLegs(tuple(value * 1e-6 for value in up),
                           tuple(value * 1e-6 for value in dn))
    except ValueError as error:
        raise SimulationError(f"pump bench: {error}") from error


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


def target_reset(path=ROOT / "rtl" / "kbs_cal_registers.sv"):
    """T that the logic's TARGET register holds after reset."""
    found = re.findall(r"TARGET_RESET\s*=\s*10'd(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise SimulationError(f"{path} gives TARGET_RESET {len(found)} times, not once")
    return int(found[0])


def aimed_target():
    """T of the logic, with a note where the model's aim gives another."""
    target = target_reset()
    if target != lm.target_count():
        print(f"note: TARGET_RESET is {target}, the model's aim of "
              f"{lm.TRIM_AIM_HZ / 1e6:.2f} MHz gives {lm.target_count()}")
    return target


def filter_values(corner):
    """R1, C1, R3, C3 of kbs_lf at this corner."""
    values = spice.subckt_defaults(ROOT / "cells" / "kbs_lf.sp", "kbs_lf")
    return {"r1": values["r1"] * corner.rscale, "c1": values["c1"] * corner.cscale,
            "r3": values["r3"] * corner.rscale, "c3": values["c3"] * corner.cscale}


def measure_pump(corner, blocks, N, band, target):
    """The logic's pump measurement at N on one band, with the bench's legs."""
    try:
        p = parameters_for(corner, blocks, N, band, lm.LOCK_CODE)
        return lm.pump_measurement(p, blocks.pump, target)
    except ValueError as error:
        raise SimulationError(f"N = {N}, band {band}: {error}") from error


def measured_gains(corner, blocks, target, start_n=LOOP_N):
    """K_m of every measured N, each on the band that N chooses, by the
    logic's cold start at start_n: that N first, whose failure fails the
    search, then the others, which take its K_m where they fail."""
    table = gain_table(blocks)
    order = [start_n] + [N for N in lm.MEASURED_N if N != start_n]
    gains = {}
    for N in order:
        try:
            band = choose_band(table, N)
            found = measure_pump(corner, blocks, N, band, target)
        except SimulationError:
            if N == start_n:
                raise
            gains[N] = gains[start_n]
            continue
        gains[N] = lm.measured_gain(found.code, *table[band], N)
    return gains


def loop_parameters(corner, blocks, N, target):
    """Band, trim and loop at N by the logic's sequence: a cold start
    measures K_m at every N, then the search chooses the band at N and
    sets the trim from the K_m of that N and the band's table."""
    if N not in lm.MEASURED_N:
        raise SimulationError(f"N = {N} is none of the measured {lm.MEASURED_N}")
    table = gain_table(blocks)
    gains = measured_gains(corner, blocks, target)
    band = choose_band(table, N)
    trim = lm.research_trim(gains[N], N, *table[band])
    return band, trim, parameters_for(corner, blocks, N, band, trim)


def parameters_for(corner, blocks, N, band, trim):
    values = filter_values(corner)
    up, dn = blocks.pump.currents(trim)
    return lm.LoopParameters(
        N=N, Icp=up, dn_ratio=dn / up,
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
                     t_reset=defaults.t_reset, dn_ratio=defaults.dn_ratio,
                     up_legs=blocks.pump.up, dn_legs=blocks.pump.dn,
                     r_preset=blocks.r_preset)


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


def logic_parameters(corner, blocks, codes, N, target):
    """Loop at N with the logic's codes, and a note where the model's own
    rule would choose otherwise or finds no code. The logic's codes decide,
    so the own rule's failure is a note and not a failed bench."""
    band, trim = logic_code(codes, N)
    try:
        own_band, own_code, _ = loop_parameters(corner, blocks, N, target)
    except SimulationError as error:
        print(f"note: N = {N}: the logic chose band {band} trim {trim}, "
              f"the model's own rule finds no code ({error})")
        return band, trim, parameters_for(corner, blocks, N, band, trim)
    if (own_band, own_code) != (band, trim):
        print(f"note: N = {N}: the logic chose band {band} trim {trim}, "
              f"the model's own rule band {own_band} trim {own_code}")
    return band, trim, parameters_for(corner, blocks, N, band, trim)
