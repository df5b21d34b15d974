#!/usr/bin/env python3
# ============================================================================
# mismatch.py  Phase-spacing mismatch and offset sensitivity benches
# ============================================================================

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure                   # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

DECK            = ROOT / "benches" / "mismatch.sp"
CHECK_DECK      = ROOT / "benches" / "offset_check.sp"
PI_LOAD         = ROOT / "benches" / "kbs_pi_load.sp"
PARENTS         = ("kbs_ring", "kbs_spine")

F_TARGET        = 4.0e9     # ring frequency at N = 16
PHASES          = 8
SIGMA_V         = 0.02      # threshold offset sigma of the specification
SEEDS           = (101, 102, 103, 104, 105, 106, 107, 108, 109, 110,
                   111, 112, 113, 114, 115, 116, 117, 118, 119, 120,
                   121, 122, 123, 124, 125, 126, 127, 128, 129, 130)
LANES           = (0, 3)    # the two far lanes
SENSES          = ("rise", "fall")
OFFSET_PARENTS  = re.compile(r"^x(ring|spine|pi\d\d)$")
OFFSET_MODELS   = ("nmos_lvt", "pmos_lvt")

STEP_S          = 2e-12     # largest time step of the mismatch run
FAST_STEP_S     = 1e-12     # the same at the fast corner
FINE_STEP_S     = 0.5e-12   # largest time step of the sensitivity runs
START_S         = 0.85e-9   # start-up before the first frequency reading
SERVO_TOLERANCE = 5e-4      # servo stops within this share of F_TARGET
SERVO_STEPS     = 6
FREQUENCY_TOLERANCE = 1e-3  # checked again on the measured cycle
KVCO_GUESS      = 5e9       # Hz/V, first step of the nominal run only
SCAN_DWELL      = 3.3       # periods in each band of the scan
SERVO_DWELL     = 2.3       # periods after each control voltage step
RECORD_CYCLES   = 2         # ring cycles after the window, before the taps' delay
RECORD_MARGIN   = 0.3       # periods past the last edge needed
CHAIN_CYCLES    = 4         # more cycles of the whole-chain run
SETTLE_PERIODS  = 0.3       # after the last control step, before the window
STOP_WINDOW     = 1.5       # steps of each stop window
TRAN_LIMIT_S    = 40e-9     # stops end every run well before this
RUNS_AT_ONCE    = 2
MIN_CURRENT_PCT = 5.0       # offset check: least current change for +20 mV
PRINT_TOLERANCE_S = 1e-13   # times echoed by ngspice carry six digits
DUTY_BAND_PCT   = (47.0, 53.0)  # band of the tap_duty rows

RING_NODES   = ["xring.r1p", "xring.r2p", "xring.r3p", "xring.r4p",
                "xring.r1n", "xring.r2n", "xring.r3n", "xring.r4n"]
BUFFER_NODES = [f"ph{k}" for k in range(PHASES)]
LANE_NODES   = {lane: [f"l{lane}p{k}" for k in range(PHASES)] for lane in LANES}
SEGMENT_NODES = {name: [f"xspine.{side}{k}{segment}" for side in "we" for k in range(PHASES)]
                 for name, segment in (("rep1", "a"), ("rep2", "b"))}
TAP_NODES    = [node for lane in LANES for node in LANE_NODES[lane]]
DUTY_GROUPS  = {"ring": RING_NODES, "buffer": BUFFER_NODES,
                "rep1": SEGMENT_NODES["rep1"], "tap": TAP_NODES}
SPINE_SUPPLY = "i(vsp)"
# Phase 0 from a ring node to the far taps, one stage at a time: the ring
# node falls when the taps rise, since the phase buffer inverts.
DELAY_HOPS   = {"west": [("xring.r1p", "fall"), ("ph0", "rise"), ("l1p0", "rise"),
                         ("l0p0", "rise")],
                "east": [("xring.r1p", "fall"), ("ph0", "rise"), ("l2p0", "rise"),
                         ("l3p0", "rise")]}
OPPOSITE     = {"rise": "fall", "fall": "rise"}


# ----------------------------------------------------------------------------
# Edges and spacing errors
# ----------------------------------------------------------------------------

def phase_edges(t, waves, level, sense, after):
    """Edge times of phases 0 to 7 and of the next phase 0 edge, in s.

    Phase 0 takes its first edge after `after`, and every later phase its
    first edge after the one before, so a phase that moves past its
    neighbour shows up as a broken order in pair_errors_ps.
    """
    if len(waves) != PHASES:
        raise ValueError(f"{len(waves)} phase waveforms, {PHASES} needed")
    after = float(after)
    if not math.isfinite(after):
        raise ValueError(f"start time must be finite, got {after}")
    edges = []
    start = after
    for index in range(PHASES + 1):
        phase = index % PHASES
        times = measure.crossings(t, waves[phase], level, sense)
        later = times[times > start]
        if later.size == 0:
            raise ValueError(f"phase {phase} has no {sense} edge after "
                             f"{start:.6e} s")
        edges.append(later[0])
        start = later[0]
    return np.array(edges)


def pair_errors_ps(edges):
    """Spacing error of pairs 0 to 7 in ps, and the period in s.

    Pair k runs from phase k to phase k + 1 (pair 7 to the next phase 0), and
    its error is its spacing less an eighth of the period, so the errors of
    one cycle sum to zero. A late phase k gives pair k - 1 a positive error.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (PHASES + 1,):
        raise ValueError(f"{edges.size} edge times, {PHASES + 1} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times hold NaN or infinite values")
    spacing = np.diff(edges)
    period = edges[-1] - edges[0]
    if period <= 0 or np.any(spacing <= 0) or np.any(spacing >= 2 * period / PHASES):
        raise ValueError("phase order broken: spacings "
                         + ", ".join(f"{1e12 * s:.2f}" for s in spacing) + " ps")
    return (spacing - period / PHASES) * 1e12, period


def worst_error(errors):
    """Largest |error| and its index in the array."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise ValueError("no spacing errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("spacing errors hold NaN or infinite values")
    index = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return float(abs(errors[index])), tuple(int(i) for i in index)


