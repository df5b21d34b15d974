#!/usr/bin/env python3
# ============================================================================
# pushing.py  Supply pushing bench and ripple jitter of kobringspine
# ============================================================================

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench                     # noqa: E402
from model import logic                     # noqa: E402
from model import loop_model as lm          # noqa: E402
from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

LOOP_N          = 16
F_TARGET        = LOOP_N * lm.FREF_HZ
STEP_V          = 5e-3      # supply step either side
START_S         = 1.2e-9    # start-up hold of the ring deck
SETTLE_S        = 0.5e-9    # left out at the start of each plateau
PLATEAU_CYCLES  = 16        # measured ring cycles of each plateau
PLATEAUS        = 6
MIN_EDGES       = 8         # rising edges a plateau must hold
FREQUENCY_TOL   = 0.01      # ring within 1% of F_TARGET at the nominal supply
HOLD_TOL_V      = 1e-3      # operating point within 1 mV of the locked vctrl
RIPPLE_V        = 1e-3      # ripple amplitude (peak)
GAIN_POINTS     = (1e5, 1e6, 1e7, 3e7, 1e8)
RIPPLE_POINTS   = (1e6, 1e7)
WAVE_NAMES      = ["ph0", "vring", "vload"]
AC_NAMES        = ["gain_re", "gain_im"]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def plateau_frequencies(t, v, level, start, length, count, settle):
    """Mean frequency of v's rising edges on each of count plateaus.

    Plateau k spans start + k length to start + (k + 1) length, and its first
    settle seconds are left out. The frequency is the number of whole cycles
    between the first and last edge over their spacing.
    """
    for name, value in (("start", start), ("length", length), ("settle", settle)):
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative")
    if not length > settle:
        raise ValueError("settle leaves nothing of the plateau")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive integer, got {count}")
    t = np.asarray(t, dtype=float)
    if t.size and start + count * length > t[-1] + 1e-15:
        raise ValueError(f"record ends at {t[-1]:.4e} s, before plateau {int(count) - 1} ends")
    edges = measure.crossings(t, v, level, "rise")
    result = []
    for k in range(int(count)):
        low = start + k * length + settle
        high = start + (k + 1) * length
        inside = edges[(edges >= low) & (edges <= high)]
        if inside.size < MIN_EDGES:
            raise ValueError(f"plateau {k} holds {inside.size} rising edges, "
                             f"at least {MIN_EDGES} needed")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def pushing_hz_per_v(f_low, f_high, step_v):
    """Central difference df/dV from steps of -step_v and +step_v."""
    values = (f_low, f_high, step_v)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("pushing inputs must be finite")
    if not step_v > 0:
        raise ValueError(f"supply step must be positive, got {step_v}")
    if not (f_low > 0 and f_high > 0):
        raise ValueError("frequencies must be positive")
    return (f_high - f_low) / (2 * step_v)


def fractional(k_hz_per_v, vdd, frequency):
    """(df/f)/(dV/V) at a supply vdd and a frequency."""
    if not (vdd > 0 and frequency > 0):
        raise ValueError("supply and frequency must be positive")
    return k_hz_per_v * vdd / frequency


def read_ac(path):
    """Frequencies and complex values of a wrdata file of gain_re, gain_im."""
    data = measure.read_wrdata(path, AC_NAMES)
    if np.any(data["time"] <= 0):
        raise ValueError(f"{path}: frequencies must be positive")
    return data["time"], data["gain_re"] + 1j * data["gain_im"]


