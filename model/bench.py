#!/usr/bin/env python3
# ============================================================================
# bench.py  Model and loop benches of kobringspine
# ============================================================================

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_model as lm          # noqa: E402
from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

FREF          = lm.FREF_HZ
N_CHANNELS    = (14, 16, 18)
MSEL          = {14: (0, 0), 16: (1, 0), 18: (0, 1)}   # (msel0, msel1)
LOOP_N        = 16
USABLE_MARGIN = 0.18      # usable control range: 0.18 V to vdd - 0.18 V
STEP_PS       = 50.0      # reference moved early at the start of the loop run
SETTLE_CYCLES = 16        # reference cycles allowed for settling
MEASURED      = 16        # reference cycles measured after settling
SHORT_CYCLES  = 10        # transistor cycles started in lock, slow and fast corners
CLOSE_S       = 12e-9     # open-loop start-up before the loop is closed
STEP_S        = 2e-12     # largest time step of the loop deck
CPU_LIMIT_S   = 3600      # wall-clock guard on any single ngspice run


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
    logs = spice.run_many(jobs, CPU_LIMIT_S)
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
# Calibration as the logic makes it
# ----------------------------------------------------------------------------

def gain_table(blocks):
    """Counts of div_clk at N = 16 over 2048 cycles, at vref and vhigh."""
    table = {}
    for band, curve in blocks.curves.items():
        table[band] = tuple(
            math.floor(lm.TABLE_CYCLES * curve.frequency(v) / (lm.TABLE_N * FREF))
            for v in (blocks.vref, blocks.vhigh))
    return table


def choose_band(table, N, blocks, vdd):
    """Band whose predicted lock voltage lies nearest vref, inside the usable range."""
    target = lm.TABLE_CYCLES * N / lm.TABLE_N
    best = None
    for band, (count_ref, count_high) in table.items():
        if count_high - count_ref <= 0:
            continue
        v_lock = blocks.vref + (target - count_ref) / (count_high - count_ref) \
            * (blocks.vhigh - blocks.vref)
        if not USABLE_MARGIN <= v_lock <= vdd - USABLE_MARGIN:
            continue
        if best is None or abs(v_lock - blocks.vref) < abs(best[1] - blocks.vref):
            best = (band, v_lock)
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
    band = choose_band(table, N, blocks, corner.vdd)
    trim = lm.trim_code(K, N, *table[band])
    values = filter_values(corner)
    params = lm.LoopParameters(
        N=N, Icp=trim * blocks.i_unit,
        R1=values["r1"], C1=values["c1"], R3=values["r3"], C3=values["c3"],
        A0=blocks.A0, Rout=blocks.Rout, vref=blocks.vref,
        curve=blocks.curves[band])
    return band, trim, params


# ----------------------------------------------------------------------------
# Model mode
# ----------------------------------------------------------------------------

