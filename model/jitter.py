#!/usr/bin/env python3
# ============================================================================
# jitter.py  Random jitter from impulse sensitivity and device noise
# ============================================================================

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fits                      # noqa: E402
from model import loop_model as lm          # noqa: E402
from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

BOLTZMANN      = 1.380649e-23
F_TARGET       = 16 * lm.FREF_HZ
F_LOW          = 1e5       # integration band
F_HIGH         = 125e6
GRID_POINTS    = 400       # log grid of the integration

# A -0.5 fC kick at 0.5 ps stopped with a time step too small at tt, whatever
# the kick's width or a shift of its time, and passed at 0.4 ps.
ISF_STEP_S     = 0.4e-12   # largest and only time step of the kick runs
FREE_S         = 3e-9      # free run that sets the kick run's vctrl
FREE_CYCLES    = 6         # its last cycles, measured
WARM_S         = 2.5e-9    # kick run before the first kick
KICK_CHARGE    = 0.5e-15
KICK_WIDTH_S   = 2e-12     # triangle base
KICK_CYCLES    = 2         # cycles from one kick to the next
KICKS          = (("out", 32), ("tail", 16), ("switch", 12))
BIAS_POINTS    = 32        # K, bias points over one cycle
FINE_POINTS    = 512       # phase grid of the cycle averages
WHITE_HZ       = 1e9       # the drain noise is white here

SWEEP_START    = 1e4
SWEEP_STOP     = 1e10

# Edge noise of the divider and PFD, estimated as kT/C on each switching node
# over its slew. The node count follows the cells (buffer, two-stage divider,
# PFD input and state, pump switch driver). The load and slew are assumed
# (about 14 fins with their wire, a 23 ps edge), not measured.
EDGE_NODES_FB  = 12
EDGE_NODES_REF = 4
EDGE_NODE_F    = 1.0e-15
EDGE_SLEW      = 30e-3 / 1e-12

# Source names of the report, in print order.
SOURCES = ("ring_thermal", "ring_flicker", "r1", "r3", "vref", "ota", "pump",
           "bias", "divider_pfd")


# ----------------------------------------------------------------------------
# Periodic sequences on the cycle
# ----------------------------------------------------------------------------

def periodic_sample(x, y, xq):
    """y(xq) by linear interpolation of samples (x, y) of a 1-periodic function."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("phases and values must be 1-D arrays of equal length, two or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("phases or values hold NaN or infinite values")
    x = np.mod(x, 1.0)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share one phase")
    xs = np.concatenate(([x[-1] - 1.0], x, [x[0] + 1.0]))
    ys = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.mod(np.asarray(xq, dtype=float), 1.0), xs, ys)


def fine_grid():
    return (np.arange(FINE_POINTS) + 0.5) / FINE_POINTS


# ----------------------------------------------------------------------------
# Impulse sensitivity from kick runs of both signs
# ----------------------------------------------------------------------------

def staircase(plus, minus):
    """Half the crossing-time difference of the +q and -q runs, edge by edge.

    Anything that both runs share, start-up and drift included, cancels, and
    so does the second-order response to the kick.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.ndim != 1 or plus.shape != minus.shape or plus.size < 2:
        raise ValueError(f"{plus.size} crossings of the +q run against {minus.size} of the -q run")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise ValueError("crossings hold NaN or infinite values")
    if np.max(np.abs(plus - minus)) > 0.25 * np.min(np.diff(plus)):
        raise ValueError("the two runs' crossings do not pair up")
    return 0.5 * (plus - minus), 0.5 * (plus + minus)


def kick_shifts(edge_pairs, kick_times, period):
    """Delay of the crossings that each kick adds, in s (positive is late).

    edge_pairs lists (+q crossings, -q crossings) of one or more edges. The
    level after kick k is the mean over [t_k + period, t_k+1), so each kick
    has settled for one cycle first, and the level before the first kick is
    the mean over the two periods before it.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or kick_times.size < 1 or np.any(np.diff(kick_times) < 2 * period):
        raise ValueError("kicks must be at least two periods apart")
    times, delays = [], []
    for plus, minus in edge_pairs:
        delay, mean = staircase(plus, minus)
        times.append(mean)
        delays.append(delay)
    times = np.concatenate(times)
    delays = np.concatenate(delays)
    starts = np.concatenate(([kick_times[0] - 2 * period], kick_times + period))
    ends = np.concatenate((kick_times, [kick_times[-1] + 2 * period]))
    levels, spread = [], 0.0
    for start, end in zip(starts, ends):
        inside = (times >= start) & (times < end)
        if not np.any(inside):
            raise ValueError(f"no crossing between {start:.4e} and {end:.4e} s")
        levels.append(np.mean(delays[inside]))
        spread = max(spread, float(np.ptp(delays[inside])))
    return np.diff(np.array(levels)), spread


def kick_phases(rises, kick_times, width):
    """Phase of each kick's centre after the last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    centres = np.asarray(kick_times, dtype=float) + 0.5 * width
    index = np.searchsorted(rises, centres) - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise ValueError("a kick lies outside the measured crossings")
    return (centres - rises[index]) / (rises[index + 1] - rises[index])