def pooled_sigma(errors):
    """Sigma over seeds (axis 0), pooled over every other index.

    Each pair keeps its own mean, so a systematic error that is the same in
    every seed does not count.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim < 1 or errors.shape[0] < 2:
        raise ValueError("a sigma needs two or more seeds")
    if not np.all(np.isfinite(errors)):
        raise ValueError("spacing errors hold NaN or infinite values")
    variance = np.var(errors, axis=0, ddof=1)
    return float(np.sqrt(np.mean(variance)))


def input_slopes(t, v, level, swing, after):
    """Mean rising and falling slope in mV/ps through level +- 5% of swing.

    Only crossings after `after` count.
    """
    step = 0.05 * float(swing)
    if not step > 0:
        raise ValueError(f"swing must be positive, got {swing}")
    slopes = {}
    for sense in SENSES:
        middle = measure.crossings(t, v, level, sense)
        middle = middle[middle > after]
        low = measure.crossings(t, v, level - step, sense)
        high = measure.crossings(t, v, level + step, sense)
        values = []
        for tm in middle:
            below = low[np.argmin(np.abs(low - tm))]
            above = high[np.argmin(np.abs(high - tm))]
            width = above - below if sense == "rise" else below - above
            if width <= 0 or abs(below - tm) > abs(width) or abs(above - tm) > abs(width):
                raise ValueError(f"{sense} edge at {tm:.6e} s is not monotonic "
                                 "through its threshold")
            values.append(2 * step * 1e3 / (width * 1e12))
        if not values:
            raise ValueError(f"no {sense} edge after {after:.6e} s")
        slopes[sense] = float(np.mean(values))
    return slopes


# ----------------------------------------------------------------------------
# Duty cycle, slope and levels of the whole chain
# ----------------------------------------------------------------------------

def whole_cycles(t, v, level, after):
    """Rising crossings of level after `after` that bound whole cycles."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > float(after)]
    if rises.size < 2:
        raise ValueError(f"no whole cycle after {float(after):.6e} s")
    return rises


def duty_cycles(t, v, level, after):
    """High time over period of each whole cycle after `after`, in %.

    A cycle runs from one rising crossing of level to the next, and must hold
    exactly one falling crossing. Cycles that differ in length by more than
    a tenth point to a glitch.
    """
    rises = whole_cycles(t, v, level, after)
    lengths = np.diff(rises)
    if np.max(lengths) > 1.1 * np.min(lengths):
        raise ValueError(f"cycle lengths {1e12 * np.min(lengths):.2f} to "
                         f"{1e12 * np.max(lengths):.2f} ps differ")
    falls = measure.crossings(t, v, level, "fall")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} falling crossings in the cycle "
                             f"from {start:.6e} s")
        duties.append(100 * (inside[0] - start) / (end - start))
    return np.array(duties)


def node_duties(wave, nodes, level, after):
    """Duty cycle of each node in %, the mean over its whole cycles after `after`."""
    found = {}
    for node in nodes:
        name = f"v({node})"
        if name not in wave:
            raise ValueError(f"the record holds no {name}")
        found[node] = float(np.mean(duty_cycles(wave["time"], wave[name], level, after)))
    return found


def duty_spread(duties, band=DUTY_BAND_PCT):
    """Lowest and highest duty with their labels, sigma and count outside band.

    duties maps a label (seed and node) to one duty cycle in %. The sigma is
    taken in points over every value, so a phase's systematic offset counts.
    """
    if len(duties) < 2:
        raise ValueError(f"{len(duties)} duty values, a sigma needs two or more")
    labels = list(duties)
    values = np.array([duties[label] for label in labels], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("duty values hold NaN or infinite values")
    if np.any((values <= 0) | (values >= 100)):
        raise ValueError("a duty value lies outside 0 to 100%")
    low, high = band
    lowest, highest = int(np.argmin(values)), int(np.argmax(values))
    return {"min": (float(values[lowest]), labels[lowest]),
            "max": (float(values[highest]), labels[highest]),
            "sigma": float(np.std(values, ddof=1)),
            "outside": int(np.count_nonzero((values < low) | (values > high)))}


def edge_slopes(t, v, low, high, after):
    """Slope of every edge through the band from low to high, in mV/ps.

    Edges are found by their crossings of the band's middle after `after`.
    Each one's time runs from its last crossing of the near band edge before
    the middle to its first crossing of the far one after it, so an edge that
    turns back inside the band fails.
    """
    low, high = float(low), float(high)
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"band {low} to {high} V is empty")
    middle = (low + high) / 2
    slopes = {}
    for sense in SENSES:
        start, stop = (low, high) if sense == "rise" else (high, low)
        starts = measure.crossings(t, v, start, sense)
        stops = measure.crossings(t, v, stop, sense)
        try:
            turns = measure.crossings(t, v, middle, OPPOSITE[sense])
        except ValueError:
            turns = np.array([])
        values = []
        for crossing in measure.crossings(t, v, middle, sense):
            if crossing <= after:
                continue
            before = starts[starts < crossing]
            later = stops[stops > crossing]
            if before.size == 0 or later.size == 0:
                raise ValueError(f"{sense} edge at {crossing:.6e} s leaves the band "
                                 "outside the record")
            first, last = before[-1], later[0]
            if np.any((turns > first) & (turns < last)):
                raise ValueError(f"{sense} edge at {crossing:.6e} s turns back "
                                 "inside the band")
            values.append((high - low) * 1e3 / ((last - first) * 1e12))
        if not values:
            raise ValueError(f"no {sense} edge after {float(after):.6e} s")
        slopes[sense] = np.array(values)
    return slopes


def levels(t, v, level, after):
    """Lowest, highest and mean value over the whole cycles after `after`, in V."""
    rises = whole_cycles(t, v, level, after)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start, end = rises[0], rises[-1]
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([level], v[inside], [level]))
    mean = float(np.trapezoid(values, times) / (end - start))
    return float(np.min(values)), float(np.max(values)), mean


def extreme(values, largest=False):
    """Smallest (or largest) of named arrays, with the name that holds it."""
    if not values:
        raise ValueError("no values to compare")
    found = None
    for name, array in values.items():
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds no value, NaN or an infinite value")
        value = float(np.max(array) if largest else np.min(array))
        if found is None or (value > found[0] if largest else value < found[0]):
            found = (value, name)
    return found


@dataclass
class Spacing:
    ring: np.ndarray        # [sense, pair] at the ring outputs
    buffer: np.ndarray      # [sense, pair] at the phase buffer outputs
    lanes: np.ndarray       # [lane, sense, pair] at the far taps
    frequency_hz: float


