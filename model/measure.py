# ============================================================================
# measure.py  Waveform measurements of the transistor loop run
# ============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.signal.windows import hann

FREF_HZ     = 250e6     # reference frequency
CYCLES      = 16        # measured reference cycles
MIN_CYCLES  = 8         # shortest record for a spectrum
LOBE_BINS   = 2         # Hann main lobe, bins each side


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _trace(t, *values):
    """Return t and values as float arrays after checking them."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of two or more points")
    arrays = [t]
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.ndim == 0:
            value = np.full(t.shape, float(value))
        if value.shape != t.shape:
            raise ValueError(f"{value.size} values against {t.size} time "
                             "points")
        arrays.append(value)
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        index = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise ValueError(f"time does not increase after {t[index]:.6e} s")
    return arrays


def _edges(edges, label, minimum):
    """Return edge times as a float array after checking them."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{label} edges must be a 1-D array")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {label} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{label} edges hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} edges do not increase")
    return edges


def _positive(value, label):
    """Return value as a float after checking that it is finite and positive."""
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive, got {value}")
    return value


def _integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], with the ends interpolated."""
    if not (math.isfinite(t0) and math.isfinite(t1) and t0 < t1):
        raise ValueError(f"window [{t0}, {t1}] is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:.6e}, {t1:.6e}] s lies outside the "
                         f"record [{t[0]:.6e}, {t[-1]:.6e}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside],
                             [np.interp(t1, t, y)]))
    return float(np.trapezoid(values, times))


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def _is_number(word):
    """True when word reads as a float."""
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, repeats="refuse"):
    """Read an ngspice wrdata file into {"time": t, name: values}.

    names lists the vectors in the order given to wrdata. Both layouts are
    read: a time column before every vector (the default) and one shared time
    column (set wr_singlescale). A header row written under wr_vecnames must
    name the same vectors in the same order. ngspice can write a time point
    twice at a source's breakpoint; repeats="keep_last" keeps the later of
    two equal time points, and the default refuses them.
    """
    if repeats not in ("refuse", "keep_last"):
        raise ValueError(f'repeats must be "refuse" or "keep_last", got {repeats!r}')
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = None
    if not _is_number(lines[0].split()[0]):
        header = [word.lower() for word in lines[0].split()]
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    try:
        data = np.loadtxt(lines, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled data ({error})") from None

    # column layout
    count = len(names)
    if data.shape[1] == 2 * count:
        times = data[:, 0::2]
        values = data[:, 1::2]
        expected = [word for name in names for word in ("time", name)]
        if not np.array_equal(times, np.repeat(times[:, :1], count, axis=1)):
            raise ValueError(f"{path}: time columns differ")
    elif data.shape[1] == count + 1:
        values = data[:, 1:]
        expected = ["time"] + names
    else:
        raise ValueError(f"{path}: {data.shape[1]} columns do not fit "
                         f"{count} vectors")
    if header is not None and header != [word.lower() for word in expected]:
        raise ValueError(f"{path}: header {header} does not match {expected}")
    if repeats == "keep_last":
        keep = np.concatenate((data[1:, 0] != data[:-1, 0], [True]))
        data, values = data[keep], values[keep]

    try:
        arrays = _trace(data[:, 0], *values.T)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    result = {"time": arrays[0]}
    result.update(zip(names, arrays[1:]))
    return result


# ----------------------------------------------------------------------------
# Edges, phase and count
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level on "rise" or "fall" edges, interpolated."""
    t, v = _trace(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    above = v > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f'edge must be "rise" or "fall", got {edge!r}')
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level} V")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors_ps(ref_edges, fb_edges):
    """Phase error of every reference edge in ps, positive when ref leads.

    The error is the paired divider edge time minus the reference edge time,
    so a reference edge that comes early gives a positive error (the PFD
    asserts up). Each reference edge is paired with the nearest divider edge,
    which must lie within half a reference period (the median spacing of the
    reference edges). Reference edges closer than half a period to the end of
    the record must be left out, because their divider edge may not exist yet.
    """
    ref = _edges(ref_edges, "reference", 2)
    fb = _edges(fb_edges, "divider", 1)
    half_period = 0.5 * float(np.median(np.diff(ref)))

    index = np.searchsorted(fb, ref)
    before = fb[np.maximum(index - 1, 0)]
    after = fb[np.minimum(index, fb.size - 1)]
    nearest = np.where(ref - before <= after - ref, before, after)
    error = nearest - ref

    unpaired = np.abs(error) >= half_period
    if unpaired.any():
        raise ValueError("no divider edge within half a period of the "
                         f"reference edge at {ref[unpaired][0]:.6e} s")
    return error * 1e12