def sensitivity(shifts, charge, frequency):
    """Phase advance per charge in rad/C from crossing delays of a kick."""
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError("kick charge must be finite and non-zero")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    return -2 * math.pi * frequency * np.asarray(shifts, dtype=float) / charge


# ----------------------------------------------------------------------------
# Phase noise from cyclostationary device noise
# ----------------------------------------------------------------------------

def white_coefficient(gamma, psd):
    """Mean of Gamma^2 S over the cycle, in rad^2/s (Gamma in rad/C, S in A^2/Hz).

    S_phi(f) = this / (2 pi f)^2 is the one-sided phase noise and L(f) half
    of it, the form of "A General Theory of Phase Noise in Electrical
    Oscillators" (Hajimiri and Lee), with Gamma / q_max taken as one factor
    and the noise's modulation over the cycle inside the mean.
    """
    gamma = np.asarray(gamma, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if gamma.shape != psd.shape or gamma.size < 2:
        raise ValueError("sensitivity and noise must have one value per phase")
    if np.any(psd < 0) or not np.all(np.isfinite(psd * gamma)):
        raise ValueError("noise must be finite and not negative")
    return float(np.mean(gamma ** 2 * psd))


def flicker_coefficient(gamma, psd):
    """(Mean of Gamma sqrt(S))^2 over the cycle, for a source that is one
    process modulated over the cycle. Only the DC part of the effective
    sensitivity converts it, as in the same paper."""
    gamma = np.asarray(gamma, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if gamma.shape != psd.shape or gamma.size < 2:
        raise ValueError("sensitivity and noise must have one value per phase")
    if np.any(psd < 0) or not np.all(np.isfinite(psd * gamma)):
        raise ValueError("noise must be finite and not negative")
    return float(np.mean(gamma * np.sqrt(psd)) ** 2)


def integrated_jitter_s(f, s_phi, f_carrier, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter in s of a one-sided phase noise s_phi (rad^2/Hz) from f_low to f_high."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise ValueError("frequency and spectrum must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_phi))):
        raise ValueError("spectrum holds NaN or infinite values")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(s_phi < 0):
        raise ValueError("spectrum must not be negative")
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise ValueError(f"spectrum covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")
    if not f_carrier > 0:
        raise ValueError("carrier frequency must be positive")

    # trapezoid in log frequency
    x = np.log(f)
    grid = np.linspace(math.log(f_low), math.log(f_high), 4001)
    level = np.interp(grid, x, np.log(np.maximum(s_phi, 1e-300)))
    power = float(np.trapezoid(np.exp(level + grid), grid))
    return math.sqrt(power) / (2 * math.pi * f_carrier)


