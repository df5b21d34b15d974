# ============================================================================
# pll_params.py  Parameter file of the behavioural PLL
# ============================================================================

import math
import re
from pathlib import Path

from model.loop_model import LoopParameters, TanhCurve

BANDS = 8

# name in the file, keyword of write()
SETTINGS = (
    ("fref_hz",   "fref"),
    ("vdd",       "vdd"),
    ("vref",      "vref"),
    ("vhigh",     "vhigh"),
    ("i_unit_a",  "i_unit"),
    ("r1",        "r1"),
    ("c1",        "c1"),
    ("r3",        "r3"),
    ("c3",        "c3"),
    ("a0",        "a0"),
    ("rout",      "rout"),
    ("t_reset_s", "t_reset"),
    ("dn_ratio",  "dn_ratio"),
)
CURVE_FIELDS = ("f0", "df", "v0", "vs")

# the same number form that the SystemVerilog reader accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _names():
    names = [name for name, _ in SETTINGS]
    for band in range(BANDS):
        names += [f"band{band}_{field}" for field in CURVE_FIELDS]
    return names


def write(path, curves, *, fref, vdd, vref, vhigh, i_unit, r1, c1, r3, c3,
          a0, rout, t_reset, dn_ratio=1.0):
    """Writes the parameter file, every band's curve included."""
    given = dict(fref=fref, vdd=vdd, vref=vref, vhigh=vhigh, i_unit=i_unit,
                 r1=r1, c1=c1, r3=r3, c3=c3, a0=a0, rout=rout,
                 t_reset=t_reset, dn_ratio=dn_ratio)
    missing = sorted(set(range(BANDS)) - set(curves))
    if missing:
        raise ValueError(f"no curve for band {', '.join(map(str, missing))}")
    extra = sorted(set(curves) - set(range(BANDS)), key=str)
    if extra:
        raise ValueError(f"unknown band {', '.join(map(str, extra))}")

    rows = []
    for name, key in SETTINGS:
        rows.append((name, given[key]))
    for band in range(BANDS):
        curve = curves[band]
        if not isinstance(curve, TanhCurve):
            raise ValueError(f"band {band} is not a TanhCurve")
        rows += [(f"band{band}_{field}", getattr(curve, field))
                 for field in CURVE_FIELDS]

    lines = []
    for name, value in rows:
        if value is None or isinstance(value, bool):
            raise ValueError(f"{name} has no numeric value")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name:<12}{value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """(curves, settings) from a parameter file, settings as write() takes them."""
    path = Path(path)
    names = _names()
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number} is not 'name value': {line}")
        name, text = words
        if name not in names:
            raise ValueError(f"{path} line {number} has unknown name {name}")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        if not NUMBER.fullmatch(text):
            raise ValueError(f"{path} line {number}: {text} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {name} is not finite")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    curves = {band: TanhCurve(*(values[f"band{band}_{field}"]
                                for field in CURVE_FIELDS))
              for band in range(BANDS)}
    settings = {key: values[name] for name, key in SETTINGS}
    return curves, settings


def loop_parameters(curves, settings, band, trim, N):
    """Loop model parameters of one band, trim code and divider ratio."""
    return LoopParameters(
        N=N, Icp=trim * settings["i_unit"],
        R1=settings["r1"], C1=settings["c1"],
        R3=settings["r3"], C3=settings["c3"],
        A0=settings["a0"], Rout=settings["rout"], vref=settings["vref"],
        curve=curves[band], t_reset=settings["t_reset"],
        dn_ratio=settings["dn_ratio"], fref=settings["fref"])
