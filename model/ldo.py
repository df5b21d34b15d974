#!/usr/bin/env python3
# ============================================================================
# ldo.py  Regulated ring supply bench of kobringspine
# ============================================================================

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

CODES           = 8
STEP_S          = 3e-12     # the ring bench's step, 55 steps a band 0 cycle; at 5 ps band 0 reads 1.4% high at ss
STEP_FF_S       = 2e-12     # the ff model can NaN inside fast edges at 3 ps
LOAD_DROP_V     = 0.12      # supply of the load run below vdd
LOAD_STOP_S     = 6e-9
LOAD_AFTER_S    = 2e-9      # ring start left out of the load run
EN_AT_S         = 0.5e-9
STARTUP_STOP_S  = 25e-9
STARTUP_HOLD_S  = 20e-9     # after en, vring must stay within 1% from here on
FINAL_S         = 4e-9      # end of the run that gives the final value
SETTLE_TOL      = 0.01
RIPPLE_V        = 2e-3      # each tone, peak
TONES_HZ        = (10e6, 100e6)
RIPPLE_SETTLE_S = 22e-9     # the ring and the loop settle from the preset op
RIPPLE_STOP_S   = RIPPLE_SETTLE_S + 100e-9  # a whole period of 10 MHz, since a half lets settling pass for the tone
SAT_FROM_S      = 60e-9     # sat settles by 39 ns at ss after the ring starts from the op
AC_POINTS_HZ    = (1e6, 10e6, 100e6)
NOISE_BAND_HZ   = (1e6, 30e6)
RING_WAVE       = ["vdd", "vring", "vlp", "sat", "ph0", "iring", "ildo", "vref"]
LOAD_WAVE       = ["ph0", "vring", "iring"]
RING_NODES      = ("r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n")
RING_CAP_F      = 1.1e-9    # decoupling on vring inside kbs_ldo, before cscale
DROP_GUESS_V    = 0.06      # start value of the drop at code 0
STEP_GUESS_V    = 0.024     # and its step per code
LIN_FIGURES     = ["vdd_v", "vring", "vlp", "vref", "sat", "iring", "iq",
                   "rejection_ac_1mhz", "rejection_ac_10mhz"]

# first guess of the linear decks, from a typical solution
GUESS_FRACTIONS = {
    "xldo.ga": 0.633, "xldo.g2b": 0.656, "xldo.d1a": 0.738, "xldo.d1b": 0.755,
    "xldo.gv": 0.675, "xldo.gvb": 0.685, "xldo.t2": 0.370, "xldo.dt": 0.856, "xldo.dts": 0.713,
    "xldo.ca": 0.606, "xldo.cb": 0.388, "xldo.ct": 0.316, "xldo.nb": 0.532,
    "xldo.nbs": 0.532, "xldo.tsw": 0.011, "xldo.t2w": 0.011, "xldo.ltw": 0.015,
    "xldo.rg": 0.034, "xldo.kg": 0.0, "xldo.kf": 0.0, "xldo.enb": 0.0, "xldo.fast": 0.0, "xldo.fastb": 1.0,
    "xldo.tim": 1.0, "xldo.timb": 0.0, "vbn": 0.532, "vbnc": 0.693, "vbp": 0.403,
    "vbpc": 0.199, "xbias.rset_top": 0.111, "xbias.kick": 0.011}
SHIFTED_NODES   = ("vring", "vringr", "vlp", "xldo.vref", "xldo.vtap", "xldo.tail", "xldo.lt", "xldo.rs")
GUESS_BELOW_RING = {"xldo.tail": -0.28, "xldo.lt": -0.23, "xldo.rs": -0.099}
# the detector's two states, as fractions of vdd: drop above and below its threshold
DETECTOR_HIGH   = {"sat": 1.0, "xldo.ca": 0.606, "xldo.cb": 0.388, "xldo.ct": 0.316,
                   "xldo.cbi": 0.967, "xldo.dlow": 0.0, "xldo.st1": 1.0, "xldo.st2": 1.0,
                   "xldo.st3": 1.0}