def fold_pulse(f, f_psd, psd, f_ref, width, harmonics=4000):
    """PSD at f of a current noise gated by a pulse of width once a period.

    The gate w(t) has Fourier coefficients c_k = d sinc(k d) with d = width
    f_ref, so the gated noise is sum_k |c_k|^2 S(|f - k f_ref|). Above the
    last harmonic the rest of sum |c_k|^2 = d takes S at the sweep's top.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    f_psd = np.asarray(f_psd, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f_psd.ndim != 1 or f_psd.shape != psd.shape or f_psd.size < 2:
        raise ValueError("noise sweep must be 1-D arrays of equal length")
    if np.any(np.diff(f_psd) <= 0) or f_psd[0] <= 0 or np.any(psd < 0):
        raise ValueError("noise sweep must rise in frequency and hold no negative PSD")
    if not np.all(np.isfinite(psd)):
        raise ValueError("noise sweep holds NaN or infinite values")
    if not (f_ref > 0 and 0 < width * f_ref <= 1):
        raise ValueError("pulse width must lie inside one period")
    duty = width * f_ref
    k = np.arange(-harmonics, harmonics + 1)
    weight = (duty * np.sinc(k * duty)) ** 2
    x, y = np.log(f_psd), np.log(np.maximum(psd, 1e-300))

    def level(g):
        g = np.clip(np.abs(g), f_psd[0], None)
        return np.exp(np.interp(np.log(g), x, y))

    result = np.array([np.dot(weight, level(value - k * f_ref)) for value in f])
    return result + (duty - weight.sum()) * psd[-1]


# ----------------------------------------------------------------------------
# ngspice noise files
# ----------------------------------------------------------------------------

SUFFIXES = re.compile(r"_(1overf|id|ig\w*|corl|rd|rg|rs|thermal|shot|flicker)$")


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    head, marker, values = text.partition("\nValues:\n")
    if not marker:
        raise ValueError(f"{path}: no Values section")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.MULTILINE)
    if not (count and points):
        raise ValueError(f"{path}: header lacks the variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = re.findall(r"^\t(\d+)\t(\S+)\t", head.split("Variables:", 1)[-1], re.MULTILINE)
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names listed of {count}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path}: garbled values") from None
    if numbers.size != points * (count + 1):
        raise ValueError(f"{path}: {numbers.size} values, {points * (count + 1)} expected")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")
    found = {}
    for column, (_, name) in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        found[name] = table[:, column]
    if "frequency" not in found:
        raise ValueError(f"{path}: no frequency vector")
    return found


def contributions(raw):
    """{instance: (total PSD, flicker PSD)} of a noise plot, in unit^2/Hz."""
    result = {}
    for name, values in raw.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum" or SUFFIXES.search(name):
            continue
        instance = name[len("onoise_"):]
        flicker = raw.get(name + "_1overf", np.zeros_like(values))
        instance = re.sub(r"^[a-z]\.", "", instance)
        result[instance] = (values ** 2, flicker ** 2)
    if not result:
        raise ValueError("noise plot holds no contributions by device")
    return result


# ----------------------------------------------------------------------------
# Ring stage devices
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    sizes: str


def stage_devices(path=ROOT / "cells" / "kbs_ring_stage.sp"):
    devices = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn":
            if len(words) < 6:
                raise ValueError(f"{path}: short device line {line!r}")
            devices.append(Device(words[0][1:].lower(), *[w.lower() for w in words[1:6]],
                                  " ".join(words[6:])))
    if not devices:
        raise ValueError(f"{path}: no devices")
    return devices


STAGE_PORTS = {"outp": "r1p", "outn": "r1n", "inp": "r4n", "inn": "r4p"}


def node_voltage(node, wave, index, vdd, vset, band):
    if node == "vdd":
        return vdd
    if node == "vss":
        return 0.0
    if node == "vctrl":
        return vset
    if re.fullmatch(r"b[0-2]", node):
        return vdd * ((band >> int(node[1])) & 1)
    return float(wave[STAGE_PORTS.get(node, node)][index])


def device_noise_deck(devices, biases):
    """Lines holding every device at every bias point, and a noiseless sum
    of their drain currents as the output."""
    lines, chain = [], "0"
    for k, bias in enumerate(biases):
        for device in devices:
            tag = f"k{k:02d}_{device.name}"
            nodes = []
            for role in ("drain", "gate", "source", "bulk"):
                node = f"{tag}_{role[0]}"
                stimulus = " ac 1" if k == 0 and not lines else ""
                lines.append(f"V{tag}_{role[0]} {node} 0 dc {bias[device.name][role]:.6f}{stimulus}")
                nodes.append(node)
            lines.append(f"N{tag} {' '.join(nodes)} {device.model} {device.sizes}"
                         f"   $ N{device.name} of kbs_ring_stage at bias point {k}")
            lines.append(f"H{tag} s_{tag} {chain} V{tag}_d 1")
            chain = f"s_{tag}"
    return lines, chain


def footer_name(devices):
    names = [device.name for device in devices if device.gate == "vctrl"]
    if len(names) != 1:
        raise ValueError(f"{len(names)} footers found in the ring stage")
    return names[0]


def device_nodes(device):
    """(drain, source) sensitivity keys of a device's channel noise."""
    return device.drain, device.source


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def isf_deck(corner, band, vset, tstop, kicks, charge, probes):
    params = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    params["vset"] = f"{vset:.6f}"
    peak = 2 * charge / KICK_WIDTH_S
    lines = []
    for node, times in kicks.items():
        points = ["0 0"] + [f"{t:.6e} 0 {t + KICK_WIDTH_S / 2:.6e} {peak:.6e} {t + KICK_WIDTH_S:.6e} 0"
                            for t in times]
        lines.append(f"Ikick_{node.replace('.', '_')} 0 {node} pwl({' '.join(points)})"
                     f"   $ {charge * 1e15:+.3f} fC kicks, small against the node's swing")
    control = "\n".join(lines + [
        ".control",
        "set wr_singlescale",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"tran {ISF_STEP_S:.3e} {tstop:.6e} 0 {ISF_STEP_S:.3e} uic",
        "let tend = time[length(time) - 1]",
        "echo tstop_reached = $&tend",
        "wrdata wave.txt " + " ".join(f"v({probe})" for probe in probes),
        ".endc",
    ])
    return spice.assemble(corner, ROOT / "benches" / "isf.sp", params, control)