def phase_error_ps(ref_edges, fb_edges, cycles=CYCLES):
    """Largest |phase error| in ps over the last cycles reference edges."""
    errors = phase_errors_ps(ref_edges, fb_edges)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} reference cycles, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def count_error(ref_edges, osc_edges, N, cycles=CYCLES):
    """Largest |oscillator edges per reference cycle - N| over the last cycles.

    An oscillator edge counts in the cycle [ref_k, ref_k+1) that holds it.
    """
    if int(N) != N or N < 1:
        raise ValueError(f"N must be a positive integer, got {N}")
    ref = _edges(ref_edges, "reference", cycles + 1)[-(cycles + 1):]
    osc = _edges(osc_edges, "oscillator", 2)
    if osc[0] > ref[0]:
        raise ValueError("oscillator edges start after the counted cycles")

    counts = np.diff(np.searchsorted(osc, ref, side="left"))
    return int(np.max(np.abs(counts - int(N))))


def correction_sign(t, up, dn, first_ref_edge, step_sign, fref=FREF_HZ):
    """1 when the first pump correction opposes the preset phase error, else 0.

    step_sign is the sign of the preset error as phase_errors_ps gives it
    (+1 for the reference early, which must give a net up pulse). up minus dn
    is integrated over one reference period centred on the first reference
    edge, so a divider edge that comes before that reference edge is counted.
    """
    t, up, dn = _trace(t, up, dn)
    if step_sign == 0 or not math.isfinite(step_sign):
        raise ValueError(f"step_sign must be +1 or -1, got {step_sign}")
    half_period = 0.5 / _positive(fref, "fref")
    if not t[0] <= first_ref_edge <= t[-1]:
        raise ValueError(f"first reference edge {first_ref_edge} s lies "
                         "outside the record")

    start = max(first_ref_edge - half_period, t[0])
    net = _integral(t, up - dn, start, first_ref_edge + half_period)
    return int(net != 0 and np.sign(net) == np.sign(step_sign))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def _spectrum(t, v, fref, f_top):
    """Tone power spectrum of the last whole reference cycles of v.

    Returns the power per bin, scaled so that a tone of amplitude A sums to
    A**2 over its main lobe, the number of cycles (bins per fref) and the
    peak-to-peak swing of the resampled signal.
    """
    t, v = _trace(t, v)
    fref = _positive(fref, "fref")
    cycles = int(math.floor((t[-1] - t[0]) * fref + 1e-6))
    if cycles < MIN_CYCLES:
        raise ValueError(f"{cycles} whole reference cycles, "
                         f"{MIN_CYCLES} needed")

    # Resample by averaging over each sample interval instead of point
    # sampling, because the edge harmonics of a rail-to-rail clock would
    # otherwise fold onto the carrier and its sidebands.
    per_cycle = max(256, 2 ** math.ceil(math.log2(64 * f_top / fref)))
    count = cycles * per_cycle
    step = 1.0 / (fref * per_cycle)
    bounds = t[-1] - step * np.arange(count, -1, -1)
    area = np.interp(bounds, t, cumulative_trapezoid(v, t, initial=0.0))
    samples = np.diff(area) / step

    window = hann(count, sym=False)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = np.abs(spectrum) ** 2 / (count * np.sum(window ** 2) / 4)
    return power, cycles, float(np.ptp(samples))


