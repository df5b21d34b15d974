#!/usr/bin/env python3
# ============================================================================
# bench.py  Model and loop benches of kobringspine
# ============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_model as lm          # noqa: E402
from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.fits import (                    # noqa: E402
    FREF, LOOP_N, Blocks, aimed_target, filter_values, logic_codes,
    logic_parameters, loop_parameters, read_blocks, read_filter_pump, run_blocks)
from model.spice import ROOT, SimulationError   # noqa: E402

# the pushing bench takes these two through this module
from model.fits import parameters_for, write_pll_params    # noqa: E402,F401

N_CHANNELS    = (14, 16, 18)
MSEL          = {14: (0, 0), 16: (1, 0), 18: (0, 1)}   # (msel0, msel1)
STEP_PS       = 50.0      # reference moved early when the loop closes
SETTLE_CYCLES = 10        # reference cycles allowed for settling
MEASURED      = 16        # reference cycles measured after settling
POWER_CYCLES  = 5         # reference cycles of the whole-IP power run
OPEN_S        = 8e-9      # open-loop start of the ring and dividers
FREE_WINDOW_S = 3e-9      # free-running ring measured over the last 3 ns
FREE_CYCLES   = 8         # ring cycles of that measurement
STEP_S        = 2e-12     # largest time step, as in the ring bench
FAST_STEP_S   = 1e-12     # whole IP at ff


# ----------------------------------------------------------------------------
# Model mode
# ----------------------------------------------------------------------------

def model_mode(corner):
    blocks = read_blocks(run_blocks(corner))
    target = aimed_target()
    print(f"target_count = {target}")
    print(f"tanh_fit_error_mhz = {blocks.fit_error_hz / 1e6:.4f}")
    print(f"ota_gain = {blocks.A0:.2f}")
    values = filter_values(corner)
    print(f"epsilon_rad_s = {lm.epsilon(blocks.A0, blocks.Rout, values['r1'], values['c1']):.2f}")
    print(f"r_preset_ohm = {blocks.r_preset:.1f}")

    codes = logic_codes(corner, blocks)
    for N in N_CHANNELS:
        band, trim, params = logic_parameters(corner, blocks, codes, N, target)
        kvco = params.curve.kvco(params.v_lock)
        up, dn = blocks.pump.currents(trim)
        g = lm.filter_coefficients(params)[2]
        product = (up + dn) / 2 * g * params.R1 * kvco / N
        print(f"band_n{N} = {band}")
        print(f"trim_n{N} = {trim}")
        print(f"kvco_n{N}_ghz_per_v = {kvco / 1e9:.4f}")
        print(f"pump_up_n{N}_ua = {up * 1e6:.3f}")
        print(f"pump_dn_n{N}_ua = {dn * 1e6:.3f}")
        print(f"product_at_lock_n{N}_mhz = {product / 1e6:.3f}")
        print(f"vlock_n{N}_v = {params.v_lock:.4f}")
        print(f"bandwidth_mhz = {lm.bandwidth_mhz(params):.4f}")
        print(f"peaking_db = {lm.peaking_db(params):.4f}")
        print(f"sampled_bandwidth_n{N}_mhz = {lm.sampled_bandwidth_mhz(params):.4f}")
        print(f"sampled_peaking_n{N}_db = {lm.sampled_peaking_db(params):.4f}")
        print(f"floquet_trimmed = {lm.floquet_trimmed(params):.6f}")
        print(f"floquet_max = {lm.floquet_max(params):.6f}")
        print(f"model_static_offset_n{N}_ps = {lm.static_offset_ps(params):.3f}")
        print(f"model_spur_n{N}_dbc = {lm.reference_spur_dbc(params):.2f}")
        if N == 18:
            print(f"lock_time_model_us = {lm.lock_time_us(params):.4f}")
    print(f"lock_time_us = {codes['lock_time_us']:.4f}")
    print(f"cpu_s = {time.process_time() + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Loop mode
# ----------------------------------------------------------------------------

SETTLE_PROBES = ["v(ref)", "v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)",
                 "v(xpll.vctrl)", "v(ph0)", "i(vdd)"]
POWER_PROBES  = ["v(ref)", "v(xtop.xpll.fb)", "v(xtop.xpll.up)", "v(xtop.xpll.dn)",
                 "v(xtop.xpll.vctrl)", "v(xtop.ph0)", "i(vdd)"]
DEV_BLOCKS = ("bias", "pfd", "cp", "lf", "ring", "div")
DEV_PROBES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(ph0)", "i(vdd)"]
WAVE_NAMES = ["ref", "fb", "up", "dn", "vctrl", "osc", "idd"]
SLOW_CELLS = {"bias": "xbias.", "cp": "xcp.", "lf": "xlf."}
SHARED_NETS = ("vbn", "vbp", "vbnc", "vbpc", "vg", "vref", "vctrl")
RING_START = {"r1p": 1, "r1n": 1, "r2p": 0, "r2n": 0,
              "r3p": 1, "r3n": 1, "r4p": 0, "r4n": 0}


def code_params(band, trim, N):
    msel0, msel1 = MSEL[N]
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    params.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(6)})
    params.update({"msel0": msel0, "msel1": msel1})
    return params