def checked_wave(text, folder, tstop, probes):
    found = spice.figures(text)
    reached, = spice.require(found, ["tstop_reached"], folder.name)
    if reached < tstop * (1 - 1e-6):
        raise SimulationError(f"{folder.name} stopped at {reached:.4e} s of {tstop:.4e} s")
    wave = measure.read_wrdata(folder / "wave.txt", probes, repeats="keep_last")
    return {name.split(".")[-1] if name.startswith("xring.") else name: values
            for name, values in wave.items()}


def stage_probes(devices):
    internal = sorted({node for device in devices
                       for node in (device.drain, device.gate, device.source)
                       if node not in STAGE_PORTS and node not in ("vdd", "vss", "vctrl")
                       and not re.fullmatch(r"b[0-2]", node)})
    return (["ph0", "ph4"] + [f"xring.{node}" for node in STAGE_PORTS.values()]
            + [f"xring.xst1.{node}" for node in internal])


def kicked_switch(band):
    """The switch node of the lowest band bit that is on, or None."""
    for bit in range(3):
        if (band >> bit) & 1:
            return f"sb{bit}p"
    return None


def run_isf(corner, band, vset, kvco, devices, folder, kicked=None):
    """Sensitivities by node kind from kick runs of both signs. kicked maps
    a kind to (node, kicks) in place of the stage-1 nodes of KICKS."""
    probes = stage_probes(devices)
    half = corner.vdd / 2

    # free run, and the vctrl that gives the target at this step
    free_folder = folder / "isf_free"
    deck = isf_deck(corner, band, vset, FREE_S, {}, KICK_CHARGE, probes)
    wave = checked_wave(spice.run(deck, free_folder), free_folder, FREE_S, probes)
    rises = measure.crossings(wave["time"], wave["ph0"], half, "rise")
    if rises.size < FREE_CYCLES + 2:
        raise SimulationError(f"free ring gave {rises.size} rising edges")
    free = FREE_CYCLES / (rises[-1] - rises[-1 - FREE_CYCLES])
    vkick = vset + (F_TARGET - free) / kvco
    print(f"isf_free_ghz = {free / 1e9:.5f}")
    print(f"isf_vctrl_v = {vkick:.5f}")

    # kick schedule
    period = 1 / F_TARGET
    switch = kicked_switch(band)
    if kicked is None:
        nodes = {"out": "xring.r1p", "tail": "xring.xst1.tail"}
        if switch:
            nodes["switch"] = f"xring.xst1.{switch}"
        kicked = {kind: (nodes[kind], count) for kind, count in KICKS if kind in nodes}
    kicks, labels, slot = {}, [], 0
    for kind, (node, count) in kicked.items():
        times = [WARM_S + (slot + KICK_CYCLES * j + j / count) * period for j in range(count)]
        slot += KICK_CYCLES * count + 1
        kicks[node] = times
        labels += [kind] * count
    tstop = WARM_S + (slot + KICK_CYCLES) * period
    all_times = np.array(sorted(t for times in kicks.values() for t in times))

    jobs = []
    for sign, name in ((+1, "isf_plus"), (-1, "isf_minus")):
        jobs.append((name, isf_deck(corner, band, vkick, tstop, kicks, sign * KICK_CHARGE, probes),
                     folder / name))
    logs = spice.run_many(jobs)
    plus = checked_wave(logs["isf_plus"], folder / "isf_plus", tstop, probes)
    minus = checked_wave(logs["isf_minus"], folder / "isf_minus", tstop, probes)

    pairs = []
    for probe in ("ph0", "ph4"):
        for edge in ("rise", "fall"):
            a = measure.crossings(plus["time"], plus[probe], half, edge)
            b = measure.crossings(minus["time"], minus[probe], half, edge)
            a, b = a[a > WARM_S - 2 * period], b[b > WARM_S - 2 * period]
            if a.size != b.size:
                raise SimulationError(f"{probe} {edge}: {a.size} crossings against {b.size}")
            pairs.append((a, b))
    rises = measure.crossings(plus["time"], plus["r1p"], half, "rise")
    before = rises[rises < all_times[0]]
    if before.size < 3:
        raise SimulationError("kick run has too few cycles before the first kick")
    period_run = float(np.mean(np.diff(before[-3:])))
    shifts, spread = kick_shifts(pairs, all_times, period_run)
    phases = kick_phases(rises, all_times, KICK_WIDTH_S)
    gamma = sensitivity(shifts, KICK_CHARGE, 1 / period_run)
    print(f"isf_kicks = {all_times.size}")
    print(f"isf_kick_fc = {KICK_CHARGE * 1e15:.3f}")
    print(f"isf_step_ps = {ISF_STEP_S * 1e12:.2f}")
    print(f"isf_floor_fs = {spread * 1e15:.4f}")
    print(f"isf_ghz = {1e-9 / period_run:.5f}")

    labels = np.array(labels)
    isf = {}
    for kind in ("out", "tail", "switch"):
        chosen = labels == kind
        if np.any(chosen):
            isf[kind] = (phases[chosen], gamma[chosen])
            print(f"isf_{kind}_rms_rad_per_fc = {math.sqrt(np.mean(gamma[chosen] ** 2)) * 1e-15:.5f}")
            print(f"isf_{kind}_dc_rad_per_fc = {np.mean(gamma[chosen]) * 1e-15:.5f}")
    np.savetxt(folder / "isf.txt", np.column_stack([phases, gamma * 1e-15, labels == "out",
                                                   labels == "tail", labels == "switch"]),
               header="phase rad_per_fc out tail switch")

    # sign: a positive charge advances the node's rising edge and delays its falling edge
    if "xring.r1p" not in kicks:
        return isf, None, plus, period_run, vkick, switch
    falls = measure.crossings(plus["time"], plus["r1p"], half, "fall")
    last_rise = before[-1]
    fall = falls[falls > last_rise][0]
    fall_phase = (fall - last_rise) / period_run
    x, g = isf["out"]
    sign_rise = float(periodic_sample(x, g, 0.0))
    sign_fall = float(periodic_sample(x, g, fall_phase))
    print(f"isf_rise_rad_per_fc = {sign_rise * 1e-15:.5f}")
    print(f"isf_fall_rad_per_fc = {sign_fall * 1e-15:.5f}")
    if not (sign_rise > 0 > sign_fall):
        raise SimulationError("kick sensitivity has the wrong sign at the ring node's edges")

    # bias points of stage 1 over the last cycle before the first kick
    start = before[-2]
    times = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period_run
    index = np.searchsorted(plus["time"], times)
    return isf, index, plus, period_run, vkick, switch