def model_mode(corner):
    blocks = read_blocks(run_blocks(corner))
    K = round(lm.trim_constant())
    print(f"tanh_fit_error_mhz = {blocks.fit_error_hz / 1e6:.4f}")
    print(f"ota_gain = {blocks.A0:.2f}")
    values = filter_values(corner)
    print(f"epsilon_rad_s = {lm.epsilon(blocks.A0, blocks.Rout, values['r1'], values['c1']):.2f}")
    for N in N_CHANNELS:
        band, trim, params = loop_parameters(corner, blocks, N, K)
        kvco = params.curve.kvco(params.v_lock)
        print(f"band_n{N} = {band}")
        print(f"trim_n{N} = {trim}")
        print(f"kvco_n{N}_ghz_per_v = {kvco / 1e9:.4f}")
        print(f"vlock_n{N}_v = {params.v_lock:.4f}")
        print(f"bandwidth_mhz = {lm.bandwidth_mhz(params):.4f}")
        print(f"peaking_db = {lm.peaking_db(params):.4f}")
        print(f"floquet_trimmed = {lm.floquet_trimmed(params):.6f}")
        print(f"floquet_max = {lm.floquet_max(params):.6f}")
        if N == 18:
            print(f"lock_time_us = {lm.lock_time_us(params):.4f}")
    print(f"cpu_s = {time.process_time() + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Loop mode
# ----------------------------------------------------------------------------

LOOP_PROBES = ["v(ref)", "v(xtop.xpll.fb)", "v(xtop.xpll.up)", "v(xtop.xpll.dn)",
               "v(xtop.xpll.vctrl)", "v(xtop.ph0)", "i(vdd)"]
DEV_BLOCKS = ("bias", "pfd", "cp", "lf", "ring", "div")
DEV_PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(ph0)", "i(vdd)"]
WAVE_NAMES = ["ref", "fb", "up", "dn", "vctrl", "osc", "idd"]


def loop_deck(corner, band, trim, N, vpreset, gain, tclose, cycles, tstep, swaps=None):
    """One run: the loop starts open, and at tclose the reference is placed
    STEP_PS ahead of the next divider edge and the pump is enabled."""
    msel0, msel1 = MSEL[N]
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    params.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(6)})
    params.update({"msel0": msel0, "msel1": msel1, "tref0": 1, "tenable": 1})
    source, probes, prefix = ROOT / "benches" / "loop.sp", LOOP_PROBES, "xtop.xpll."
    extra = []
    if swaps is not None:
        source, probes, prefix = swapped_deck(corner, swaps), DEV_PROBES, ""
        if "ring" not in swaps:
            extra.append(".ic v(xring.phase)=0")

    # The whole loop has no operating point that ngspice finds, so the run
    # starts from power-up (uic). During the open-loop start a bench source
    # holds C1 at the charge that settles the OTA at vpreset with its finite
    # gain, as the filter's own preset holds it at zero. Power-up alone lost
    # that charge. The source is cut off (1e15 ohm) when the loop closes.
    vref = corner.vdd / 2
    vmid = vpreset * (1 + 1 / gain)
    half = corner.vdd / 2
    period = 1 / FREF
    tstop = tclose + (cycles + 2) * period
    fb = probes[1]
    # At ff the power-up stops with a time step too small at the reference
    # pin unless Newton's tolerance is tightened.
    if corner.process == "ff":
        extra.append(".option reltol=1e-4")
    tail = "\n".join(extra + [
        f"Vhold {prefix}xlf.mid hold {vmid - vref:.6f}",
        f"Rhold hold {prefix}vg 1",
        f".ic v({prefix}vctrl)={vpreset:.6f} v({prefix}xlf.out)={vpreset:.6f}"
        f" v({prefix}xlf.mid)={vmid:.6f} v({prefix}vg)={vref:.6f}",
        ".control",
        f"stop when time = {tclose:.6e}",
        f"tran {tstep:.3e} {tstop:.6e} 0 {tstep:.3e} uic",
        f"meas tran tlast when {fb}={half:.6f} rise=last",
        f"let tprevious = tlast - {1.5 * period:.6e}",
        f"meas tran tfree trig {fb} val={half:.6f} td=$&tprevious rise=1"
        f" targ {fb} val={half:.6f} td=$&tprevious rise=2",
        "let tnext = tlast + tfree",
        f"if tnext - {tclose:.6e} < 1e-9",
        "  let tnext = tnext + tfree",
        "end",
        f"let tfirst = tnext - {STEP_PS * 1e-12:.6e}",
        "let tenable = tfirst - 0.6e-9",
        "let tenabled = tenable + 20e-12",
        f"alter @vrefsrc[pulse] = [ 0 {corner.vdd} $&tfirst 20e-12 20e-12 {period / 2 - 20e-12:.6e} {period:.6e} ]",
        f"alter @vpump[pwl] = [ 0 0 $&tenable 0 $&tenabled {corner.vdd} ]",
        "alter @rhold[resistance] = 1e15",
        "echo free_period_s = $&tfree",
        "echo last_free_edge_s = $&tlast",
        "echo first_ref_s = $&tfirst",
        "resume",
        "wrdata wave.txt " + " ".join(probes),
        "let tend = time[length(time) - 1]",
        "echo tstop_reached = $&tend",
        ".endc",
    ])
    return spice.assemble(corner, source, params, tail), tstop


def run_loop(corner, name, deck, tstop):
    folder = corner.folder / name
    text = spice.run(deck, folder, CPU_LIMIT_S)
    found = spice.figures(text)
    reached, first = spice.require(found, ["tstop_reached", "first_ref_s"], name)
    if reached < tstop - 1e-12:
        raise SimulationError(f"{name} stopped at {reached:.4e} s of {tstop:.4e} s")
    wave = measure.read_wrdata(folder / "wave.txt", WAVE_NAMES)
    return wave, found


