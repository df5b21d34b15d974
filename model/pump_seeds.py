#!/usr/bin/env python3
# ============================================================================
# pump_seeds.py  Pump leg currents under threshold offsets
# ============================================================================

import argparse
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import mismatch                  # noqa: E402
from model import spice                     # noqa: E402
from model.spice import ROOT, SimulationError   # noqa: E402

SEEDS     = tuple(range(301, 331))
NOMINAL   = 0               # block of the run without offsets
LEGS      = 6
CODES     = 2 ** LEGS - 1
CODE      = 26              # code of the spread figures
CELL      = ROOT / "cells" / "kbs_cp.sp"
BIAS      = ROOT / "cells" / "kbs_bias.sp"
LIMITS    = ROOT / "signoff" / "kobringspine.limits.toml"
LINES     = ("vbn", "vbp", "vbnc", "vbpc")
VALUES    = "values.txt"

# Leg currents are read at code 63 with up and dn on together, each leg
# through its own cascode, and the code's currents through the out switches.
UP_LEG    = "@n.xcp.nmnk{bit}[ids]"
DN_LEG    = "@n.xcp.nmpk{bit}[ids]"
UP_OUT    = "@n.xcp.nmnso[ids]"
DN_OUT    = "@n.xcp.nmpso[ids]"
DUMP      = "v(xcp.dump)-v(out)"
SECTIONS  = {"legs": [UP_LEG.format(bit=b) for b in range(LEGS)]
                     + [DN_LEG.format(bit=b) for b in range(LEGS)],
             "code": [UP_OUT, DN_OUT, DUMP]}

BEGIN   = re.compile(r"^begin seed (\d+)\s*$")
END     = re.compile(r"^end seed (\d+)\s*$")
SECTION = re.compile(r"^op (legs|code)\s*$")
VALUE   = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
LINE    = re.compile(r"^v\((\w+)\) = (\S+)\s*$", re.MULTILINE)


@dataclass
class Site:
    """Corner of a run without the sign-off environment."""
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float = 1.0
    cscale: float = 1.0
    wire_scale: float = 1.0


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def site(name):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry["name"] == name:
            params = entry.get("params", {})
            return Site(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        float(params.get("rscale", 1.0)), float(params.get("cscale", 1.0)),
                        float(params.get("wire_scale", 1.0)))
    raise ValueError(f"no corner {name} in {LIMITS.name}")


def header(corner, cell):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} rscale={corner.rscale:g} cscale={corner.cscale:g}"
        f" wire_scale={corner.wire_scale:g}",
    ] + ([] if ".subckt kbs_bias" in Path(cell).read_text().lower() else [f".include {BIAS}"])
      + [f".include {Path(cell).resolve()}"])


def offset_devices(cell=CELL):
    """Flattened names of every transistor of kbs_cp, sorted."""
    library = mismatch.subcircuits(Path(cell).read_text())
    if "kbs_cp" not in library:
        raise ValueError(f"{cell} holds no kbs_cp")
    top = ["xcp vdd 0 en up upb dn dnb out vref t0 t1 t2 t3 t4 t5 vbn vbp vbnc vbpc kbs_cp"]
    devices = sorted(name for name, _, _ in mismatch.transistors(top, library))
    if not devices:
        raise ValueError("kbs_cp holds no transistor")
    return devices


def flat(name):
    name = name.lower()
    return name if name.startswith("n.xcp.") else f"n.xcp.{name}"


def bias_lines(corner, folder, cell=CELL):
    """vbn, vbp, vbnc and vbpc of kbs_bias without offsets, in V."""
    text = "\n".join([
        "kbs_bias lines for the pump seeds",
        header(corner, cell),
        "Vdd vdd 0 {vdd}",
        "Xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias",
        f".nodeset v(vbn)={corner.vdd / 2:.4f} v(vbp)={corner.vdd / 2:.4f}",
        ".control", "set noaskquit", "op",
        "print " + " ".join(f"v({line})" for line in LINES),
        ".endc", ".end"]) + "\n"
    found = dict(LINE.findall(spice.run(text, folder)))
    values = {line: float(found[line]) if line in found else None for line in LINES}
    missing = [line for line, value in values.items() if value is None]
    if missing:
        raise SimulationError("bias operating point lacks " + ", ".join(missing))
    if not 0.1 * corner.vdd < values["vbn"] < 0.9 * corner.vdd:
        raise SimulationError(f"bias not running: vbn {values['vbn']:.4f} V")
    return values