DETECTOR_LOW    = {"sat": 0.0, "xldo.ca": 0.596, "xldo.cb": 0.905, "xldo.ct": 0.342,
                   "xldo.cbi": 0.0, "xldo.dlow": 1.0, "xldo.st1": 0.069, "xldo.st2": 0.056,
                   "xldo.st3": 0.037}


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def stand_in(current_a, voltage_v, frequency_hz):
    """Resistor and capacitor that stand in for the running ring.

    The resistor draws the ring's mean current at its supply, and the
    capacitor is the charge the ring switches each cycle per volt.
    """
    for name, value in (("current", current_a), ("voltage", voltage_v),
                        ("frequency", frequency_hz)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"ring {name} must be positive, got {value}")
    return voltage_v / current_a, current_a / (voltage_v * frequency_hz)


def tone_amplitudes(t, y, freqs, t0, t1):
    """Peak amplitude of each known tone in y over [t0, t1] by least squares.

    The fit also takes a constant and a slope, so a slow drift of the
    operating point does not leak into a tone.
    """
    t, y = measure._trace(t, y)
    if not (t0 < t1 and t0 >= t[0] - 1e-15 and t1 <= t[-1] + 1e-15):
        raise ValueError(f"window [{t0:.4e}, {t1:.4e}] s lies outside the record")
    freqs = [float(f) for f in freqs]
    if not freqs or any(not (math.isfinite(f) and f > 0) for f in freqs):
        raise ValueError("tone frequencies must be positive")
    if (t1 - t0) * min(freqs) < 0.5:
        raise ValueError("the window holds less than half a period of the lowest tone")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 4 * len(freqs) + 4:
        raise ValueError("too few points in the window")
    ts, ys = t[inside], y[inside]
    # uneven time steps: weight each point by its share of the window
    weight = np.gradient(ts)
    centre = ts - ts.mean()
    columns = [np.ones_like(ts), centre]
    for f in freqs:
        columns += [np.sin(2 * math.pi * f * ts), np.cos(2 * math.pi * f * ts)]
    basis = np.column_stack(columns) * np.sqrt(weight)[:, None]
    solution, *_ = np.linalg.lstsq(basis, ys * np.sqrt(weight), rcond=None)
    return [float(math.hypot(solution[2 + 2 * k], solution[3 + 2 * k]))
            for k in range(len(freqs))]


def rejection_db(supply_amplitude, output_amplitude):
    if not (supply_amplitude > 0 and output_amplitude > 0):
        raise ValueError("tone amplitudes must be positive")
    return 20 * math.log10(supply_amplitude / output_amplitude)


def settling(t, v, t_start, final, tol):
    """Time after t_start at which v last leaves final +- tol of final."""
    t, v = measure._trace(t, v)
    if not (final > 0 and tol > 0):
        raise ValueError("final value and tolerance must be positive")
    outside = np.abs(v - final) > tol * final
    outside &= t >= t_start
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == t.size - 1:
        raise ValueError("the record ends outside the band")
    return float(t[last + 1] - t_start)


def deviation_after(t, v, t_from, final):
    """Largest |v - final| / final from t_from to the end."""
    t, v = measure._trace(t, v)
    if not final > 0:
        raise ValueError("final value must be positive")
    inside = t >= t_from
    if not inside.any():
        raise ValueError(f"the record ends before {t_from:.4e} s")
    return float(np.max(np.abs(v[inside] - final)) / final)