def operating_point(corner, trim, vpreset, folder):
    """Slow nodes of bias, pump and filter with the OTA holding vctrl at
    vpreset, named as inside kbs_pll."""
    params = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    params["vpreset"] = f"{vpreset:.6f}"
    deck = spice.assemble(corner, ROOT / "benches" / "settle_op.sp", params)
    found = spice.node_voltages(spice.run(deck, folder))
    missing = [net for net in SHARED_NETS if net not in found]
    if missing:
        raise SimulationError("operating point lacks " + ", ".join(missing))
    if abs(found["vctrl"] - vpreset) > 2e-3:
        raise SimulationError(f"operating point holds vctrl at {found['vctrl']:.4f} V,"
                              f" not {vpreset:.4f} V")
    nodes = {name: value for name, value in found.items()
             if name in SHARED_NETS or name.startswith(tuple(SLOW_CELLS.values()))}
    for name in ("vctrl", "xlf.out", "xlf.mid", "xlf.cz"):
        nodes[name] = vpreset
    return nodes


def external_nodes(deck_text, folder):
    """Every external node of a deck, from a 2 fs run that lists its vectors."""
    control = ".control\ntran 1e-15 2e-15 uic\ndisplay\n.endc\n.end\n"
    text = spice.run(deck_text.rsplit(".end", 1)[0] + control, folder)
    names = [match.group(1) for match in
             re.finditer(r"^\s+([^\s#:]+)\s*: voltage", text, re.MULTILINE)]
    if not names:
        raise SimulationError(f"{folder}: no node listed")
    return names


def source_nodes(deck_text):
    """Top-level nodes that a voltage source drives."""
    nodes = set()
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "vV":
            nodes.update(word.lower() for word in words[1:3] if word != "0")
    return nodes


def initial_conditions(names, nodes, prefix, driven, present=("bias", "cp", "lf", "ring")):
    """An .ic for every node not held by a source. The slow nodes take the
    operating point, the ring its common-mode start, the rest 0 V. Held at
    these values, the operating point converges, and every device's internal
    nodes start consistent with them."""
    slow = {prefix + name: value for name, value in nodes.items()
            if "." not in name or any(name.startswith(SLOW_CELLS[block])
                                      for block in present if block in SLOW_CELLS)}
    if "ring" in present:
        slow.update({f"{prefix}xring.{name}": f"{{{level}*vdd}}"
                     for name, level in RING_START.items()})
    missing = sorted(set(slow) - set(names))
    if missing:
        raise SimulationError("slow nodes missing from the deck: " + ", ".join(missing[:5]))
    words = []
    for name in names:
        if name in driven:
            continue
        value = slow.get(name, 0.0)
        words.append(f"v({name})=" + (value if isinstance(value, str) else f"{value:.9g}"))
    return "\n".join(".ic " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6))