def loop_mode(corner, swaps=None, blocks=None):
    full = swaps is not None or corner.name.startswith("tt")
    started = time.process_time()
    blocks = blocks or read_blocks(run_blocks(corner))
    K = round(lm.trim_constant())
    band, trim, params = loop_parameters(corner, blocks, LOOP_N, K)
    vpreset = params.v_lock
    half = corner.vdd / 2
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"vpreset_v = {vpreset:.4f}")

    cycles = SETTLE_CYCLES + MEASURED if full else SHORT_CYCLES
    deck, tstop = loop_deck(corner, band, trim, LOOP_N, vpreset, blocks.A0,
                            CLOSE_S, cycles, STEP_S, swaps)
    wave, found = run_loop(corner, "closed", deck, tstop)
    free_period, first = found["free_period_s"], found["first_ref_s"]
    period = 1 / FREF
    print(f"free_running_ghz = {LOOP_N / free_period / 1e9:.5f}")

    t = wave["time"]
    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    ref_edges = ref_edges[(ref_edges > first - 0.5 * period)
                          & (ref_edges < t[-1] - 0.5 * period)]
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    osc_edges = measure.crossings(t, wave["osc"], half, "rise")
    errors = measure.phase_errors_ps(ref_edges, fb_edges)

    if full:
        print(f"phase_error_ps = {measure.phase_error_ps(ref_edges, fb_edges):.3f}")
    else:
        print(f"short_run_phase_error_ps = {measure.phase_error_ps(ref_edges, fb_edges, len(errors) - 1):.3f}")
    print(f"count_error = {measure.count_error(ref_edges, osc_edges, LOOP_N, len(ref_edges) - 1):.0f}")
    print(f"correction_sign = {measure.correction_sign(t, wave['up'], wave['dn'], ref_edges[0], +1):.0f}")

    t1 = ref_edges[-1]
    t0 = t1 - min(MEASURED, len(ref_edges) - 2) * period
    print(f"power_mw = {measure.power_mw(t, corner.vdd, wave['idd'], t0, t1):.4f}")
    window = (t >= t0) & (t <= t1)
    print(f"spur_dbc = {measure.spur_dbc(t[window], wave['osc'][window], FREF, LOOP_N * FREF):.2f}")

    if not full:
        print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
        return

    # same step on the model
    model_errors = lm.step_response(params, STEP_PS, len(errors))
    locked_model = np.mean(model_errors[-MEASURED:])
    locked_spice = np.mean(errors[-MEASURED:])
    print(f"static_offset_ps = {locked_spice:.3f}")
    print(f"step_mismatch_pct = {measure.step_mismatch_pct(model_errors - locked_model, errors - locked_spice, STEP_PS):.2f}")
    np.savetxt(corner.folder / "step.txt",
               np.column_stack([np.arange(len(errors)), errors, model_errors]),
               header="cycle transistor_ps model_ps")
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Slice mode: CPU time of 20 ns of the whole deck
# ----------------------------------------------------------------------------

def slice_mode(corner):
    blocks = read_blocks(run_blocks(corner))
    band, trim, params = loop_parameters(corner, blocks, LOOP_N, round(lm.trim_constant()))
    for label, step in (("5ps", 5e-12), ("1ps", 1e-12)):
        deck, tstop = loop_deck(corner, band, trim, LOOP_N, params.v_lock, blocks.A0,
                                12e-9, 0, step)
        before = spice.child_cpu_s()
        try:
            run_loop(corner, f"slice_{label}", deck, tstop)
            print(f"slice_cpu_s_{label} = {spice.child_cpu_s() - before:.1f}")
        except SimulationError as error:
            print(f"slice at {label} failed: {error}")


# ----------------------------------------------------------------------------
# Development mode: behavioural blocks swapped for transistors one at a time
# ----------------------------------------------------------------------------

def swapped_deck(corner, swaps):
    """Development deck with the marked lines of the unused variant removed."""
    kept = []
    for line in (ROOT / "benches" / "dev" / "loop_dev.sp").read_text().splitlines():
        words = line.split("$")[-1].split() if "$" in line else []
        if len(words) == 2 and words[1] in DEV_BLOCKS:
            variant = "transistor" if words[1] in swaps else "behavioural"
            if words[0] != variant:
                continue
        kept.append(line)
    path = corner.folder / "loop_dev.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path


def behavioural_blocks(corner):
    """Block figures of the stand-ins in benches/dev/behavioural.sp."""
    curves = {band: lm.TanhCurve(4.5e9 + 0.3e9 * (3.5 - band), 1.2e9, 0.35, 0.3)
              for band in range(8)}
    half = corner.vdd / 2
    return Blocks(curves=curves, fit_error_hz=0.0, A0=100.0, Rout=1e6,
                  i_unit=4e-6, vref=half, vhigh=half + 0.06)


def dev_mode(corner):
    swaps = [word for word in os.environ.get("DEV_BLOCKS", "").split(",") if word]
    unknown = set(swaps) - set(DEV_BLOCKS)
    if unknown:
        raise SimulationError("unknown blocks in DEV_BLOCKS: " + ", ".join(sorted(unknown)))
    print(f"transistor_blocks = {len(swaps)}")
    names = [name for block, name in (("ring", "ring"), ("lf", "ota"), ("cp", "pump"))
             if block in swaps]
    found = run_blocks(corner, names) if names else {}
    blocks = read_blocks(found) if "ring" in swaps else behavioural_blocks(corner)
    loop_mode(corner, swaps, read_filter_pump(blocks, found))


def main():
    parser = argparse.ArgumentParser(description="kobringspine model and loop benches")
    parser.add_argument("mode", choices=["model", "loop", "slice", "dev"])
    mode = parser.parse_args().mode
    corner = spice.Corner.from_environment()
    try:
        {"model": model_mode, "loop": loop_mode, "slice": slice_mode,
         "dev": dev_mode}[mode](corner)
    except (SimulationError, ValueError) as error:
        print(f"{mode} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