def mean_frequency(t, v, level, t0, t1):
    edges = measure.crossings(t, v, level, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 8:
        raise ValueError(f"{edges.size} rising edges in the window, at least 8 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def detector_running(t, sat, t_from, vdd):
    """1 if sat stays above vdd / 2 from t_from on, 0 if it stays below, and
    an error if it crosses, since a reading that chatters is no reading."""
    t, sat = measure._trace(t, sat)
    inside = t >= t_from
    if not inside.any():
        raise ValueError(f"the record ends before {t_from:.4e} s")
    low, high = float(np.min(sat[inside])), float(np.max(sat[inside]))
    if low > vdd / 2:
        return 1, low
    if high < vdd / 2:
        return 0, high
    raise ValueError(f"sat crosses vdd / 2 with the ring running ({low:.4f} to {high:.4f} V)")


def chosen_code(sat):
    """Smallest code whose detector reads high, checked to be monotonic."""
    sat = [float(value) for value in sat]
    if len(sat) != CODES:
        raise ValueError(f"{len(sat)} detector values, {CODES} expected")
    high = [value > 0.5 for value in sat]
    if not any(high):
        raise ValueError("the detector is low at every code")
    first = high.index(True)
    if not all(high[first:]):
        raise ValueError("the detector is not monotonic in the code")
    return first


def worst_noise(f, density, low, high):
    """Largest density and its frequency over [low, high]."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ValueError("frequency and density must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("noise density holds NaN or negative values")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError("the sweep does not cover the noise band")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    index = int(np.argmax(np.where(inside, density, -1.0)))
    return float(density[index]), float(f[index])


def loop_margin(f, zout, capacitance):
    """Unity-gain frequency and phase margin of the regulator loop.

    The closed-loop output admittance is the capacitor's plus the loop's own
    share, so the loop gain is Y / (j w C) - 1. The load's conductance is
    left in the loop's share, which is small against w C near crossover.
    """
    f = np.asarray(f, dtype=float)
    zout = np.asarray(zout, dtype=complex)
    if f.ndim != 1 or f.shape != zout.shape or f.size < 2:
        raise ValueError("frequency and impedance must be 1-D arrays of equal length")
    if not (capacitance > 0 and np.all(np.isfinite(zout)) and np.all(zout != 0)):
        raise ValueError("impedance holds NaN or zero values, or the capacitance is not positive")
    gain = 1 / (zout * 2j * math.pi * f * capacitance) - 1
    below = np.flatnonzero(np.abs(gain) < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the loop gain does not cross unity inside the sweep")
    k = int(below[0])
    # log-linear interpolation of the crossing
    m0, m1 = math.log(abs(gain[k - 1])), math.log(abs(gain[k]))
    share = m0 / (m0 - m1)
    crossing = math.exp(math.log(f[k - 1]) + share * (math.log(f[k]) - math.log(f[k - 1])))
    phase = np.unwrap(np.angle(gain))
    margin = 180 + math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return crossing, margin


def read_ac(path):
    data = measure.read_wrdata(path, ["re_vring", "im_vring", "re_vlp", "im_vlp"])
    return data["time"], data["re_vring"] + 1j * data["im_vring"], \
        data["re_vlp"] + 1j * data["im_vlp"]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(3)}


def load_deck(corner, step):
    params = {"vdrop": LOAD_DROP_V, "tstep": f"{step:.3e}", "tstop": f"{LOAD_STOP_S:.3e}"}
    return spice.assemble(corner, ROOT / "benches" / "ldo_load.sp", params)


def first_guess(vdd, code):
    """Start values for a linear deck with no solution to start from, from a
    typical solution as fractions of vdd and the expected drop."""
    drop = DROP_GUESS_V + code * STEP_GUESS_V
    guess = {name: fraction * vdd for name, fraction in GUESS_FRACTIONS.items()}
    for name in SHIFTED_NODES:
        guess[name] = vdd - drop + GUESS_BELOW_RING.get(name, 0.0)
    return guess


def shifted(ic, step):
    """A code's solution moved to a neighbouring code: the nodes that follow
    vring move by the step (positive for a larger drop)."""
    moved = dict(ic)
    for name in SHIFTED_NODES:
        if name in moved:
            moved[name] -= step
    return moved


def with_switches(values, code, vdd):
    """The code switches' source nodes set for this code: near vss when on,
    and where the leg's sink leaves them when off."""
    moved = dict(values)
    for bit, level in code_bits(code).items():
        moved[f"xldo.ls{bit[1]}"] = 0.003 * vdd if level else 0.396 * vdd
    return moved


def flipped(values, vdd):
    """A start with the detector in its other state, for the code at which it
    flips: Newton does not cross the comparator's threshold from the wrong side."""
    state = DETECTOR_LOW if values.get("sat", 0.0) > vdd / 2 else DETECTOR_HIGH
    moved = dict(values)
    moved.update({name: fraction * vdd for name, fraction in state.items()})
    return moved


def nodeset(values):
    words = [f"v({name})={value:.5f}" for name, value in sorted(values.items())]
    lines = [".nodeset " + " ".join(words[:6])]
    lines += ["+ " + " ".join(words[k:k + 6]) for k in range(6, len(words), 6)]
    return "\n".join(lines)


def lin_deck(corner, rload, cload, code, full=False, offsets=None, start=None, stepping=False):
    params = code_bits(code)
    params.update({"rload": f"{rload:.6e}", "cload": f"{cload:.6e}", "full": int(full)})
    start = start if start is not None else first_guess(corner.vdd, code)
    text = spice.assemble(corner, ROOT / "benches" / "ldo_lin.sp", params, nodeset(start))
    if not stepping:
        text = text.replace(".option rshunt=1e10 noopiter ", ".option rshunt=1e10 ", 1)
    if offsets:
        lines = [f"alter {name} delvtrand = {value:.7e}" for name, value in offsets.items()]
        text = text.replace(".control\nset noaskquit\n", ".control\nset noaskquit\n"
                            + "\n".join(lines) + "\n", 1)
    return text


def ring_deck(corner, code, mode, step, ic):
    params = code_bits(code)
    params.update({"a10": 0.0, "a100": 0.0, "tstep": f"{step:.3e}"})
    if mode == "startup":
        params.update({"ten": f"{EN_AT_S:.3e}", "enpre": 0, "tstop": f"{STARTUP_STOP_S:.3e}"})
        # the IP's bias is running before en rises
        # the tail filter is never discharged, so it has long settled too
        nodes = {name: ic[name] for name in ("xldo.vref", "vlp", "xldo.nb", "vbn", "vbp", "vbnc", "vbpc")}
        nodes.update({f"xring.{name}": 0.0 for name in RING_NODES})
    else:
        params.update({"ten": "1e-12", "enpre": 1, "tstop": f"{RIPPLE_STOP_S:.3e}",
                       "a10": RIPPLE_V, "a100": RIPPLE_V})
        nodes = dict(ic)
        nodes["xldo.tim"] = corner.vdd
        high = ic["vring"]
        nodes.update({f"xring.{name}": high if name[1] in "13" else 0.0 for name in RING_NODES})
    tail = ".ic " + " ".join(f"v({name})={value:.6f}" for name, value in nodes.items())
    return spice.assemble(corner, ROOT / "benches" / "ldo_ring.sp", params, tail)


def check_end(text, folder, stop):
    reached, = spice.require(spice.figures(text), ["tstop_reached"], folder.name)
    if reached < stop * (1 - 1e-6):
        raise SimulationError(f"{folder.name} stopped at {reached:.4e} s of {stop:.4e} s")


def start_lin(deck, folder):
    table = Path(folder) / "table.txt"
    if table.exists():
        table.unlink()
    return spice.start(deck, folder)


def finish_lin(handle):
    """Waits for a linear deck and returns its figures and start values."""
    folder = handle[2]
    spice.finish(handle)
    table = Path(folder) / "table.txt"
    if not table.exists():
        raise SimulationError(f"{Path(folder).name} wrote no table")
    text = table.read_text()
    found = spice.figures(text)
    spice.require(found, LIN_FIGURES + ["done"], Path(folder).name)
    return found, read_ic(text)


def code_table(corner, rload, cload, prefix, offsets=None, strict=True):
    """Operating point, detector and rejection at every code, one after the
    other from the top code down, each starting from the code above. Newton
    from the code above shifted by one step comes first, then the same with
    the detector flipped, then source stepping, then Newton from half a
    step. Unless strict, a code that fails from every start is left as None."""
    table, solutions, above = [None] * CODES, [None] * CODES, None
    for code in reversed(range(CODES)):
        folder = corner.folder / f"{prefix}_c{code}"
        if above is None:
            guess = with_switches(first_guess(corner.vdd, code), code, corner.vdd)
            starts = [(guess, False), (flipped(guess, corner.vdd), False), (guess, True)]
        else:
            moved = with_switches(shifted(above, -STEP_GUESS_V), code, corner.vdd)
            starts = [(moved, False), (flipped(moved, corner.vdd), False), (moved, True),
                      (with_switches(shifted(above, -STEP_GUESS_V / 2), code, corner.vdd), False)]
        found = None
        for attempt, (start, stepping) in enumerate(starts):
            try:
                found, ic = finish_lin(start_lin(lin_deck(corner, rload, cload, code, offsets=offsets,
                                                          start=start, stepping=stepping), folder))
                break
            except SimulationError as error:
                if attempt < len(starts) - 1:
                    print(f"note: {folder.name} run again from other start values after: {error}")
                elif strict:
                    raise
                else:
                    print(f"note: {folder.name} has no operating point: {error}")
        if found is not None:
            table[code], solutions[code], above = found, ic, ic
    return table, solutions


def chosen_run(corner, rload, cload, code, folder, start):
    """The chosen code again from its own solution, with the rejection,
    impedance and noise sweeps."""
    return finish_lin(start_lin(lin_deck(corner, rload, cload, code, full=True, start=start),
                                folder))


def read_ic(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ic":
            found[words[1].lower()] = float(words[2])
    if "vring" not in found:
        raise SimulationError("the linear run printed no operating point")
    return found


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_mark(stage):
    print(f"cpu_s_{stage} = {time.process_time() + spice.child_cpu_s():.1f}")


def step_for(corner):
    return STEP_FF_S if corner.process.lower().startswith("ff") or corner.name.startswith("ff") else STEP_S


def bench_mode(corner):
    print("note: every figure is from the schematic at this corner; rejection at 1 MHz and"
          " noise use a resistor and capacitor standing in for the ring, sized from the"
          " ring's own run at this corner; rejection at 10 and 100 MHz, start-up and"
          " band 0 come from transients with the ring running")
    step = step_for(corner)

    # ring as a load, on a source, to size the stand-in
    folder = corner.folder / "load"
    text = spice.run(load_deck(corner, step), folder)
    check_end(text, folder, LOAD_STOP_S)
    wave = measure.read_wrdata(folder / "wave.txt", LOAD_WAVE)
    vload = corner.vdd - LOAD_DROP_V
    inside = wave["time"] >= LOAD_AFTER_S
    i_ring = -float(np.mean(wave["iring"][inside]))
    f_load = mean_frequency(wave["time"], wave["ph0"], corner.vdd / 2, LOAD_AFTER_S, LOAD_STOP_S)
    rload, cload = stand_in(i_ring, vload, f_load)
    print(f"standin_current_ma = {i_ring * 1e3:.4f}")
    print(f"standin_r_ohm = {rload:.3f}")
    print(f"standin_c_pf = {cload * 1e12:.4f}")
    cpu_mark("load")

    # drop and detector per code, then rejection and noise at the chosen code
    table, solutions = code_table(corner, rload, cload, "lin")
    code = chosen_code([row["sat"] for row in table])
    for k, row in enumerate(table):
        print(f"drop_mv_c{k} = {(corner.vdd - row['vring']) * 1e3:.2f}")
        print(f"vlp_minus_vring_mv_c{k} = {(row['vlp'] - row['vring']) * 1e3:.2f}")
        print(f"sat_c{k} = {1 if row['sat'] > 0.5 else 0}")
        print(f"rejection_ac_1mhz_db_c{k} = {row['rejection_ac_1mhz']:.3f}")
        print(f"rejection_ac_10mhz_db_c{k} = {row['rejection_ac_10mhz']:.3f}")
    print(f"code = {code}")
    cpu_mark("codes")
    folder = corner.folder / "lin"
    found, ic = chosen_run(corner, rload, cload, code, folder, solutions[code])
    print(f"quiescent_mw = {found['iq'] * corner.vdd * 1e3:.4f}")
    print(f"drop_power_mw = {(corner.vdd - found['vring']) * found['iring'] * 1e3:.4f}")
    f, ring_ac, vlp_ac = read_ac(folder / "ac.txt")
    for point in AC_POINTS_HZ:
        index = int(np.argmin(np.abs(np.log(f / point))))
        print(f"rejection_ac_{point / 1e6:g}mhz_db = {-20 * math.log10(abs(ring_ac[index])):.3f}")
        print(f"vlp_rejection_ac_{point / 1e6:g}mhz_db = {-20 * math.log10(abs(vlp_ac[index])):.3f}")
    zout = measure.read_wrdata(folder / "zout.txt", ["re_z", "im_z"])
    ugf, margin = loop_margin(zout["time"], zout["re_z"] + 1j * zout["im_z"],
                              RING_CAP_F * corner.cscale + cload)
    print(f"loop_ugf_mhz = {ugf / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    noise = measure.read_wrdata(folder / "noise.txt", ["onoise"])
    worst, at = worst_noise(noise["time"], noise["onoise"], *NOISE_BAND_HZ)
    print(f"noise_nv = {worst * 1e9:.4f}")
    print(f"noise_worst_mhz = {at / 1e6:.3f}")
    cpu_mark("sweeps")

    # start-up and ripple with the ring, side by side
    start_folder, ripple_folder = corner.folder / "startup", corner.folder / "ripple"
    logs = spice.run_many([
        ("startup", ring_deck(corner, code, "startup", step, ic), start_folder),
        ("ripple", ring_deck(corner, code, "ripple", step, ic), ripple_folder)])
    check_end(logs["startup"], start_folder, STARTUP_STOP_S)
    check_end(logs["ripple"], ripple_folder, RIPPLE_STOP_S)
    cpu_mark("ring")

    wave = measure.read_wrdata(start_folder / "wave.txt", RING_WAVE, repeats="keep_last")
    t = wave["time"]
    final = float(np.mean(wave["vring"][t >= STARTUP_STOP_S - FINAL_S]))
    print(f"startup_final_v = {final:.5f}")
    print(f"startup_settle_ns = {settling(t, wave['vring'], EN_AT_S, final, SETTLE_TOL) * 1e9:.3f}")
    print(f"startup_window_ns = {STARTUP_HOLD_S * 1e9:g}")
    print(f"startup_deviation_pct = "
          f"{100 * deviation_after(t, wave['vring'], EN_AT_S + STARTUP_HOLD_S, final):.4f}")

    wave = measure.read_wrdata(ripple_folder / "wave.txt", RING_WAVE, repeats="keep_last")
    t = wave["time"]
    t0, t1 = RIPPLE_SETTLE_S, RIPPLE_STOP_S
    supply = tone_amplitudes(t, wave["vdd"], TONES_HZ, t0, t1)
    ring = tone_amplitudes(t, wave["vring"], TONES_HZ, t0, t1)
    vlp = tone_amplitudes(t, wave["vlp"], TONES_HZ, t0, t1)
    for k, tone in enumerate(TONES_HZ):
        label = f"{tone / 1e6:g}mhz"
        print(f"rejection_{label}_db = {rejection_db(supply[k], ring[k]):.3f}")
        print(f"vlp_rejection_{label}_db = {rejection_db(supply[k], vlp[k]):.3f}")
    inside = t >= t0
    i_ring = float(np.mean(wave["iring"][inside]))
    vring = float(np.mean(wave["vring"][inside]))
    print(f"ring_current_ma = {i_ring * 1e3:.4f}")
    print(f"vring_v = {vring:.5f}")
    print(f"drop_ring_mv = {(float(np.mean(wave['vdd'][inside])) - vring) * 1e3:.3f}")
    print(f"drop_ring_power_mw = {(corner.vdd - vring) * i_ring * 1e3:.4f}")
    band0 = mean_frequency(t, wave["ph0"], corner.vdd / 2, t0, t1)
    print(f"band0_ghz = {band0 / 1e9:.5f}")
    reading, level = detector_running(t, wave["sat"], SAT_FROM_S, corner.vdd)
    print(f"sat_running = {reading}")
    print(f"sat_running_worst_v = {level:.4f}")

    # A run of the code below with the ring would cost another ring
    # transient, so the code below is judged by its operating point.
    if code == 0:
        print("note: code 0 is chosen, so there is no code below to read")
        agree = reading == 1
    else:
        below = 1 if table[code - 1]["sat"] > 0.5 else 0
        print(f"sat_running_below = {below}")
        print("note: sat_running_below is the operating point of the code below, not a transient")
        agree = reading == 1 and below == 0
    print(f"sat_agree = {1 if agree else 0}")


# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------

RAMP_EN_S       = 400e-9
RAMP_STOP_S     = 8e-6
RAMP_FINAL_S    = 0.2e-6    # end of the ramp that gives the final values
RAMP_PACE_S     = (-0.5e-9, 3e-9)   # around the en edge, from en
RAMP_PACE_STEP_S = 2e-12
RAMP_ATTEMPTS   = 4
RAMP_SAMPLES_S  = (0.02e-6, 0.1e-6, 0.5e-6, 1e-6, 2e-6, 2.5e-6, 3e-6, 5e-6, 7e-6)
SPREAD_SEEDS    = tuple(range(201, 231))
SPREAD_SIGMA_V  = 0.02      # threshold offset sigma of the specification


def measured_stand_in(corner):
    folder = corner.folder / "load"
    text = spice.run(load_deck(corner, STEP_S), folder)
    check_end(text, folder, LOAD_STOP_S)
    wave = measure.read_wrdata(folder / "wave.txt", LOAD_WAVE)
    inside = wave["time"] >= LOAD_AFTER_S
    current = -float(np.mean(wave["iring"][inside]))
    frequency = mean_frequency(wave["time"], wave["ph0"], corner.vdd / 2, LOAD_AFTER_S, LOAD_STOP_S)
    return stand_in(current, corner.vdd - LOAD_DROP_V, frequency)


def pacing(start, stop, step, index=0):
    """A source on its own resistor with a corner every step from start to
    stop, so the time step stays below step there."""
    if not (0 < step and start < stop):
        raise ValueError("pacing window or step out of order")
    count = int(round((stop - start) / step)) + 1
    points = [f"{start + k * step:.5e} {k % 2}m" for k in range(count)]
    lines = [f"Vpace{index} pace{index} 0 pwl("]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, count, 8)]
    lines += ["+ )", f"Rpace{index} pace{index} 0 1k"]
    return "\n".join(lines)


def stalled_at(log):
    """Time at which a transient stopped with too small a step, or None."""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log)
    return float(match.group(1)) if match else None


def ramp_mode(corner):
    print("note: schematic; the ring's linear stand-in is the load for the whole ramp;"
          " the time step is held to 2 ps around the en edge and wherever it stalled")
    rload, cload = measured_stand_in(corner)
    table, _ = code_table(corner, rload, cload, "lin")
    code = chosen_code([row["sat"] for row in table])
    params = code_bits(code)
    params.update({"rload": f"{rload:.6e}", "cload": f"{cload:.6e}",
                   "ten": f"{RAMP_EN_S:.3e}", "tstop": f"{RAMP_STOP_S:.3e}"})
    folder = corner.folder / "ramp"

    # The fast-charge pulse's end also stalls a 0.5 ns step, at a time that
    # moves with the corner, so each stall adds a paced window and the ramp
    # runs again.
    windows = [(RAMP_EN_S + RAMP_PACE_S[0], RAMP_EN_S + RAMP_PACE_S[1])]
    for attempt in range(RAMP_ATTEMPTS):
        tail = "\n".join(pacing(start, stop, RAMP_PACE_STEP_S, k)
                         for k, (start, stop) in enumerate(windows))
        try:
            text = spice.run(spice.assemble(corner, ROOT / "benches" / "ldo_ramp.sp", params, tail),
                             folder)
            break
        except SimulationError:
            at = stalled_at((folder / "run.log").read_text(errors="replace"))
            if at is None or attempt == RAMP_ATTEMPTS - 1:
                raise
            print(f"note: the ramp stalled at {at * 1e6:.4f} us and runs again paced there")
            windows.append((at - 3e-9, at + 2e-9))
    check_end(text, folder, RAMP_STOP_S)
    wave = measure.read_wrdata(folder / "wave.txt", ["vring", "vlp", "vref", "sat", "fast"],
                               repeats="keep_last")
    t = wave["time"]
    fast_end = measure.crossings(t, wave["fast"], corner.vdd / 2, "fall")
    print(f"code = {code}")
    print(f"fast_charge_us = {(fast_end[-1] - RAMP_EN_S) * 1e6:.4f}")
    sat_rise = measure.crossings(t, wave["sat"], corner.vdd / 2, "rise")
    sat_rise = sat_rise[sat_rise > RAMP_EN_S]
    if sat_rise.size == 0:
        raise SimulationError("sat never rose after en")
    print(f"sat_high_us = {(sat_rise[0] - RAMP_EN_S) * 1e6:.4f}")
    end = t >= RAMP_STOP_S - RAMP_FINAL_S
    for name in ("vring", "vlp", "vref"):
        final = float(np.mean(wave[name][end]))
        for tol, label in ((1e-2, "1pct"), (1e-3, "0p1pct")):
            settle = settling(t, wave[name], RAMP_EN_S, final, tol)
            print(f"{name}_settle_{label}_us = {settle * 1e6:.4f}")
        print(f"{name}_end_minus_op_mv = {(final - table[code][name]) * 1e3:.4f}")
    for after in RAMP_SAMPLES_S:
        index = int(np.searchsorted(t, RAMP_EN_S + after))
        print(f"ramp_at_{after * 1e6:g}us: vring {wave['vring'][index]:.5f} V,"
              f" vlp {wave['vlp'][index]:.5f} V, sat {wave['sat'][index]:.3f} V")


def seed_outcome(drops, sat):
    """Chosen code, drop there, threshold bracket midpoint and outcome text of
    one seed. drops and sat hold None where a code has no operating point."""
    missing = [code for code in range(CODES) if drops[code] is None]
    if missing:
        return None, None, None, "no operating point at code " + ", ".join(map(str, missing))
    try:
        code = chosen_code(sat)
    except ValueError as error:
        return None, None, None, f"no code ({error})"
    if code == 0:
        return code, drops[0], None, f"code 0, drop {drops[0] * 1e3:.2f} mV, threshold below code 0"
    threshold = (drops[code - 1] + drops[code]) / 2
    return code, drops[code], threshold, (f"code {code}, drop {drops[code] * 1e3:.2f} mV,"
                                          f" threshold {threshold * 1e3:.2f} mV")


def spread_mode(corner):
    print(f"note: schematic; one {SPREAD_SIGMA_V * 1e3:g} mV sigma delvtrand offset on every"
          f" transistor of kbs_ldo and kbs_bias_gm, {len(SPREAD_SEEDS)} fixed seeds, linear stand-in load;"
          " a seed's threshold is the midpoint of the drops at its chosen code and the code below")
    from model import mismatch
    rload, cload = measured_stand_in(corner)
    base = lin_deck(corner, rload, cload, 0)
    library = mismatch.subcircuits(corner.netlist.read_text())
    top = [line for line in mismatch.logical_lines(base)
           if line.startswith("xbias") or line.startswith("xldo")]
    devices = sorted(name for name, _, _ in mismatch.transistors(top, library))
    nominal = chosen_code([row["sat"] for row in code_table(corner, rload, cload, "nominal")[0]])
    print(f"code_nominal = {nominal}")
    print(f"devices_offset = {len(devices)}")
    fixed, thresholds, chosen, codes = [], [], [], []
    no_code = no_op = 0
    for seed in SPREAD_SEEDS:
        generator = np.random.default_rng(seed)
        offsets = dict(zip(devices, generator.normal(0.0, SPREAD_SIGMA_V, len(devices))))
        table, _ = code_table(corner, rload, cload, f"seed{seed}", offsets, strict=False)
        drops = [None if row is None else corner.vdd - row["vring"] for row in table]
        sat = [None if row is None else row["sat"] for row in table]
        code, drop, threshold, text = seed_outcome(drops, sat)
        print(f"seed {seed}: {text}")
        if drops[nominal] is not None:
            fixed.append(drops[nominal])
        if text.startswith("no operating point"):
            no_op += 1
        elif code is None:
            no_code += 1
        else:
            codes.append(code)
            chosen.append(drop)
            if threshold is not None:
                thresholds.append(threshold)
    for name, values in ((f"drop_code{nominal}", fixed), ("threshold", thresholds),
                         ("drop_chosen", chosen)):
        if len(values) < 2:
            raise ValueError(f"{len(values)} seeds with a {name.replace('_', ' ')}, too few for a spread")
        print(f"{name}_seeds = {len(values)}")
        print(f"{name}_mean_mv = {np.mean(values) * 1e3:.3f}")
        print(f"{name}_sigma_mv = {np.std(values, ddof=1) * 1e3:.3f}")
    print(f"drop_chosen_max_mv = {max(chosen) * 1e3:.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"seeds_without_code = {no_code}")
    print(f"seeds_without_op = {no_op}")


def main():
    started = time.process_time()
    try:
        corner = spice.Corner.from_environment()
        mode = sys.argv[1] if len(sys.argv) > 1 else "bench"
        modes = {"bench": bench_mode, "ramp": ramp_mode, "spread": spread_mode}
        if mode not in modes:
            raise SimulationError(f"unknown mode {mode}")
        modes[mode](corner)
    except (SimulationError, ValueError) as error:
        print(f"ldo bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
