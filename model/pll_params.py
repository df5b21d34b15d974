# ============================================================================
# pll_params.py  Parameter file of the behavioural PLL
# ============================================================================

import math
import re
from pathlib import Path

from model.loop_model import LoopParameters, PumpLegs, TanhCurve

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

# optional entries: pump legs, each binary leg alone, then leak and offsets
LEGS = 6
OPTIONAL = (("leak_a", "leak_a"), ("ota_offset_v", "ota_offset_v"),
            ("r_preset", "r_preset"))
SIGNED = ("leak_a", "ota_offset_v")

# the same number form that the SystemVerilog reader accepts
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _names():
    names = [name for name, _ in SETTINGS]
    for band in range(BANDS):
        names += [f"band{band}_{field}" for field in CURVE_FIELDS]
    return names


def _optional_names():
    names = [f"{side}_leg{bit}" for side in ("up", "dn") for bit in range(LEGS)]
    return names + [name for name, _ in OPTIONAL]


def write(path, curves, *, fref, vdd, vref, vhigh, i_unit, r1, c1, r3, c3,
          a0, rout, t_reset, dn_ratio=1.0, up_legs=None, dn_legs=None,
          leak_a=None, ota_offset_v=None, r_preset=None):
    """Writes the parameter file, every band's curve included, and the
    optional pump legs, leak and offsets only where they are given."""
    given = dict(fref=fref, vdd=vdd, vref=vref, vhigh=vhigh, i_unit=i_unit,
                 r1=r1, c1=c1, r3=r3, c3=c3, a0=a0, rout=rout,
                 t_reset=t_reset, dn_ratio=dn_ratio)
    extras = []
    for side, legs in (("up", up_legs), ("dn", dn_legs)):
        if legs is None:
            continue
        legs = list(legs)
        if len(legs) != LEGS:
            raise ValueError(f"{side}_legs needs {LEGS} currents, got {len(legs)}")
        extras += [(f"{side}_leg{bit}", value) for bit, value in enumerate(legs)]
    for name, value in (("leak_a", leak_a), ("ota_offset_v", ota_offset_v),
                        ("r_preset", r_preset)):
        if value is not None:
            extras.append((name, value))

    # the leak and the offset take either sign, legs and the switch do not
    for name, value in extras:
        if name not in SIGNED and _number(value) and value < 0:
            raise ValueError(f"{name} must not be negative")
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

    rows += extras

    lines = []
    for name, value in rows:
        if value is None or isinstance(value, bool):
            raise ValueError(f"{name} has no numeric value")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name:<{max(12, len(name) + 1)}}{value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """(curves, settings) from a parameter file, settings as write() takes them."""
    path = Path(path)
    names = _names()
    optional = _optional_names()
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path} line {number} is not 'name value': {line}")
        name, text = words
        if name not in names and name not in optional:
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
    for side in ("up", "dn"):
        legs = [f"{side}_leg{bit}" for bit in range(LEGS)]
        present = [name for name in legs if name in values]
        if present and len(present) != LEGS:
            raise ValueError(f"{path} gives {len(present)} of the {LEGS} {side} legs")
        if present:
            settings[f"{side}_legs"] = [values[name] for name in legs]
    for name, key in OPTIONAL:
        if name in values:
            settings[key] = values[name]
    return curves, settings


def loop_parameters(curves, settings, band, trim, N):
    """Loop model parameters of one band, trim code and divider ratio, with
    the file's pump legs, leak and OTA offset where it gives them."""
    unit = settings["i_unit"]
    legs = PumpLegs(settings.get("up_legs", [unit * 2 ** bit for bit in range(LEGS)]),
                    settings.get("dn_legs", [settings["dn_ratio"] * unit * 2 ** bit
                                             for bit in range(LEGS)]))
    up, dn = legs.currents(trim)
    return LoopParameters(
        N=N, Icp=up, dn_ratio=dn / up,
        R1=settings["r1"], C1=settings["c1"],
        R3=settings["r3"], C3=settings["c3"],
        A0=settings["a0"], Rout=settings["rout"], vref=settings["vref"],
        curve=curves[band], t_reset=settings["t_reset"], fref=settings["fref"],
        leak=settings.get("leak_a", 0.0), ota_offset=settings.get("ota_offset_v", 0.0))