def bias_points(devices, wave, index, vdd, vset, band):
    biases = []
    for k in index:
        point = {}
        for device in devices:
            point[device.name] = {role: node_voltage(getattr(device, role), wave, k, vdd, vset, band)
                                  for role in ("drain", "gate", "source", "bulk")}
        biases.append(point)
    return biases


def run_device_noise(corner, devices, biases, folder):
    lines, output = device_noise_deck(devices, biases)
    footer = footer_name(devices)
    first = f"Vk00_{devices[0].name}_d"
    control = "\n".join(lines + [
        ".control",
        "set filetype=ascii",
        "op",
    ] + [f"let gm = @nk{k:02d}_{footer}[gm]\necho \"gm_k{k:02d} = $&gm\"" for k in range(len(biases))] + [
        f"noise v({output}) {first} dec 1 {SWEEP_START:.3e} {SWEEP_STOP:.3e} 1",
        "setplot previous",
        "write noise_ring.raw",
        "echo noise_runs = 1",
        ".endc",
    ])
    deck = spice.assemble(corner, ROOT / "benches" / "noise_ring.sp", {}, control)
    text = spice.run(deck, folder / "noise_ring")
    found = spice.figures(text)
    gm = np.array(spice.require(found, [f"gm_k{k:02d}" for k in range(len(biases))], "noise_ring"))
    raw = read_raw(folder / "noise_ring" / "noise_ring.raw")
    return raw, contributions(raw), gm


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------

def node_sensitivity(isf, node, switch):
    """Sensitivity of a stage node on the fine grid, 0 on a held node.

    Only stage 1 is kicked. The four stages are equal and equally loaded, so
    in steady state every output node carries the waveform of r1p shifted by
    a multiple of an eighth of the cycle (outn by half a cycle). The one
    unequal load, the divider buffer on ph0, sits two inverters away. The
    stage sums are therefore taken four times.
    """
    x = fine_grid()
    x_out, g_out = isf["out"]
    if node in ("vdd", "vss", "vctrl") or re.fullmatch(r"b[0-2]", node):
        return np.zeros_like(x)
    if node == "outp":
        return periodic_sample(x_out, g_out, x)
    if node == "outn":
        return periodic_sample(x_out, g_out, x + 0.5)
    if node == "tail":
        return periodic_sample(*isf["tail"], x)
    match = re.fullmatch(r"sb([0-2])([pn])", node)
    if match:
        # an off switch's node follows its output through the capacitor
        kind = "switch" if switch and node[:3] == switch[:3] and "switch" in isf else None
        if kind is None:
            return node_sensitivity(isf, "outp" if match.group(2) == "p" else "outn", switch)
        return periodic_sample(*isf["switch"], x + (0.5 if match.group(2) == "n" else 0.0))
    raise ValueError(f"no sensitivity for node {node}")