def _tone(power, index):
    """Power of the tone at bin index, summed over the main lobe."""
    if index - LOBE_BINS < 1 or index + LOBE_BINS >= power.size:
        raise ValueError(f"bin {index} lies outside the spectrum")
    return float(np.sum(power[index - LOBE_BINS:index + LOBE_BINS + 1]))


def _dbc(ratio, scale):
    """Ratio in dB, -inf for nothing."""
    return scale * math.log10(ratio) if ratio > 0 else -math.inf


def spur_dbc(t, v, fref, f_osc):
    """Larger reference sideband (f_osc +- fref) against the carrier, in dBc.

    The last whole reference cycles of the record are resampled, Hann
    windowed and transformed, so only the measured window must be passed.
    The carrier is the largest tone within fref/2 of f_osc, and its amplitude
    must reach a tenth of half the swing, to reject a stopped oscillator or a
    wrong f_osc.
    """
    fref = _positive(fref, "fref")
    f_osc = _positive(f_osc, "f_osc")
    if f_osc < 2 * fref:
        raise ValueError(f"f_osc {f_osc} Hz lies below twice fref")
    power, cycles, swing = _spectrum(t, v, fref, f_osc + fref)

    nominal = round(f_osc / fref * cycles)
    low = nominal - cycles // 2
    carrier_bin = low + int(np.argmax(power[low:nominal + cycles // 2 + 1]))
    carrier = _tone(power, carrier_bin)
    if math.sqrt(carrier) < 0.1 * swing / 2:
        raise ValueError(f"no carrier near {f_osc} Hz")

    lower = _tone(power, carrier_bin - cycles)
    upper = _tone(power, carrier_bin + cycles)
    return _dbc(max(lower, upper) / carrier, 10)


def spur_from_ripple_dbc(t, vctrl, fref, kvco_hz_per_v, f_osc):
    """Reference sideband in dBc estimated from the vctrl ripple at fref.

    The narrowband FM estimate is 20 log10(kvco A1 / (2 fref)), with A1 the
    amplitude of the ripple's fundamental. It does not depend on f_osc, which
    is only checked, and holds while kvco A1 stays well below fref.
    """
    fref = _positive(fref, "fref")
    kvco = _positive(kvco_hz_per_v, "kvco_hz_per_v")
    _positive(f_osc, "f_osc")
    power, cycles, _ = _spectrum(t, vctrl, fref, fref)

    ripple = math.sqrt(_tone(power, cycles))
    return _dbc(kvco * ripple / (2 * fref), 20)


# ----------------------------------------------------------------------------
# Power and model agreement
# ----------------------------------------------------------------------------

def power_mw(t, vdd, i_supply, t0, t1):
    """Mean power delivered by a supply source over [t0, t1], in mW.

    ngspice gives the current of a voltage source flowing into its positive
    terminal, so a supply that delivers power shows a negative i(Vdd). The
    power is taken as -vdd * i_supply and is positive for a delivering supply.
    vdd can be a number or the supply's voltage waveform.
    """
    t, vdd, current = _trace(t, vdd, i_supply)
    energy = _integral(t, -vdd * current, float(t0), float(t1))
    return energy / (t1 - t0) * 1e3


def step_mismatch_pct(model_ps, transistor_ps, step_ps):
    """Largest |model - transistor| phase-error gap as a percentage of step."""
    model = np.asarray(model_ps, dtype=float)
    transistor = np.asarray(transistor_ps, dtype=float)
    if model.ndim != 1 or model.size == 0 or model.shape != transistor.shape:
        raise ValueError(f"trajectories of {model.shape} and "
                         f"{transistor.shape} points do not pair")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("trajectory holds NaN or infinite values")
    step = float(step_ps)
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and non-zero, got {step}")
    return float(np.max(np.abs(model - transistor)) / abs(step) * 100)