def spacing(wave, level, after):
    """Pair errors of one cycle at each level of the path.

    Senses are named by the tap edge. The phase buffers invert, so a rising
    tap edge comes from a falling ring output. The buffer cycle starts after
    the ring's phase 0 edge and the tap cycle after the buffer's, so the
    same edge is followed through the path.
    """
    t = wave["time"]
    ring = np.zeros((len(SENSES), PHASES))
    buffer = np.zeros_like(ring)
    lanes = np.zeros((len(LANES), len(SENSES), PHASES))
    periods = []
    for s, sense in enumerate(SENSES):
        edges = phase_edges(t, [wave[f"v({node})"] for node in RING_NODES], level,
                            OPPOSITE[sense], after)
        ring[s], period = pair_errors_ps(edges)
        periods.append(period)
        edges = phase_edges(t, [wave[f"v({node})"] for node in BUFFER_NODES], level,
                            sense, edges[0])
        buffer[s], _ = pair_errors_ps(edges)
        for l, lane in enumerate(LANES):
            lane_edges = phase_edges(t, [wave[f"v({node})"] for node in LANE_NODES[lane]],
                                     level, sense, edges[0])
            lanes[l, s], _ = pair_errors_ps(lane_edges)
    return Spacing(ring, buffer, lanes, 1 / float(np.mean(periods)))


def circulate(kernel, errors):
    """Pair errors [..., sense, pair] carried through a kernel [sense, pair].

    Pair p of the result is the sum over j of kernel[j] times pair p - j of
    the input, so a kernel of [1, 0, ...] leaves the errors as they are.
    """
    kernel = np.asarray(kernel, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if kernel.shape != (len(SENSES), PHASES) or errors.shape[-2:] != kernel.shape:
        raise ValueError(f"kernel of shape {kernel.shape} on errors of shape "
                         f"{errors.shape}")
    carried = np.zeros_like(errors)
    for j in range(PHASES):
        carried += kernel[:, j, None] * np.roll(errors, j, axis=-1)
    return carried


def averaging_kernel(lanes, buffer):
    """Kernel [sense, pair] that carries the buffer pair errors to the taps.

    lanes holds [seed, lane, sense, pair] and buffer [seed, sense, pair].
    A plain chain repeats the buffer errors one for one (a kernel of one on
    the pair itself), while any averaging between phases on the way mixes
    each phase with its neighbours. The kernel is fitted by
    least squares over seeds and lanes, with each pair's mean taken out.
    The spine's own errors come from other devices than the buffers', so
    they do not bias the fit.
    """
    lanes = np.asarray(lanes, dtype=float)
    buffer = np.asarray(buffer, dtype=float)
    if (buffer.ndim != 3 or buffer.shape[1:] != (len(SENSES), PHASES)
            or lanes.ndim != 4 or lanes.shape[0] != buffer.shape[0]
            or lanes.shape[2:] != buffer.shape[1:]):
        raise ValueError(f"lanes of shape {lanes.shape} and buffer of shape "
                         f"{buffer.shape} do not match")
    if buffer.shape[0] < 2:
        raise ValueError("a kernel needs two or more seeds")
    if not (np.all(np.isfinite(lanes)) and np.all(np.isfinite(buffer))):
        raise ValueError("spacing errors hold NaN or infinite values")
    lanes = lanes - lanes.mean(axis=0)
    buffer = buffer - buffer.mean(axis=0)
    kernel = np.zeros((len(SENSES), PHASES))
    for s in range(len(SENSES)):
        rows, targets = [], []
        for seed in range(buffer.shape[0]):
            shifted = np.array([np.roll(buffer[seed, s], j) for j in range(PHASES)]).T
            for lane in range(lanes.shape[1]):
                rows.append(shifted)
                targets.append(lanes[seed, lane, s])
        kernel[s] = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets),
                                    rcond=None)[0]
    return kernel


def shares(results):
    """Pooled sigma of the ring core, the phase buffers and the spine with taps.

    ring and buffer are taken where they arise (ring outputs, buffer outputs
    less ring). The spine is what the taps add to the buffer errors carried
    through the averaging kernel. The ring and buffer shares as they reach
    the taps, and the averaging factor on the ring's share, come from the
    same kernel.
    """
    ring = np.array([r.ring for r in results])
    buffer = np.array([r.buffer for r in results])
    lanes = np.array([r.lanes for r in results])
    kernel = averaging_kernel(lanes, buffer)
    found = {
        "ring": pooled_sigma(ring),
        "buffer": pooled_sigma(buffer - ring),
        "spine": pooled_sigma(lanes - circulate(kernel, buffer)[:, None]),
        "pair": pooled_sigma(lanes),
        "ring_at_taps": pooled_sigma(circulate(kernel, ring)),
        "buffer_at_taps": pooled_sigma(circulate(kernel, buffer - ring)),
    }
    found["averaging"] = (found["ring_at_taps"] / found["ring"]
                          if found["ring"] > 0 else None)
    return found


def share_from_shifts(shifts, copies):
    """Per-pair sigma of a group from one copy's single-device shifts.

    shifts holds, for each device of one copy, the change of the eight pair
    errors (per sense) under one sigma of offset. With copies identical
    copies spread round the ring, the variance summed over pairs is copies
    times that of one copy, and each pair carries an eighth of it.
    """
    shifts = np.asarray(shifts, dtype=float)
    if shifts.ndim != 3 or shifts.shape[2] != PHASES or shifts.shape[0] == 0:
        raise ValueError(f"shifts of shape {shifts.shape}, [device, sense, "
                         f"{PHASES}] needed")
    if not np.all(np.isfinite(shifts)):
        raise ValueError("shifts hold NaN or infinite values")
    if int(copies) != copies or copies < 1:
        raise ValueError(f"copies must be a positive integer, got {copies}")
    per_sense = np.sum(shifts ** 2, axis=(0, 2))
    return float(np.sqrt(copies / PHASES * np.mean(per_sense)))