def ring_coefficients(isf, devices, contributions_by_copy, frequency, gm, kvco, switch, f):
    """Sums over the devices of stage 1 of the white and flicker (at f)
    coefficients of the phase's rate in rad^2/s^2 per Hz, the footer's
    frequency noise in Hz^2/Hz, white and flicker, and a table by device."""
    x = fine_grid()
    k_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    white, flicker, table = 0.0, np.zeros_like(f), {}
    footer = footer_name(devices)
    footer_white, footer_flicker = 0.0, np.zeros_like(f)
    for device in devices:
        totals, flickers = [], []
        for k in range(BIAS_POINTS):
            tag = f"nk{k:02d}_{device.name}"
            if tag not in contributions_by_copy:
                raise ValueError(f"noise plot lacks {tag}")
            total, flick = contributions_by_copy[tag]
            totals.append(total)
            flickers.append(flick)
        totals, flickers = np.array(totals), np.array(flickers)
        column = int(np.argmin(np.abs(np.log(frequency / WHITE_HZ))))
        white_k = totals[:, column] - flickers[:, column]
        logf = np.log(frequency)
        flicker_k = np.array([np.exp(np.interp(np.log(f), logf, np.log(np.maximum(row, 1e-300))))
                              for row in flickers])
        drain, source = device_nodes(device)
        gamma = node_sensitivity(isf, source, switch) - node_sensitivity(isf, drain, switch)
        white_fine = periodic_sample(k_phase, white_k, x)
        if device.name == footer:
            # frequency modulation through the tuning, a quarter of Kvco a
            # footer; the tail node's sensitivity is printed beside it only
            scale = (kvco / 4) ** 2 / np.mean(gm) ** 2
            footer_white += scale * float(np.mean(white_k))
            footer_flicker = footer_flicker + scale * np.mean(np.sqrt(flicker_k), axis=0) ** 2
            table[device.name] = (scale * float(np.mean(white_k)), "fm")
            table[device.name + "_isf"] = (white_coefficient(gamma, white_fine), "isf")
            continue
        dev_white = white_coefficient(gamma, white_fine)
        dev_flicker = np.array([flicker_coefficient(gamma, periodic_sample(k_phase, column_f, x))
                                for column_f in flicker_k.T])
        white += dev_white
        flicker = flicker + dev_flicker
        table[device.name] = (dev_white, "isf")
    return white, flicker, footer_white, footer_flicker, table


# ----------------------------------------------------------------------------
# Loop sources
# ----------------------------------------------------------------------------

GROUPS = (
    ("r1",   re.compile(r"^xlf\.r1$")),
    ("r3",   re.compile(r"^xlf\.r3$")),
    ("vref", re.compile(r"^xlf\.(rtop|rstep|rbot|nmn_srf|nmp_srf|nmn_shi|nmp_shi)$")),
    ("ota",  re.compile(r"^xlf\.")),
    ("pump", re.compile(r"^xcp\.")),
    ("bias", re.compile(r"^xbias\.")),
)

# Bench elements (hold, logic outputs) and the static ring stages that stand
# for the footers' gate load. The ring's own noise is counted above.
LEFT_OUT = re.compile(r"^(rhold|rlf|rpre|rpump|rvsel|rt\d|rup|rupb|rdn|rdnb|ren|xst\d\..*)$")


def group_noise(found, frequency):
    """Sum of contributions by source group on the given frequencies."""
    sums = {name: np.zeros_like(frequency) for name, _ in GROUPS}
    left = []
    for instance, (total, _) in found.items():
        if LEFT_OUT.match(instance):
            continue
        for name, pattern in GROUPS:
            if pattern.match(instance):
                sums[name] = sums[name] + total
                break
        else:
            left.append(instance)
    if left:
        raise ValueError("noise from instances of no source group: " + ", ".join(sorted(left)[:6]))
    return sums


def run_filter_noise(corner, trim, vlock, folder):
    params = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    params["vtarget"] = f"{vlock:.6f}"
    text = spice.run(spice.assemble(corner, ROOT / "benches" / "noise_lf.sp", params),
                     folder / "noise_lf")
    found = spice.figures(text)
    held, runs = spice.require(found, ["lock_vctrl_v", "noise_runs"], "noise_lf")
    if abs(held - vlock) > 1e-3:
        raise SimulationError(f"filter noise run holds vctrl at {held:.4f} V, not {vlock:.4f} V")
    raw = read_raw(folder / "noise_lf" / "noise_lf.raw")
    z = measure.read_wrdata(folder / "noise_lf" / "z_pump.txt", ["z_re", "z_im"])
    return raw["frequency"], contributions(raw), (z["time"], z["z_re"] + 1j * z["z_im"])