def closing_control(probes, tclose, tstop, tstep, step_ps, N, vdd, enable=True):
    """Runs open to tclose, measures the free-running ring, places the
    reference step_ps ahead of the next divider edge, enables the pump and
    resumes to tstop."""
    half = vdd / 2
    period = 1 / FREF
    fb, osc = probes[1], probes[5]
    lines = [
        ".control",
        f"stop when time = {tclose:.6e}",
        f"tran {tstep:.3e} {tstop:.6e} 0 {tstep:.3e}",
        f"meas tran tring0 when {osc}={half:.6f} rise=1 td={tclose - FREE_WINDOW_S:.6e}",
        f"meas tran tring1 when {osc}={half:.6f} rise={FREE_CYCLES + 1} td={tclose - FREE_WINDOW_S:.6e}",
        f"let tring = (tring1 - tring0)/{FREE_CYCLES}",
        f"let tdivider = {N}*tring",
        f"meas tran tlast when {fb}={half:.6f} rise=last",
        "let tnext = tlast + tdivider",
        f"while tnext - {tclose:.6e} < 1e-9",
        "  let tnext = tnext + tdivider",
        "end",
        f"let tfirst = tnext - {step_ps * 1e-12:.6e}",
        "echo free_period_s = $&tring",
        "echo last_free_edge_s = $&tlast",
        "echo first_ref_s = $&tfirst",
    ]
    if enable:
        lines += [
            "let tenable = tfirst - 0.6e-9",
            "let tenabled = tenable + 20e-12",
            f"alter @vrefsrc[pulse] = [ 0 {vdd} $&tfirst 20e-12 20e-12 {period / 2 - 20e-12:.6e} {period:.6e} ]",
            f"alter @vpump[pwl] = [ 0 0 $&tenable 0 $&tenabled {vdd} ]",
            "resume",
        ]
    lines += [
        "wrdata wave.txt " + " ".join(probes),
        "let tend = time[length(time) - 1]",
        "echo tstop_reached = $&tend",
        ".endc",
    ]
    return "\n".join(lines)


def held_deck(corner, source, params, nodes, prefix, present, control, folder):
    """Deck with every free node started from the operating point."""
    bare = spice.assemble(corner, source, params)
    names = external_nodes(bare, folder / "nodes")
    ic = initial_conditions(names, nodes, prefix, source_nodes(bare), present)
    return spice.assemble(corner, source, params, ic + "\n" + control)


def settle_deck(corner, band, trim, N, nodes, tclose, cycles, step_ps, folder,
                enable=True, tstep=STEP_S, source=None, prefix="xpll.",
                probes=SETTLE_PROBES, present=("bias", "cp", "lf", "ring")):
    params = code_params(band, trim, N)
    params.update({"tref0": 1, "tenable": 1})
    tstop = tclose + (cycles + 1.5) / FREF if enable else tclose
    control = closing_control(probes, tclose, tstop, tstep, step_ps, N, corner.vdd, enable)
    source = source or ROOT / "benches" / "settle.sp"
    return held_deck(corner, source, params, nodes, prefix, present, control, folder), tstop


def power_deck(corner, band, trim, N, nodes, tclose, folder):
    params = code_params(band, trim, N)
    params.update({"tref0": 1, "tenable": 1})
    tstop = tclose + (POWER_CYCLES + 1.5) / FREF
    control = closing_control(POWER_PROBES, tclose, tstop, STEP_S, 0.0, N, corner.vdd)
    deck = held_deck(corner, ROOT / "benches" / "loop.sp", params, nodes, "xtop.xpll.",
                     ("bias", "cp", "lf", "ring"), control, folder)
    return deck, tstop