# ----------------------------------------------------------------------------
# Flattened transistor names
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Body lines of every .subckt in text, by name."""
    found, name, body = {}, None, []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if name is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {name}")
            name, body = words[1], []
        elif words[0] == ".ends":
            if name is None:
                raise ValueError(".ends without .subckt")
            found[name] = body
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def transistors(lines, library, path=()):
    """Flattened ngspice names of every N device under lines, with its model and words.

    A device N1 in instance X2 of instance X1 is named n.x1.x2.n1.
    """
    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0]
        if kind == "n":
            if len(words) < 6:
                raise ValueError(f"transistor line too short: {line!r}")
            name = ".".join(("n",) + path + (words[0],)) if path else words[0]
            found.append((name, words[5], words))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise ValueError(f"instance without a subcircuit: {line!r}")
            cell = plain[-1]
            if cell not in library:
                raise ValueError(f"instance {words[0]} of unknown subcircuit {cell}")
            found += transistors(library[cell], library, path + (words[0],))
    return found


def offset_devices(deck_text, library):
    """Transistors of the ring, the spine and the lane loads of the deck."""
    top = [line for line in logical_lines(deck_text)
           if line.startswith("x") and OFFSET_PARENTS.match(line.split()[0])]
    devices = transistors(top, library)
    if not devices:
        raise ValueError("no transistor to offset in the deck")
    other = [name for name, model, _ in devices if model not in OFFSET_MODELS]
    if other:
        raise ValueError(f"{other[0]} is not of a model that delvtrand was checked on")
    names = [name for name, _, _ in devices]
    if len(set(names)) != len(names):
        raise ValueError("a flattened transistor name repeats")
    return sorted(names)


def device_fins(deck_text, library):
    """Fin count of every transistor that offset_devices names."""
    top = [line for line in logical_lines(deck_text)
           if line.startswith("x") and OFFSET_PARENTS.match(line.split()[0])]
    found = {}
    for name, _, words in transistors(top, library):
        fins = [word.split("=", 1)[1] for word in words if word.startswith("nfin=")]
        if len(fins) != 1:
            raise ValueError(f"transistor {name} without one nfin")
        value = float(fins[0])
        if not value >= 1 or value != int(value):
            raise ValueError(f"fin count {fins[0]!r} of {name} is not a whole number")
        found[name] = int(value)
    return found


def library_text(corner):
    """The leaves from the netlist, the parents and the lane load."""
    parts = [corner.netlist.read_text()]
    parts += [(ROOT / "cells" / f"{name}.sp").read_text() for name in PARENTS]
    parts.append(PI_LOAD.read_text())
    return "\n".join(parts)


def seed_offsets(devices, seed, fins=None):
    """One independent offset of SIGMA_V per device, in sorted name order.

    With fins given, each offset is scaled by one over the square root of the
    device's fin count, for the fin-scaled study only.
    """
    generator = np.random.default_rng(seed)
    values = generator.normal(0.0, SIGMA_V, len(devices))
    if fins is not None:
        values = values / np.sqrt([fins[device] for device in devices])
    return dict(zip(devices, values))


# ----------------------------------------------------------------------------
# Run control
# ----------------------------------------------------------------------------

@dataclass
class Plan:
    vdd: float
    band: int = -1          # -1 scans the bands at half supply
    vstart: float = 0.0
    kvco: float = KVCO_GUESS
    period: float = 1 / F_TARGET
    step: float = STEP_S
    offsets: dict = field(default_factory=dict)
    cycles: int = RECORD_CYCLES


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def probes():
    nodes = RING_NODES + BUFFER_NODES + [n for lane in LANES for n in LANE_NODES[lane]]
    nodes += SLOPE_NODES
    nodes += [node for path in DELAY_HOPS.values() for node, _ in path]
    nodes += [node for group in SEGMENT_NODES.values() for node in group]
    return [f"v({node})" for node in dict.fromkeys(nodes)] + [SPINE_SUPPLY]


def record_end(window, period, delay, cycles=RECORD_CYCLES):
    """Time by which the record holds every edge that spacing() reads.

    The ring's phase 0 edge comes within a period of the window and its
    cycle takes one more; the far taps repeat that cycle one ring-to-tap
    delay later. Cycles past two only lengthen the record.
    """
    values = [float(window), float(period), float(delay)]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"window, period and delay must be finite, got {values}")
    if period <= 0 or delay < 0 or delay >= cycles * period:
        raise ValueError(f"period {period:.4e} s and delay {delay:.4e} s do not fit "
                         f"{cycles} cycles")
    if cycles < RECORD_CYCLES or int(cycles) != cycles:
        raise ValueError(f"a record needs {RECORD_CYCLES} or more whole cycles, "
                         f"got {cycles}")
    return window + (cycles + RECORD_MARGIN) * period + delay


# A stop on "time = t" can be missed when the step lands a rounding error
# away from t, and the run then goes on to its end, where a resume starts it
# again from zero. Each stop is therefore a window of 1.5 steps from t, which
# an accepted time point must fall in, and the arrival is checked.
ADVANCE = """
  let tlate = tnext + {window_steps}*{step:.3e}
  stop when time ge $&tnext when time lt $&tlate
  {start}
  let tnow = time[length(time) - 1]
  let resumes = 0
  while tnow < tnext - 1e-13
    if $sim_status = 1
      echo "error: transient aborted at $&tnow s"
      quit 1
    end
    let resumes = resumes + 1
    if resumes > 1000
      echo "error: no stop reached near $&tnext s"
      quit 1
    end
    let tbefore = tnow
    resume
    let tnow = time[length(time) - 1]
    if tnow <= tbefore
      echo "error: no progress after $&tbefore s"
      quit 1
    end
  end
  if tnow > tlate
    echo "error: run passed its stop at $&tnext s and reached $&tnow s"
    quit 1
  end
"""

SERVO = """
save {probes}
let vc = {vstart:.6f}
let kv = {kvco:.6e}
let pest = {period:.6e}
let tnext = {start_s:.6e}
let tchange = 0
let steps = 0
let vprev = 0
let fprev = 0
let band = {band}
let scanning = {scanning}
let fband = 0
let converged = 0
{first_advance}
while converged = 0

* period of the last ring cycle, from its last two rising crossings
  let wave = {node}
  let count = length(wave)
  let above = wave gt {half:.6f}
  let index = vector(count - 1)
  let marks = ((above[1,count-1] - above[0,count-2]) gt 0)*(index + 1)
  let ib = vecmax(marks)
  let ia = vecmax(marks*(marks lt ib))
  if ia < 1
    echo "error: no ring cycle before $&tnow s"
    quit 1
  end
  let i0 = ib - 1
  let tb = time[$&i0] + ({half:.6f} - wave[$&i0])*(time[$&ib] - time[$&i0])/(wave[$&ib] - wave[$&i0])
  let i0 = ia - 1
  let ta = time[$&i0] + ({half:.6f} - wave[$&i0])*(time[$&ia] - time[$&i0])/(wave[$&ia] - wave[$&i0])
  let pest = tb - ta
  let f = 1/pest
  let dwell = {servo_dwell}
  let moved = 0

* band scan at half supply, from the fastest band down
  if scanning = 1
    echo "scan $&band $&f"
    let moved = 1
    if f < {target:.6e} | band = 7
      let scanning = 0
      let moved = 0
      if band > 0 & fband - {target:.6e} < {target:.6e} - f
        let band = band - 1
        let pest = 1/fband
        let moved = 1
      end
    else
      let fband = f
      let band = band + 1
      let pest = 1.2*pest
    end
    if moved = 1
      let bit = band - 2*floor(band/2)
      let vbit = bit*{vdd}
      alter vb0 dc = $&vbit
      let bit = floor(band/2) - 2*floor(band/4)
      let vbit = bit*{vdd}
      alter vb1 dc = $&vbit
      let bit = floor(band/4)
      let vbit = bit*{vdd}
      alter vb2 dc = $&vbit
      let tchange = tnow
      let dwell = {scan_dwell}
    end
  end