def run_pump_noise(corner, trim, vground, folder):
    params = {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    params["vground"] = f"{vground:.6f}"
    text = spice.run(spice.assemble(corner, ROOT / "benches" / "noise_cp.sp", params),
                     folder / "noise_cp")
    spice.require(spice.figures(text), ["noise_runs"], "noise_cp")
    raw = read_raw(folder / "noise_cp" / "noise_cp.raw")
    return raw["frequency"], contributions(raw)


def edge_jitter_s(nodes, capacitance, slew, temperature_c):
    """rms time noise of one edge through nodes switching nodes, kT/C each."""
    if not (nodes >= 0 and capacitance > 0 and slew > 0):
        raise ValueError("edge estimate needs a node count, a capacitance and a slew")
    kt = BOLTZMANN * (temperature_c + 273.15)
    return math.sqrt(nodes * kt / capacitance) / slew


def interpolate_psd(f_from, psd, f):
    return np.exp(np.interp(np.log(f), np.log(f_from), np.log(np.maximum(psd, 1e-300))))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(corner, params, band, trim, folder):
    """Prints the jitter by source and writes the spectra to spectra.csv."""
    folder = Path(folder)
    started = spice.child_cpu_s()
    kvco = float(params.curve.kvco(params.v_lock))
    devices = stage_devices()
    print("note: jitter is an estimate from .noise at bias points of the cycle and the"
          " ring's impulse sensitivity from charge kicks, through the model's loop"
          " (model, schematic devices)")

    # ring sensitivity and device noise
    isf, index, wave, _, vkick, switch = run_isf(corner, band, params.v_lock, kvco,
                                                 devices, folder)
    biases = bias_points(devices, wave, index, corner.vdd, vkick, band)
    raw, by_copy, gm = run_device_noise(corner, devices, biases, folder)
    print(f"bias_points = {BIAS_POINTS}")

    f = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID_POINTS)
    white, flicker, fm_white, fm_flicker, table = ring_coefficients(
        isf, devices, by_copy, raw["frequency"], gm, kvco, switch, f)
    stages = 4
    omega = 2 * math.pi * f
    ring_thermal = stages * (white / omega ** 2 + fm_white / f ** 2)
    ring_flicker = stages * (flicker / omega ** 2 + fm_flicker / f ** 2)
    for name, (value, kind) in sorted(table.items()):
        unit = value / (2 * math.pi) ** 2 if kind == "isf" else value
        print(f"ring_{name}_white_hz2 = {unit:.4e}")
    free_running = 10 * np.log10((ring_thermal + ring_flicker) / 2)
    for offset in (1e6, 10e6):
        level = np.interp(math.log(offset), np.log(f), free_running)
        print(f"ring_free_l_{offset / 1e6:g}mhz_dbc_hz = {level:.2f}")

    # loop transfer
    h = lm.closed_loop(params, f)
    error = np.abs(1 - h) ** 2
    low = np.abs(h) ** 2 * params.N ** 2

    # filter sources at vctrl
    f_lf, found_lf, (f_z, z) = run_filter_noise(corner, trim, params.v_lock, folder)
    s = 2j * math.pi * 1e6
    model_z = abs(lm.filter_impedance(params, s) / (1 + s * params.R3 * params.C3))
    print(f"pump_to_vctrl_1mhz_kohm = {abs(np.interp(1e6, f_z, np.abs(z))) / 1e3:.4f}")
    print(f"model_pump_to_vctrl_1mhz_kohm = {model_z / 1e3:.4f}")
    at_vctrl = {name: interpolate_psd(f_lf, psd, f) if np.any(psd > 0) else np.zeros_like(f)
                for name, psd in group_noise(found_lf, f_lf).items()}
    to_phase = (kvco / f) ** 2 * error
    spectra = {"ring_thermal": ring_thermal * error, "ring_flicker": ring_flicker * error}
    for name, psd in at_vctrl.items():
        spectra[name] = psd * to_phase
    print(f"vctrl_noise_1mhz_nv = {math.sqrt(sum(p[np.argmin(abs(f - 1e6))] for p in at_vctrl.values())) * 1e9:.3f}")

    # pump and bias in the reset overlap, folded through the pulse
    f_cp, found_cp = run_pump_noise(corner, trim, params.vref, folder)
    width = params.t_reset
    to_input = (2 * math.pi / params.Icp) ** 2 * low
    for name, pattern in (("pump", r"^xcp\."), ("bias", r"^xbias\.")):
        psd = sum((total for instance, (total, _) in found_cp.items()
                   if re.match(pattern, instance)), np.zeros_like(f_cp))
        folded = fold_pulse(f, f_cp, psd, params.fref, width)
        spectra[name] = spectra[name] + folded * to_input
        print(f"{name}_on_noise_pa = {math.sqrt(psd[np.argmin(abs(f_cp - 1e6))]) * 1e12:.3f}")

    # divider and PFD edges, white at the reference rate
    sigma = math.hypot(edge_jitter_s(EDGE_NODES_FB, EDGE_NODE_F, EDGE_SLEW, corner.temp),
                       edge_jitter_s(EDGE_NODES_REF, EDGE_NODE_F, EDGE_SLEW, corner.temp))
    print(f"divider_pfd_edge_fs = {sigma * 1e15:.2f}")
    reference = (2 * math.pi * params.fref) ** 2 * 2 * sigma ** 2 / params.fref
    spectra["divider_pfd"] = reference * low

    # integration
    carrier = params.N * params.fref
    total = np.zeros_like(f)
    for name in SOURCES:
        total = total + spectra[name]
        print(f"jitter_{name}_ps = {integrated_jitter_s(f, spectra[name], carrier) * 1e12:.4f}")
    jitter = integrated_jitter_s(f, total, carrier) * 1e12
    print(f"jitter_ps = {jitter:.4f}")
    print(f"jitter_cpu_s = {spice.child_cpu_s() - started:.1f}")
    columns = [f] + [10 * np.log10(np.maximum(spectra[name] / 2, 1e-300)) for name in SOURCES]
    columns.append(10 * np.log10(total / 2))
    np.savetxt(folder / "spectra.csv", np.column_stack(columns), delimiter=",",
               header="frequency_hz," + ",".join(f"{name}_dbc_hz" for name in SOURCES) + ",total_dbc_hz",
               comments="")
    return jitter