def gain_at(f, gain, f_at):
    """Complex gain at f_at, interpolated in log frequency.

    The magnitude is interpolated in dB and the phase after unwrapping, so a
    phase near 180 degrees does not cancel between two points.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.shape != gain.shape or f.size < 2:
        raise ValueError("frequency and gain must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gain))):
        raise ValueError("ac data holds NaN or infinite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise ValueError("ac data holds a zero gain")
    if not f[0] * (1 - 1e-9) <= f_at <= f[-1] * (1 + 1e-9):
        raise ValueError(f"{f_at:.4g} Hz lies outside the sweep "
                         f"({f[0]:.4g} to {f[-1]:.4g} Hz)")
    x = np.log(f)
    level = np.interp(math.log(f_at), x, np.log(np.abs(gain)))
    angle = np.interp(math.log(f_at), x, np.unwrap(np.angle(gain)))
    return complex(np.exp(level) * np.exp(1j * angle))


def error_transfer(p, f_hz):
    """E(j 2 pi f) = 1 / (1 + L) of the closed loop, as 1 - H."""
    return 1 - lm.closed_loop(p, f_hz)


def ripple_jitter_ps(f_ripple, amplitude_v, k_direct, k_vco, g_vctrl,
                     error, f_out):
    """Output jitter in ps rms from a sinusoidal supply ripple.

    A ripple V(s) of amplitude_v (peak) moves the oscillator frequency by
    K_s(s) V(s), with K_s = K_direct + K_vco G(s) in Hz/V and G = vctrl / vdd
    with the loop open. In closed loop the error transfer E = 1 / (1 + L)
    high-passes the oscillator's phase:

        theta_out(s) = E(s) 2 pi K_s(s) V(s) / s,   s = j 2 pi f_ripple

    and the sinusoid's time deviation is theta_out / (2 pi f_out), whose rms
    is the peak over the square root of 2.
    """
    values = (f_ripple, amplitude_v, k_direct, k_vco, f_out)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("ripple inputs must be finite")
    if not (f_ripple > 0 and f_out > 0 and amplitude_v >= 0):
        raise ValueError("ripple and output frequencies must be positive")
    for name, value in (("g_vctrl", g_vctrl), ("error", error)):
        if not (math.isfinite(complex(value).real) and math.isfinite(complex(value).imag)):
            raise ValueError(f"{name} is not finite")
    s = 2j * math.pi * f_ripple
    k_supply = k_direct + k_vco * complex(g_vctrl)
    theta = complex(error) * 2 * math.pi * k_supply * amplitude_v / s
    return abs(theta) / (2 * math.pi * f_out) / math.sqrt(2) * 1e12


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def plateau_length():
    return SETTLE_S + PLATEAU_CYCLES / F_TARGET


def ring_deck(corner, band, vset, step_v, plateaus):
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    params.update({"vset": f"{vset:.6f}", "dv": f"{step_v:.6e}",
                   "tplat": f"{plateau_length():.6e}", "nplat": plateaus})
    return spice.assemble(corner, ROOT / "benches" / "pushing.sp", params)


def filter_deck(corner, trim, vtarget):
    params = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    params["vtarget"] = f"{vtarget:.6f}"
    return spice.assemble(corner, ROOT / "benches" / "pushing_lf.sp", params)


def ring_result(text, folder, corner, plateaus):
    """Frequencies of the plateaus of one ring run, after its end is checked."""
    found = spice.figures(text)
    reached, = spice.require(found, ["tstop_reached"], folder.name)
    tstop = START_S + plateaus * plateau_length()
    if reached < tstop * (1 - 1e-6):
        raise SimulationError(f"{folder.name} stopped at {reached:.4e} s of {tstop:.4e} s")
    wave = measure.read_wrdata(folder / "wave.txt", WAVE_NAMES)
    return plateau_frequencies(wave["time"], wave["ph0"], corner.vdd / 2, START_S,
                               plateau_length(), plateaus, SETTLE_S)


def filter_result(text, folder, vtarget):
    found = spice.figures(text)
    lock_v, stiff_v, runs = spice.require(
        found, ["lock_vctrl_v", "stiff_vctrl_v", "ac_runs"], folder.name)
    preset_v, preset_vref = spice.require(
        found, ["preset_vctrl_v", "preset_vref_v"], folder.name)
    for label, value in (("lock", lock_v), ("stiff", stiff_v)):
        if abs(value - vtarget) > HOLD_TOL_V:
            raise SimulationError(f"{label} operating point holds vctrl at {value:.4f} V,"
                                  f" not {vtarget:.4f} V")
    if runs != 3:
        raise SimulationError(f"{folder.name} ended after {runs:.0f} ac runs")
    sweeps = {name: read_ac(folder / f"ac_{name}.txt") for name in ("lock", "stiff", "preset")}
    return sweeps, preset_v, preset_vref


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def logic_code(codes, name, N, low, high):
    """One code that the logic printed for N, checked as an integer in range."""
    key = f"{name}_n{N}"
    if key not in codes:
        raise SimulationError(f"the logic printed no {key}")
    value = codes[key]
    if not (math.isfinite(value) and value == int(value) and low <= value <= high):
        raise SimulationError(f"the logic printed {key} = {value}, not a code from {low} to {high}")
    return int(value)


def label(f_hz):
    return f"{f_hz / 1e6:g}mhz" if f_hz >= 1e6 else f"{f_hz / 1e3:g}khz"


def pushing_mode(corner):
    print("note: every figure is from the schematic at this corner; ripple_jitter_* come"
          " from the loop model's transfer functions with the schematic's pushing")
    blocks = bench.read_blocks(bench.run_blocks(corner))

    # band and trim at N = 16 from the RTL, as in the model bench
    params_file = corner.folder / "pll_params.txt"
    bench.write_pll_params(params_file, corner, blocks)
    folder = corner.folder / "logic"
    folder.mkdir(exist_ok=True)
    try:
        codes = logic.corner_codes(params_file, folder)
    except logic.LogicError as error:
        raise SimulationError(str(error)) from error
    band = logic_code(codes, "band", LOOP_N, 0, 7)
    trim = logic_code(codes, "trim", LOOP_N, lm.TRIM_MIN, lm.TRIM_MAX)
    params = bench.parameters_for(corner, blocks, LOOP_N, band, trim)
    kvco = float(params.curve.kvco(params.v_lock))
    print(f"band = {band}")
    print(f"trim = {trim}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"vctrl_fit_v = {params.v_lock:.5f}")
    print(f"bandwidth_mhz = {lm.bandwidth_mhz(params):.4f}")

    # free-running ring at the fitted vctrl, and the vctrl for 4.0 GHz
    free_folder = corner.folder / "push_free"
    text = spice.run(ring_deck(corner, band, params.v_lock, 0.0, 1), free_folder)
    free, = ring_result(text, free_folder, corner, 1)
    vset = params.v_lock + (F_TARGET - free) / kvco
    print(f"free_at_fit_ghz = {free / 1e9:.5f}")
    print(f"vctrl_v = {vset:.5f}")

    # supply steps on the ring, and the filter's supply path, side by side
    ring_folder, lf_folder = corner.folder / "push_ring", corner.folder / "push_filter"
    logs = spice.run_many([
        ("ring", ring_deck(corner, band, vset, STEP_V, PLATEAUS), ring_folder),
        ("filter", filter_deck(corner, trim, vset), lf_folder)])
    f = ring_result(logs["ring"], ring_folder, corner, PLATEAUS)
    if abs(f[0] / F_TARGET - 1) > FREQUENCY_TOL:
        raise SimulationError(f"ring runs at {f[0] / 1e9:.4f} GHz at vctrl = {vset:.4f} V,"
                              f" not within {100 * FREQUENCY_TOL:g}% of 4.0 GHz")
    k_ring = pushing_hz_per_v(f[1], f[2], STEP_V)
    k_all = pushing_hz_per_v(f[3], f[4], STEP_V)
    print(f"ring_ghz = {f[0] / 1e9:.5f}")
    print(f"push_drift_mhz = {(f[5] - f[0]) / 1e6:.3f}")
    print(f"push_direct_mhz_per_mv = {k_ring / 1e9:.4f}")
    print(f"push_direct_fractional = {fractional(k_ring, corner.vdd, f[0]):.4f}")
    print(f"push_supply_mhz_per_mv = {k_all / 1e9:.4f}")
    print(f"push_supply_fractional = {fractional(k_all, corner.vdd, f[0]):.4f}")

    sweeps, preset_v, preset_vref = filter_result(logs["filter"], lf_folder, vset)
    worst = 0.0
    for f_hz in GAIN_POINTS:
        lock = gain_at(*sweeps["lock"], f_hz)
        stiff = gain_at(*sweeps["stiff"], f_hz)
        preset = gain_at(*sweeps["preset"], f_hz)
        worst = max(worst, abs(stiff - lock) / abs(lock))
        print(f"push_vctrl_gain_{label(f_hz)} = {abs(lock):.4f}")
        print(f"push_vctrl_phase_{label(f_hz)}_deg = {math.degrees(np.angle(lock)):.2f}")
        print(f"push_preset_gain_{label(f_hz)} = {abs(preset):.4f}")
    print(f"push_hold_effect_pct = {100 * worst:.4f}")
    print(f"preset_vctrl_v = {preset_v:.5f}")
    print(f"preset_vref_v = {preset_vref:.5f}")

    # both paths with the loop open, and the ripple jitter in closed loop
    # The ripple takes the whole-supply pushing, because the ring's loads sit
    # on the same vdd as the ring.
    print(f"ripple_peak_mv = {RIPPLE_V * 1e3:g}")
    low = gain_at(*sweeps["lock"], GAIN_POINTS[0])
    print(f"push_open_{label(GAIN_POINTS[0])}_mhz_per_mv = {abs(k_all + kvco * low) / 1e9:.4f}")
    for f_hz in RIPPLE_POINTS:
        g = gain_at(*sweeps["lock"], f_hz)
        closed = ripple_jitter_ps(f_hz, RIPPLE_V, k_all, kvco, g,
                                  complex(error_transfer(params, f_hz)), F_TARGET)
        opened = ripple_jitter_ps(f_hz, RIPPLE_V, k_all, kvco, g, 1.0, F_TARGET)
        print(f"ripple_jitter_{label(f_hz)}_ps = {closed:.4f}")
        print(f"ripple_open_jitter_{label(f_hz)}_ps = {opened:.4f}")


def main():
    started = time.process_time()
    try:
        corner = spice.Corner.from_environment()
        pushing_mode(corner)
    except (SimulationError, ValueError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