def checked(name, text, tstop):
    found = spice.figures(text)
    reached, = spice.require(found, ["tstop_reached"], name)
    if reached < tstop - 1e-12:
        raise SimulationError(f"{name} stopped at {reached:.4e} s of {tstop:.4e} s")
    spice.require(found, ["free_period_s", "first_ref_s"], name)
    return found


def loop_codes(corner, blocks, from_logic=True):
    """Band, trim and loop parameters at LOOP_N, printed with their source."""
    target = aimed_target()
    if from_logic:
        band, trim, params = logic_parameters(corner, blocks, logic_codes(corner, blocks),
                                              LOOP_N, target)
    else:
        band, trim, params = loop_parameters(corner, blocks, LOOP_N, target)
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"codes_from_logic = {int(from_logic)}")
    return band, trim, params


def loop_mode(corner, swaps=None, blocks=None, whole=False):
    started = time.process_time()
    blocks = blocks or read_blocks(run_blocks(corner))
    layout = {}
    if whole:
        layout = {"source": ROOT / "benches" / "loop.sp", "prefix": "xtop.xpll.",
                  "probes": POWER_PROBES}
    if swaps is not None:
        present = [block for block in ("bias", "cp", "lf", "ring") if block in swaps]
        layout = {"source": swapped_deck(corner, swaps), "prefix": "",
                  "probes": DEV_PROBES, "present": present}
    # The development deck keeps the model's own rule, because its
    # behavioural stand-ins are no corner that the logic calibrates.
    band, trim, params = loop_codes(corner, blocks, from_logic=swaps is None)
    target = LOOP_N * FREF

    # The whole IP stops with a time step too small within its first ns at
    # ff at 2 ps, as the mismatch deck does. The free pass below measures the
    # ring at the step in use, so the preset follows the smaller step.
    tstep = FAST_STEP_S if whole and corner.process == "ff" else STEP_S
    print(f"step_ps = {tstep * 1e12:.1f}")
    kvco = params.curve.kvco(params.v_lock)
    print(f"vpreset_fit_v = {params.v_lock:.5f}")

    # free-running ring at the fitted preset, and the preset it implies
    nodes = operating_point(corner, trim, params.v_lock, corner.folder / "op_fit")
    deck, tstop = settle_deck(corner, band, trim, LOOP_N, nodes, OPEN_S, 0, STEP_PS,
                              corner.folder / "free", enable=False, tstep=tstep, **layout)
    found = checked("free", spice.run(deck, corner.folder / "free"), tstop)
    free_fit = 1 / found["free_period_s"]
    print(f"free_running_fit_predicted_ghz = {params.curve.frequency(params.v_lock) / 1e9:.5f}")
    print(f"free_running_at_fit_ghz = {free_fit / 1e9:.5f}")
    vpreset = params.v_lock + (target - free_fit) / kvco
    print(f"vpreset_v = {vpreset:.5f}")

    # settling run, with the whole IP's power run beside it at tt
    nodes = operating_point(corner, trim, vpreset, corner.folder / "op")
    cycles = SETTLE_CYCLES + MEASURED
    deck, tstop = settle_deck(corner, band, trim, LOOP_N, nodes, OPEN_S, cycles, STEP_PS,
                              corner.folder / "settle", tstep=tstep, **layout)
    jobs = [("settle", deck, corner.folder / "settle")]
    if corner.name.startswith("tt") and swaps is None and not whole:
        power, power_stop = power_deck(corner, band, trim, LOOP_N, nodes, OPEN_S,
                                       corner.folder / "power")
        jobs.append(("power", power, corner.folder / "power"))
    logs = spice.run_many(jobs)
    found = checked("settle", logs["settle"], tstop)
    free = 1 / found["free_period_s"]
    frequency_error = free - target
    print(f"free_running_ghz = {free / 1e9:.5f}")
    print(f"free_running_error_pct = {100 * frequency_error / target:.4f}")

    wave = measure.read_wrdata(corner.folder / "settle" / "wave.txt", WAVE_NAMES)
    t, half, period = wave["time"], corner.vdd / 2, 1 / FREF
    first = found["first_ref_s"]
    ref_edges = measure.crossings(t, wave["ref"], half, "rise")
    ref_edges = ref_edges[(ref_edges > first - 0.5 * period)
                          & (ref_edges < t[-1] - 0.5 * period)]
    fb_edges = measure.crossings(t, wave["fb"], half, "rise")
    osc_edges = measure.crossings(t, wave["osc"], half, "rise")
    errors = measure.phase_errors_ps(ref_edges, fb_edges)
    print(f"reference_cycles = {len(errors)}")
    print(f"phase_error_ps = {measure.phase_error_ps(ref_edges, fb_edges, MEASURED):.3f}")
    print(f"count_error = {measure.count_error(ref_edges, osc_edges, LOOP_N, MEASURED):.0f}")
    print(f"correction_sign = {measure.correction_sign(t, wave['up'], wave['dn'], ref_edges[0], +1):.0f}")
    t1 = ref_edges[-1]
    t0 = t1 - MEASURED * period
    window = (t >= t0) & (t <= t1)
    print(f"spur_dbc = {measure.spur_dbc(t[window], wave['osc'][window], FREF, target):.2f}")

    # the model from the state measured at the close
    print(f"model_start_first_error_ps = {errors[0]:.3f}")
    print(f"model_start_frequency_error_hz = {frequency_error:.0f}")
    model_errors = lm.step_response_from(params, errors[0], frequency_error, len(errors))
    locked_model = np.mean(model_errors[-MEASURED:])
    locked_spice = np.mean(errors[-MEASURED:])
    print(f"static_offset_ps = {locked_spice:.3f}")
    print(f"model_static_offset_ps = {locked_model:.3f}")
    print(f"step_mismatch_pct = {measure.step_mismatch_pct(model_errors - locked_model, errors - locked_spice, STEP_PS):.2f}")
    np.savetxt(corner.folder / "step.txt",
               np.column_stack([np.arange(len(errors)), errors, model_errors]),
               header="cycle transistor_ps model_ps")

    if whole:
        print(f"power_mw = {measure.power_mw(t, corner.vdd, wave['idd'], t0, t1):.4f}")
    if "power" in logs:
        checked("power", logs["power"], power_stop)
        wave = measure.read_wrdata(corner.folder / "power" / "wave.txt", WAVE_NAMES)
        t = wave["time"]
        ref_edges = measure.crossings(t, wave["ref"], half, "rise")
        t1 = ref_edges[-1]
        t0 = t1 - (POWER_CYCLES - 1) * period
        print(f"power_mw = {measure.power_mw(t, corner.vdd, wave['idd'], t0, t1):.4f}")
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Slice mode: CPU time of 20 ns of the whole deck
# ----------------------------------------------------------------------------

def slice_mode(corner):
    blocks = read_blocks(run_blocks(corner))
    band, trim, params = loop_codes(corner, blocks)
    nodes = operating_point(corner, trim, params.v_lock, corner.folder / "op")
    for label, step in (("5ps", 5e-12), ("1ps", 1e-12)):
        deck, tstop = settle_deck(corner, band, trim, LOOP_N, nodes, 20e-9, 0, STEP_PS,
                                  corner.folder / f"slice_{label}", enable=False, tstep=step)
        before = spice.child_cpu_s()
        try:
            checked(f"slice_{label}", spice.run(deck, corner.folder / f"slice_{label}"), tstop)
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
                  i_unit=1e-6, vref=half, vhigh=half + 0.06)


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
    parser.add_argument("mode", choices=["model", "loop", "full", "slice", "dev"])
    mode = parser.parse_args().mode
    corner = spice.Corner.from_environment()
    try:
        {"model": model_mode, "loop": loop_mode, "slice": slice_mode,
         "dev": dev_mode, "full": lambda corner: loop_mode(corner, whole=True)}[mode](corner)
    except (SimulationError, ValueError) as error:
        print(f"{mode} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