# ----------------------------------------------------------------------------
# Jitter bench
# ----------------------------------------------------------------------------

def loop_at_n16(corner):
    """Band, trim and loop parameters at N = 16 from the logic's codes."""
    blocks = fits.read_blocks(fits.run_blocks(corner))
    codes = fits.logic_codes(corner, blocks)
    return fits.logic_parameters(corner, blocks, codes, fits.LOOP_N,
                                 round(lm.trim_constant()))


def estimate_mode(corner):
    # Other corners run nothing, because the jitter rows are read at tt only.
    if not corner.name.startswith("tt"):
        print(f"note: the jitter rows are stated at the typical corner only,"
              f" so nothing was estimated at {corner.name}")
        return
    band, trim, params = loop_at_n16(corner)
    print(f"band = {band}")
    print(f"trim = {trim}")
    estimate(corner, params, band, trim, corner.folder)
    print(f"cpu_s = {time.process_time() + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Kick size study: the sensitivity at half the kick charge
# ----------------------------------------------------------------------------

def kick_study(corner):
    global KICK_CHARGE
    band, _, params = loop_at_n16(corner)
    kvco = float(params.curve.kvco(params.v_lock))
    devices = stage_devices()
    found = {}
    for label, charge in (("full", KICK_CHARGE), ("half", KICK_CHARGE / 2)):
        KICK_CHARGE = charge
        isf, *_ = run_isf(corner, band, params.v_lock, kvco, devices, corner.folder / label)
        found[label] = isf
    for kind in found["full"]:
        _, g_full = found["full"][kind]
        _, g_half = found["half"][kind]
        moved = np.sqrt(np.mean((g_half - g_full) ** 2) / np.mean(g_full ** 2))
        print(f"isf_{kind}_half_kick_change_pct = {100 * moved:.3f}")

    # symmetry: r3n runs three quarters of a cycle behind r1p
    KICK_CHARGE = KICK_CHARGE * 2
    other, *_ = run_isf(corner, band, params.v_lock, kvco, devices, corner.folder / "r3n",
                        kicked={"out": ("xring.r3n", 16)})
    x, g = other["out"]
    expected = periodic_sample(*found["full"]["out"], x - 0.75)
    moved = np.sqrt(np.mean((g - expected) ** 2) / np.mean(expected ** 2))
    print(f"isf_r3n_against_r1p_pct = {100 * moved:.3f}")
    print(f"cpu_s = {spice.child_cpu_s():.1f}")


def main():
    parser = argparse.ArgumentParser(description="kobringspine jitter estimate and kick size study")
    parser.add_argument("mode", choices=["estimate", "kicksize"])
    mode = parser.parse_args().mode
    try:
        corner = spice.Corner.from_environment()
        {"estimate": estimate_mode, "kicksize": kick_study}[mode](corner)
    except (SimulationError, ValueError) as error:
        print(f"{mode} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