def seed_block(key, offsets, vdd):
    lines = [f"alter {flat(name)} delvtrand = {value:.7e}" for name, value in offsets.items()]
    lines += [f"echo begin seed {key} >> {VALUES}"]
    for section, code in (("legs", CODES), ("code", CODE)):
        lines += [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(LEGS)]
        lines += ["destroy all", "op", f"echo op {section} >> {VALUES}",
                  f"print {' '.join(SECTIONS[section])} >> {VALUES}"]
    lines.append(f"echo end seed {key} >> {VALUES}")
    return "\n".join(lines)


def seeds_deck(corner, offsets_by_seed, lines, cell=CELL, vout=None):
    """Deck of the pump alone on held bias lines, up and dn on, out held at
    vout (vref, vdd/2, by default). Every seed's block sets an offset on
    every device it names and zero on the others."""
    devices = offset_devices(cell)
    vref = corner.vdd / 2
    vout = vref if vout is None else vout
    blocks = []
    for key, offsets in offsets_by_seed.items():
        named = {flat(name): value for name, value in offsets.items()}
        unknown = sorted(set(named) - set(devices))
        if unknown:
            raise ValueError(f"seed {key}: no device " + ", ".join(unknown) + " in kbs_cp")
        blocks.append(seed_block(key, {name: named.get(name, 0.0) for name in devices},
                                 corner.vdd))
    sources = [f"V{line} {line} 0 {lines[line]:.6f}" for line in LINES]
    sources += [f"Vtrim{bit} trim{bit} 0 {corner.vdd:g}" for bit in range(LEGS)]
    return "\n".join([
        "kbs_cp leg currents under offsets",
        header(corner, cell),
        "Vdd  vdd  0 {vdd}",
        *sources,
        f"Vref vref 0 {vref:.6f}",
        f"Vout out  0 {vout:.6f}",
        "Ven  en   0 {vdd}",
        "Vup  up   0 {vdd}",
        "Vupb upb  0 0",
        "Vdn  dn   0 {vdd}",
        "Vdnb dnb  0 0",
        "Xcp vdd 0 en up upb dn dnb out vref trim0 trim1 trim2 trim3 trim4 trim5",
        "+ vbn vbp vbnc vbpc kbs_cp",
        ".control",
        "set noaskquit",
        *blocks,
        ".endc",
        ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Values file
# ----------------------------------------------------------------------------

def parse_values(text, keys):
    """Currents of each seed block in A, None where an operating point failed.

    A returned seed holds 'up' and 'dn' (legs 0 to 5, each positive into its
    own direction), 'up_code' and 'dn_code' at code 26 and 'dump', the
    dump node less out in V with both on. A section that
    printed none of its values had no operating point, since every plot is
    destroyed before each op. A partial section, a garbled or non-finite
    value, a line outside a block, a block left open or a missing seed fails.
    """
    found, key, sections, section = {}, None, {}, None
    for line in text.splitlines():
        begin, end, part = BEGIN.match(line), END.match(line), SECTION.match(line)
        if begin:
            if key is not None:
                raise ValueError(f"seed {begin.group(1)} opens inside seed {key}")
            key, sections, section = int(begin.group(1)), {}, None
        elif end:
            if key is None or int(end.group(1)) != key:
                raise ValueError(f"end of seed {end.group(1)} without its begin")
            if key in found:
                raise ValueError(f"seed {key} printed twice")
            found[key] = seed_currents(key, sections)
            key = None
        elif key is None:
            if line.strip():
                raise ValueError(f"outside any seed: {line.strip()}")
        elif part:
            section = part.group(1)
            if section in sections:
                raise ValueError(f"seed {key}: op {section} printed twice")
            sections[section] = {}
        elif line.strip():
            match = VALUE.match(line)
            if not match or section is None or match.group(1) not in SECTIONS[section]:
                raise ValueError(f"seed {key}: unreadable line {line.strip()!r}")
            number = float(match.group(2))
            if not math.isfinite(number):
                raise ValueError(f"seed {key}: {line.strip()}")
            sections[section][match.group(1)] = number
    if key is not None:
        raise ValueError(f"seed {key} has no end")
    missing = [k for k in keys if k not in found]
    if missing:
        raise ValueError("no block for seed " + ", ".join(str(k) for k in missing))
    return found


def seed_currents(key, sections):
    for section, names in SECTIONS.items():
        if section not in sections:
            raise ValueError(f"seed {key}: no op {section}")
        values = sections[section]
        if values and set(values) != set(names):
            lost = sorted(set(names) - set(values))
            raise ValueError(f"seed {key}: op {section} lacks " + ", ".join(lost))
    legs, code = sections["legs"], sections["code"]
    if not legs or not code:
        return None
    return {"up": [legs[UP_LEG.format(bit=b)] for b in range(LEGS)],
            "dn": [-legs[DN_LEG.format(bit=b)] for b in range(LEGS)],
            "up_code": code[UP_OUT], "dn_code": -code[DN_OUT], "dump": code[DUMP]}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_seeds(corner, offsets_by_seed, folder, cell=CELL, lines=None, vout=None):
    """Leg and code-26 currents of kbs_cp for each seed's offsets.

    offsets_by_seed maps an integer key to {device: volts}, a device named
    as in kbs_cp (nmnk0) or flattened (n.xcp.nmnk0); unnamed devices get no
    offset. lines holds vbn, vbp, vbnc and vbpc in V, from kbs_bias without
    offsets when None. Returns {key: currents or None}, as parse_values.
    """
    folder = Path(folder)
    if lines is None:
        lines = bias_lines(corner, folder / "bias", cell)
    (folder / "seeds").mkdir(parents=True, exist_ok=True)
    (folder / "seeds" / VALUES).unlink(missing_ok=True)
    text = spice.run(seeds_deck(corner, offsets_by_seed, lines, cell, vout), folder / "seeds")
    if "Error on line" in text:
        raise SimulationError(f"{folder / 'seeds'}: deck refused")
    return parse_values((folder / "seeds" / VALUES).read_text(errors="replace"),
                        list(offsets_by_seed))


def leg_currents(corner, offsets, folder, cell=CELL, lines=None, vout=None):
    """One seed's currents, as run_seeds; None where an op failed."""
    return run_seeds(corner, {NOMINAL: offsets}, folder, cell, lines, vout)[NOMINAL]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def binary_departure(legs):
    """Largest |share of a leg in the sum of legs / 2^b / 63 - 1|."""
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (LEGS,) or not np.all(np.isfinite(legs)) or legs.sum() <= 0:
        raise ValueError(f"six finite leg currents with a positive sum needed, got {legs}")
    share = legs / legs.sum() / (2.0 ** np.arange(LEGS) / CODES)
    return float(np.max(np.abs(share - 1)))


def smallest_step_lsb(legs):
    """Smallest step between adjacent codes, built from the legs, in units
    of the mean step; below zero where a code is out of binary order."""
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (LEGS,) or not np.all(np.isfinite(legs)) or legs.sum() <= 0:
        raise ValueError(f"six finite leg currents with a positive sum needed, got {legs}")
    codes = np.arange(CODES + 1)
    bits = (codes[:, None] >> np.arange(LEGS)) & 1
    currents = bits @ legs
    return float(np.min(np.diff(currents)) / (legs.sum() / CODES))


def spread(found, nominal, keys):
    """Figures of the code-26 currents over the keys' seeds, as shares of
    the nominal currents."""
    solved = [found[k] for k in keys if found[k] is not None]
    if len(solved) < 2:
        raise ValueError(f"{len(solved)} seeds with an operating point, too few for a spread")
    figures = {}
    for side in ("up", "dn"):
        share = np.array([s[f"{side}_code"] for s in solved]) / nominal[f"{side}_code"]
        figures[f"{side}_code_mean"] = float(np.mean(share))
        figures[f"{side}_code_sigma_pct"] = float(np.std(share, ddof=1)) * 100
        figures[f"{side}_code_min"] = float(np.min(share))
        figures[f"{side}_code_max"] = float(np.max(share))
    ratio = np.array([s["up_code"] / s["dn_code"] for s in solved])
    figures["updn_ratio_min"] = float(np.min(ratio))
    figures["updn_ratio_max"] = float(np.max(ratio))
    figures["updn_ratio_sigma_pct"] = float(np.std(ratio, ddof=1)) * 100
    figures["leg_departure_max_pct"] = 100 * max(binary_departure(s[side]) for s in solved
                                                 for side in ("up", "dn"))
    steps = [smallest_step_lsb(s[side]) for s in solved for side in ("up", "dn")]
    figures["step_min_lsb"] = min(steps)
    figures["seeds_out_of_order"] = sum(
        1 for s in solved if min(smallest_step_lsb(s["up"]), smallest_step_lsb(s["dn"])) < 0)
    dump = np.array([s["dump"] for s in solved]) * 1e3
    figures["dump_offset_sigma_mv"] = float(np.std(dump, ddof=1))
    figures["dump_offset_max_mv"] = float(np.max(np.abs(dump)))
    figures["seeds_solved"] = len(solved)
    return figures


def report(found, keys):
    nominal = found[NOMINAL]
    if nominal is None:
        raise SimulationError("no operating point without offsets")
    for side in ("up", "dn"):
        print(f"{side}_legs_nominal_ua = " + " ".join(f"{1e6 * v:.4f}" for v in nominal[side]))
    print(f"up_code_nominal_ua = {1e6 * nominal['up_code']:.4f}")
    print(f"dn_code_nominal_ua = {1e6 * nominal['dn_code']:.4f}")
    print(f"dump_offset_nominal_mv = {1e3 * nominal['dump']:.3f}")
    for key in keys:
        seed = found[key]
        if seed is None:
            print(f"seed {key}: no operating point")
            continue
        legs = " ".join(f"{1e6 * v:.3f}" for v in seed["up"]) + " / " + \
            " ".join(f"{1e6 * v:.3f}" for v in seed["dn"])
        print(f"seed {key}: legs up / dn {legs} uA, code {CODE} up {1e6 * seed['up_code']:.3f}"
              f" dn {1e6 * seed['dn_code']:.3f} uA ({seed['up_code'] / nominal['up_code']:.3f},"
              f" {seed['dn_code'] / nominal['dn_code']:.3f} of nominal), dump - out"
              f" {1e3 * seed['dump']:.2f} mV")
    figures = spread(found, nominal, keys)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def main(argv=None):
    started = time.process_time()
    parser = argparse.ArgumentParser(description="kbs_cp currents over fixed offset seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt_0p70v_25c"))
    parser.add_argument("--cell", default=os.environ.get("SIGNOFF_NETLIST", str(CELL)),
                        help="file holding kbs_cp, and kbs_bias where it also holds that")
    parser.add_argument("--out", default=None, help="run folder")
    parser.add_argument("--out-offset-mv", type=float, default=0.0,
                        help="out above vref, as an OTA offset would hold it")
    args = parser.parse_args(argv)
    try:
        corner = site(args.corner)
        if args.out:
            folder = Path(args.out)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "pump_seeds"
        else:
            folder = ROOT / "build" / "pump_seeds" / corner.name
        devices = offset_devices(args.cell)
        offsets = {NOMINAL: {}}
        offsets.update({seed: mismatch.seed_offsets(devices, seed) for seed in SEEDS})
        print(f"note: schematic, kbs_cp on held lines of kbs_bias without offsets; one"
              f" {mismatch.SIGMA_V * 1e3:g} mV sigma delvtrand offset on each of its"
              f" {len(devices)} transistors; operating points at {corner.name}, out"
              f" {args.out_offset_mv:g} mV above vref, legs at code {CODES} with up and dn on")
        vout = corner.vdd / 2 + args.out_offset_mv * 1e-3
        found = run_seeds(corner, offsets, folder, args.cell, vout=vout)
        report(found, SEEDS)
    except (SimulationError, ValueError, OSError) as error:
        print(f"pump seed run failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