* secant step of vctrl
  if scanning = 0 & moved = 0
    echo "servo $&steps $&vc $&f"
    if abs(f/{target:.6e} - 1) < {tolerance}
      let converged = 1
    else
      if steps >= {steps}
        let converged = 2
      else
        if steps > 0 & abs(vc - vprev) > 1e-6
          let slope = (f - fprev)/(vc - vprev)
          if slope > 0.1*kv & slope < 10*kv
            let kv = slope
          end
        end
        let vprev = vc
        let fprev = f
        let vc = vc + ({target:.6e} - f)/kv
        if vc < 0.05
          let vc = 0.05
        end
        if vc > {vtop:.6f}
          let vc = {vtop:.6f}
        end
        alter vctrl dc = $&vc
        let tchange = tnow
        let steps = steps + 1
      end
    end
  end

  if converged = 0
    let tnext = tnow + dwell*pest
{advance}
  end
end

* ring-to-tap delay, one stage at a time, each less than a period
{delay}
* settled cycles at every node from the window on, until the far taps have
* repeated them
let window = tchange + {settle}*pest
if window < {start_s:.6e}
  let window = {start_s:.6e}
end
let tend = window + {record}*pest + delay
if tend > tnow
  let tnext = tend
{advance}
end
echo "band_used = $&band"
echo "vctrl_v = $&vc"
echo "servo_converged = $&converged"
echo "window_s = $&window"
echo "period_s = $&pest"
echo "delay_s = $&delay"
echo "planned_end_s = $&tend"
echo "end_s = $&tnow"
wrdata wave.txt {probes}
.endc
"""


LAST_CROSSING = """
  let wave = v({node})
  let count = length(wave)
  let above = wave gt {half:.6f}
  let index = vector(count - 1)
  let marks = ({change} gt 0)*(index + 1)
  let ib = vecmax(marks)
  if ib < 1
    echo "error: no {sense} edge of {node} before $&tnow s"
    quit 1
  end
  let i0 = ib - 1
  let {name} = time[$&i0] + ({half:.6f} - wave[$&i0])*(time[$&ib] - time[$&i0])/(wave[$&ib] - wave[$&i0])
"""


def delay_block(half):
    """Control lines that set delay to the longer ring-to-far-tap path.

    Each stage's delay is its last edge less the last edge of the stage
    before, taken modulo the period, so no stage may take a period.
    """
    lines, names = [], {}
    for path in DELAY_HOPS.values():
        for node, sense in path:
            if node in names:
                continue
            names[node] = f"tl{len(names)}"
            change = ("(above[1,count-1] - above[0,count-2])" if sense == "rise"
                      else "(above[0,count-2] - above[1,count-1])")
            lines.append(LAST_CROSSING.format(node=node, half=half, change=change,
                                              sense=sense, name=names[node]))
    lines.append("let delay = 0")
    for side, path in DELAY_HOPS.items():
        lines.append(f"let d{side} = 0")
        for (first, _), (second, _) in zip(path[:-1], path[1:]):
            lines.append(f"let hop = {names[second]} - {names[first]}")
            lines.append(f"let d{side} = d{side} + hop - pest*floor(hop/pest)")
        lines += [f"if d{side} > delay", f"  let delay = d{side}", "end"]
    return "\n".join(lines)


def control(plan):
    """Control block: offsets, band scan if asked, servo to F_TARGET, record.

    The servo reads the period of the last ring cycle at each stop and moves
    vctrl by a secant step. Stops fall on simulated time and the steps are
    counted, so no guard depends on the machine.
    """
    lines = [".control", "* offsets and their read-back"]
    for name, value in plan.offsets.items():
        lines.append(f"alter {name} delvtrand = {value:.7e}")
    for name in plan.offsets:
        lines.append(f"let applied = @{name}[delvtrand]")
        lines.append(f'echo "offset {name} $&applied"')
    advance = {"window_steps": STOP_WINDOW, "step": plan.step}
    first = ADVANCE.format(
        start=f"tran {plan.step:.3e} {TRAN_LIMIT_S:.3e} 0 {plan.step:.3e} uic", **advance)
    servo = SERVO.format(
        probes=" ".join(probes()), vstart=plan.vstart, kvco=plan.kvco,
        period=plan.period, start_s=START_S, band=max(plan.band, 0),
        scanning=1 if plan.band < 0 else 0, first_advance=first,
        advance=ADVANCE.format(start="resume", **advance),
        node=f"v({RING_NODES[0]})",
        half=plan.vdd / 2, servo_dwell=SERVO_DWELL, target=F_TARGET,
        vdd=plan.vdd, scan_dwell=SCAN_DWELL, tolerance=SERVO_TOLERANCE,
        steps=SERVO_STEPS, vtop=plan.vdd - 0.05, record=plan.cycles + RECORD_MARGIN,
        settle=SETTLE_PERIODS, delay=delay_block(plan.vdd / 2))
    return "\n".join(lines) + servo


def deck(corner, plan):
    params = band_bits(max(plan.band, 0))
    params["vstart"] = f"{plan.vstart:.6f}"
    return spice.assemble(corner, DECK, params, control(plan))


# ----------------------------------------------------------------------------
# Runs and their logs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    spacing: Spacing
    band: int
    vctrl: float
    servo: list             # (vctrl, frequency) at each reading
    scan: list              # (band, frequency) at half supply
    wave: dict
    window: float
    delay: float


def read_log(text, plan):
    """Servo, scan and offset lines of one run, checked against the plan.

    The planned end must keep to record_end from the run's own period and
    ring-to-tap delay, and the run must have reached it.
    """
    servo, scan, applied = [], [], {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "servo":
            servo.append((float(words[2]), float(words[3])))
        elif len(words) == 3 and words[0] == "scan":
            scan.append((int(float(words[1])), float(words[2])))
        elif len(words) == 3 and words[0] == "offset":
            applied[words[1]] = float(words[2])
    for name, value in plan.offsets.items():
        if name not in applied:
            raise SimulationError(f"offset of {name} was not read back")
        if abs(applied[name] - value) > 1e-6 * max(1.0, abs(value) / SIGMA_V):
            raise SimulationError(f"{name} holds delvtrand {applied[name]} "
                                  f"against {value}")
    if not servo:
        raise SimulationError("the servo made no reading")
    band, vctrl, window, delay, planned = record_figures(text, plan)
    return servo, scan, int(band), vctrl, window, delay, planned


def record_figures(text, plan):
    """Band, vctrl, window, ring-to-tap delay and planned end of one run."""
    found = spice.figures(text)
    names = ["band_used", "vctrl_v", "window_s", "period_s", "delay_s",
             "planned_end_s", "end_s"]
    band, vctrl, window, period, delay, planned, reached = spice.require(
        found, names, "mismatch run")
    needed = record_end(window, period, delay, plan.cycles)
    # echo prints six digits, so the two ends may differ by rounding
    if planned < needed - PRINT_TOLERANCE_S:
        raise SimulationError(f"record planned to {planned:.5e} s, short of "
                              f"{needed:.5e} s for a {1e12 * delay:.1f} ps delay")
    if reached < planned - PRINT_TOLERANCE_S:
        raise SimulationError(f"run stopped at {reached:.4e} s of {planned:.4e} s")
    return band, vctrl, window, delay, planned


def finish_run(plan, folder, text):
    """Spacing of one finished run, after its log, record and frequency checks."""
    servo, scan, band, vctrl, window, delay, planned = read_log(text, plan)
    wave = measure.read_wrdata(folder / "wave.txt", probes())
    if wave["time"][-1] < planned - PRINT_TOLERANCE_S:
        raise SimulationError(f"{folder.name}: record ends at {wave['time'][-1]:.4e} s")
    result = spacing(wave, plan.vdd / 2, window)
    error = result.frequency_hz / F_TARGET - 1
    if abs(error) > FREQUENCY_TOLERANCE:
        raise SimulationError(f"{folder.name}: ring at {result.frequency_hz / 1e9:.5f} GHz "
                              f"after {len(servo)} servo readings")
    usable = (0.18, plan.vdd - 0.18)
    if not usable[0] <= vctrl <= usable[1]:
        raise SimulationError(f"{folder.name}: vctrl {vctrl:.4f} V lies outside "
                              f"{usable[0]} to {usable[1]:.3f} V")
    return Run(result, band, vctrl, servo, scan, wave, window, delay)


def run_all(corner, jobs):
    """Runs (name, plan) jobs, RUNS_AT_ONCE at a time, and returns Run by name."""
    pending = list(jobs)
    active, results = [], {}
    while pending or active:
        while pending and len(active) < RUNS_AT_ONCE:
            name, plan = pending.pop(0)
            folder = corner.folder / name
            handle = spice.start(deck(corner, plan), folder)
            active.append((name, plan, folder, handle))
        done = [job for job in active if job[3][0].poll() is not None]
        if not done:
            time.sleep(0.2)
            continue
        for job in done:
            active.remove(job)
            name, plan, folder, handle = job
            try:
                text = spice.finish(handle)
                results[name] = finish_run(plan, folder, text)
            except (SimulationError, ValueError) as error:
                for other in active:
                    process, log, _ = other[3]
                    process.kill()
                    process.wait()
                    log.close()
                raise SimulationError(f"{name}: {error}") from None
    return results


def offset_check(corner):
    """Current change of one nmos and one pmos under +20 mV of delvtrand."""
    text = spice.run(spice.assemble(corner, CHECK_DECK), corner.folder / "offset_check")
    found = spice.figures(text)
    n_pct, p_pct = spice.require(found, ["offset_current_n_pct", "offset_current_p_pct"],
                                 "offset check")
    for label, value in (("nmos", n_pct), ("pmos", p_pct)):
        if value < MIN_CURRENT_PCT:
            raise SimulationError(f"+20 mV of delvtrand moved the {label} current "
                                  f"by {value:.2f}% only")
    return n_pct, p_pct


def nominal_plan(corner, step=STEP_S, cycles=RECORD_CYCLES):
    return Plan(vdd=corner.vdd, band=-1, vstart=corner.vdd / 2, step=step, cycles=cycles)


def kvco_from_servo(servo):
    """Slope of the two servo readings farthest apart in vctrl, in Hz/V."""
    if len(servo) < 2:
        return KVCO_GUESS
    volts = np.array([v for v, _ in servo])
    freqs = np.array([f for _, f in servo])
    low, high = int(np.argmin(volts)), int(np.argmax(volts))
    if volts[high] - volts[low] < 1e-4:
        return KVCO_GUESS
    slope = (freqs[high] - freqs[low]) / (volts[high] - volts[low])
    return slope if slope > 0 else KVCO_GUESS


def seeded_plan(corner, nominal, offsets, step=STEP_S):
    return Plan(vdd=corner.vdd, band=nominal.band, vstart=nominal.vctrl,
                kvco=kvco_from_servo(nominal.servo), period=1 / F_TARGET,
                step=step, offsets=offsets)


# ----------------------------------------------------------------------------
# Mismatch bench
# ----------------------------------------------------------------------------

def mismatch_step(corner):
    """Largest time step at this corner.

    At ff the run stops with a time step too small within the first ns at
    2 ps, from the kit's NaN at a bias that a Newton step visits, and runs
    through at 1 ps.
    """
    return FAST_STEP_S if corner.process == "ff" else STEP_S


def mismatch_mode(corner, scaled=False):
    started = time.process_time()
    step = mismatch_step(corner)

    # offsets reach the device model
    n_pct, p_pct = offset_check(corner)
    print(f"offset_current_n_pct = {n_pct:.2f}")
    print(f"offset_current_p_pct = {p_pct:.2f}")

    library = subcircuits(library_text(corner))
    devices = offset_devices(DECK.read_text(), library)
    fins = device_fins(DECK.read_text(), library) if scaled else None
    print(f"offset_devices = {len(devices)}")
    if scaled:
        print("study = 1")

    # band and lock point without offsets
    nominal = run_all(corner, [("nominal", nominal_plan(corner, step))])["nominal"]
    print(f"step_ps = {step * 1e12:.1f}")
    print(f"band = {nominal.band}")
    print(f"nominal_error_ps = {worst_error(nominal.spacing.lanes)[0]:.3f}")

    # seeds
    jobs = [(f"seed_{seed}", seeded_plan(corner, nominal, seed_offsets(devices, seed, fins), step))
            for seed in SEEDS]
    runs = run_all(corner, jobs)
    results = [runs[name].spacing for name, _ in jobs]

    lanes = np.array([r.lanes for r in results])
    worst, index = worst_error(lanes)
    per_seed = [worst_error(r.lanes)[0] for r in results]
    sigma = shares(results)
    frequency = [abs(r.frequency_hz / F_TARGET - 1) for r in results]
    vctrl = [runs[name].vctrl for name, _ in jobs]

    # duty cycle at half supply from the same records
    duties = {group: {} for group in DUTY_GROUPS}
    for (name, _), seed in zip(jobs, SEEDS):
        run = runs[name]
        for group, nodes in DUTY_GROUPS.items():
            for node, value in node_duties(run.wave, nodes, corner.vdd / 2,
                                           run.window).items():
                duties[group][(seed, node)] = value
    spread = {group: duty_spread(values) for group, values in duties.items()}
    rows = ["group,seed,node,duty_pct"]
    for group, values in duties.items():
        rows += [f"{group},{seed},{node},{value:.4f}"
                 for (seed, node), value in values.items()]
    (corner.folder / "duty.csv").write_text("\n".join(rows) + "\n")

    # table of seeds
    rows = ["seed,worst_ps,vctrl_v,frequency_ghz,servo_readings"]
    for (name, _), seed, worst_seed in zip(jobs, SEEDS, per_seed):
        run = runs[name]
        rows.append(f"{seed},{worst_seed:.3f},{run.vctrl:.5f},"
                    f"{run.spacing.frequency_hz / 1e9:.5f},{len(run.servo)}")
    (corner.folder / "seeds.csv").write_text("\n".join(rows) + "\n")

    # figures
    print(f"seeds = {len(results)}")
    print(f"worst_seed = {SEEDS[index[0]]}")
    print(f"worst_lane = {LANES[index[1]]}")
    print(f"worst_pair = {index[3]}")
    print(f"worst_edge_rising = {1 if SENSES[index[2]] == 'rise' else 0}")
    print(f"seed_worst_min_ps = {min(per_seed):.3f}")
    print(f"seed_worst_max_ps = {max(per_seed):.3f}")
    print(f"spacing_sigma_ps = {sigma['pair']:.3f}")
    print(f"ring_sigma_ps = {sigma['ring']:.3f}")
    print(f"buffer_sigma_ps = {sigma['buffer']:.3f}")
    print(f"spine_sigma_ps = {sigma['spine']:.3f}")
    if sigma["averaging"] is None:
        raise SimulationError("the ring share is zero, so no averaging factor")
    print(f"ring_at_taps_sigma_ps = {sigma['ring_at_taps']:.3f}")
    print(f"buffer_at_taps_sigma_ps = {sigma['buffer_at_taps']:.3f}")
    print(f"averaging_factor = {sigma['averaging']:.3f}")
    print(f"frequency_error_max_pct = {100 * max(frequency):.4f}")
    print(f"vctrl_min_v = {min(vctrl):.4f}")
    print(f"vctrl_max_v = {max(vctrl):.4f}")
    taps = spread["tap"]
    print(f"duty_values = {len(duties['tap'])}")
    print(f"duty_min_pct = {taps['min'][0]:.3f}")
    print(f"duty_min_seed = {taps['min'][1][0]}")
    print(f"duty_max_pct = {taps['max'][0]:.3f}")
    print(f"duty_max_seed = {taps['max'][1][0]}")
    print(f"duty_sigma_pct = {taps['sigma']:.3f}")
    print(f"duty_outside_count = {taps['outside']}")
    for group in ("ring", "buffer", "rep1"):
        print(f"{group}_duty_sigma_pct = {spread[group]['sigma']:.3f}")
    print(f"spacing_error_ps = {worst:.3f}")
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Whole-chain bench
# ----------------------------------------------------------------------------

SLOPE_BAND = (0.4, 0.6)     # share of the supply through which slopes are taken


def chain_figures(wave, vdd, after):
    """Tap, spine and diagnosis figures of one run without offsets.

    Every figure is taken over the whole cycles after `after`; the slope
    through 40 to 60% of the supply, the duty cycle at half supply.
    """
    t = wave["time"]
    level = vdd / 2
    taps = {node: wave[f"v({node})"] for lane in LANES for node in LANE_NODES[lane]}
    found = {}

    # slope and duty at the far taps
    low, high = (share * vdd for share in SLOPE_BAND)
    slopes = {(node, sense): values for node, v in taps.items()
              for sense, values in edge_slopes(t, v, low, high, after).items()}
    for sense in SENSES:
        found[f"tap_slope_{sense}_min_mv_per_ps"] = extreme(
            {node: values for (node, s), values in slopes.items() if s == sense})
    found["tap_slope_min_mv_per_ps"] = extreme(
        {f"{node} {sense}": values for (node, sense), values in slopes.items()})
    duties = {node: duty_cycles(t, v, level, after) for node, v in taps.items()}
    found["tap_duty_min_pct"] = extreme(duties)
    found["tap_duty_max_pct"] = extreme(duties, largest=True)

    # levels at the far taps
    measured = {node: levels(t, v, level, after) for node, v in taps.items()}
    found["tap_low_max_mv"] = extreme({n: 1e3 * m[0] for n, m in measured.items()},
                                      largest=True)
    found["tap_high_min_mv"] = extreme({n: 1e3 * m[1] for n, m in measured.items()})
    found["tap_swing_min_mv"] = extreme({n: 1e3 * (m[1] - m[0])
                                         for n, m in measured.items()})
    offsets = {n: 1e3 * (m[2] - level) for n, m in measured.items()}
    found["tap_mean_min_mv"] = extreme(offsets)
    found["tap_mean_max_mv"] = extreme(offsets, largest=True)

    # duty along the path, for diagnosis
    groups = {"ring": RING_NODES, "buffer": BUFFER_NODES, **SEGMENT_NODES}
    for group, nodes in groups.items():
        duties = {node: duty_cycles(t, wave[f"v({node})"], level, after) for node in nodes}
        found[f"{group}_duty_min_pct"] = extreme(duties)
        found[f"{group}_duty_max_pct"] = extreme(duties, largest=True)

    # spine and tap power over whole ring cycles
    rises = whole_cycles(t, wave[f"v({RING_NODES[0]})"], level, after)
    found["spine_power_mw"] = (measure.power_mw(t, vdd, wave[SPINE_SUPPLY],
                                                rises[0], rises[-1]), "vsp")
    return found


def chain_mode(corner):
    started = time.process_time()
    step = mismatch_step(corner)
    plan = nominal_plan(corner, step, RECORD_CYCLES + CHAIN_CYCLES)
    run = run_all(corner, [("chain", plan)])["chain"]
    found = chain_figures(run.wave, corner.vdd, run.window)

    print(f"step_ps = {step * 1e12:.1f}")
    print(f"band = {run.band}")
    print(f"vctrl_v = {run.vctrl:.4f}")
    print(f"frequency_ghz = {run.spacing.frequency_hz / 1e9:.5f}")
    print(f"delay_ps = {run.delay * 1e12:.2f}")
    print(f"nominal_error_ps = {worst_error(run.spacing.lanes)[0]:.3f}")
    rows = ["figure,value,where"]
    for name, (value, where) in found.items():
        print(f"{name} = {value:.3f}")
        rows.append(f"{name},{value:.4f},{where}")
    (corner.folder / "chain.csv").write_text("\n".join(rows) + "\n")
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")


# ----------------------------------------------------------------------------
# Sensitivity bench
# ----------------------------------------------------------------------------

# Restoring stages of phase 0 on the way to lane 0, with their devices and
# input nodes. The divider buffer and the lane load only load the path.
STAGES = [
    ("ring_stage",  "n.xring.xst1.",      None,                 ["xring.r4p", "xring.r4n"]),
    ("phase_buf",   "n.xring.xpb0.",      None,                 ["xring.r1p"]),
    ("divider_buf", "n.xring.xdb0.",      None,                 ["ph0"]),
    ("rep1_in",     "n.xspine.xrep_w0a.", ("nmp1", "nmn1"),     ["ph0"]),
    ("rep1_out",    "n.xspine.xrep_w0a.", ("nmp2", "nmn2"),     ["xspine.xrep_w0a.mid"]),
    ("rep2_in",     "n.xspine.xrep_w0b.", ("nmp1", "nmn1"),     ["xspine.w0a"]),
    ("rep2_out",    "n.xspine.xrep_w0b.", ("nmp2", "nmn2"),     ["xspine.xrep_w0b.mid"]),
    ("tap_in",      "n.xspine.xtap_l0p0.", ("nmp1", "nmn1"),    ["xspine.w0b"]),
    ("tap_out",     "n.xspine.xtap_l0p0.", ("nmp2", "nmn2"),    ["xspine.xtap_l0p0.mid"]),
    ("lane_load",   "n.xpi00.",           None,                 ["l0p0"]),
]
GROUPS = {"ring": (("ring_stage",), 4),
          "buffer": (("phase_buf", "divider_buf"), 8),
          "spine": (("rep1_in", "rep1_out", "rep2_in", "rep2_out", "tap_in",
                     "tap_out", "lane_load"), 8)}
BUDGET_PS = {"ring": 0.6, "buffer": 0.3, "spine": 0.8}   # plan, section 6
SLOPE_NODES = [node for stage in STAGES for node in stage[3]]


def stage_devices(devices):
    found = {}
    for name, prefix, only, _ in STAGES:
        chosen = [d for d in devices if d.startswith(prefix)
                  and (only is None or d[len(prefix):] in only)]
        if not chosen:
            raise SimulationError(f"no device of {name} under {prefix}")
        found[name] = chosen
    return found


def group_errors(result, group):
    """Pair errors [sense, pair] that a group's devices move where they arise."""
    if group == "ring":
        return result.ring
    if group == "buffer":
        return result.buffer - result.ring
    return result.lanes[0] - result.buffer


def sensitivity_mode(corner):
    started = time.process_time()
    offset_check(corner)
    devices = offset_devices(DECK.read_text(), subcircuits(library_text(corner)))
    stages = stage_devices(devices)

    # The shifts are differences of two runs, and at 2 ps steps each run
    # carries about 0.3 ps of step error at the taps, so these runs take 0.5 ps.
    nominal = run_all(corner, [("nominal", nominal_plan(corner, FINE_STEP_S))])["nominal"]
    print(f"band = {nominal.band}")
    print(f"vctrl_v = {nominal.vctrl:.4f}")

    # one device at a time
    jobs = [(device.replace(".", "_"),
             seeded_plan(corner, nominal, {device: SIGMA_V}, FINE_STEP_S))
            for stage in stages.values() for device in stage]
    runs = run_all(corner, jobs)

    # shifts, slopes and shares by stage, as they reach the lane 0 taps
    level = corner.vdd / 2
    table = ["| Stage | Device | Shift at lane 0 (ps) | Share at the taps (ps) "
             "| Input slope rise, fall (mV/ps) |",
             "|---|---|---|---|---|"]
    lane_shifts = {group: [] for group in GROUPS}
    own_shifts = {group: [] for group in GROUPS}
    for name, _, _, nodes in STAGES:
        group = next(g for g, (members, _) in GROUPS.items() if name in members)
        copies = GROUPS[group][1]
        slopes = [input_slopes(nominal.wave["time"], nominal.wave[f"v({node})"],
                               level, corner.vdd, nominal.window) for node in nodes]
        rise = float(np.mean([s["rise"] for s in slopes]))
        fall = float(np.mean([s["fall"] for s in slopes]))
        print(f"slope_{name}_rise_mv_per_ps = {rise:.2f}")
        print(f"slope_{name}_fall_mv_per_ps = {fall:.2f}")

        shifts = []
        for device in stages[name]:
            result = runs[device.replace(".", "_")].spacing
            own_shifts[group].append(group_errors(result, group)
                                     - group_errors(nominal.spacing, group))
            at_lane = result.lanes[0] - nominal.spacing.lanes[0]
            shifts.append(at_lane)
            label = device.split(".")[-1]
            largest = float(np.max(np.abs(at_lane)))
            print(f"shift_{name}_{label}_ps = {largest:.3f}")
            table.append(f"| {name} | {label} | {largest:.3f} | | |")
        share = share_from_shifts(shifts, copies)
        lane_shifts[group] += shifts
        print(f"share_{name}_ps = {share:.3f}")
        table.append(f"| {name} | all | | {share:.3f} | {rise:.1f}, {fall:.1f} |")

    # groups against the budget, where they arise and at the taps
    table += ["", "| Share | Sigma where it arises (ps) | Sigma at the taps (ps) "
              "| Budget (ps) |", "|---|---|---|---|"]
    total = 0.0
    for group, (_, copies) in GROUPS.items():
        own = share_from_shifts(own_shifts[group], copies)
        sigma = share_from_shifts(lane_shifts[group], copies)
        total += sigma ** 2
        print(f"sens_{group}_own_sigma_ps = {own:.3f}")
        print(f"sens_{group}_sigma_ps = {sigma:.3f}")
        table.append(f"| {group} | {own:.3f} | {sigma:.3f} | {BUDGET_PS[group]} |")
    print(f"sens_total_sigma_ps = {math.sqrt(total):.3f}")
    table.append(f"| total | | {math.sqrt(total):.3f} | "
                 f"{math.sqrt(sum(b ** 2 for b in BUDGET_PS.values())):.2f} |")
    (corner.folder / "sensitivity.md").write_text("\n".join(table) + "\n")
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")


def main():
    parser = argparse.ArgumentParser(description="kobringspine mismatch benches")
    parser.add_argument("mode", choices=["mismatch", "finscaled", "sensitivity", "chain"])
    mode = parser.parse_args().mode
    corner = spice.Corner.from_environment()
    try:
        {"mismatch": mismatch_mode,
         "finscaled": lambda corner: mismatch_mode(corner, scaled=True),
         "sensitivity": sensitivity_mode,
         "chain": chain_mode}[mode](corner)
    except (SimulationError, ValueError, OSError) as error:
        print(f"{mode} bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
