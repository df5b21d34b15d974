#!/usr/bin/env python3
# ============================================================================
# ota_seeds.py  Filter OTA offset and gain under threshold offsets
# ============================================================================

import math
import re
import sys
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import mismatch                  # noqa: E402
from model import spice                     # noqa: E402
from model.spice import SimulationError     # noqa: E402

SEEDS     = tuple(range(301, 331))
NOMINAL   = 0             # block of the run without offsets
EDGE_V    = 0.18          # output level of the range rows from either rail
TOLERANCE = 1e-3          # output within this of its level, in V
VALUES    = "ota_seeds.txt"
LEVELS    = ("mid", "low", "high")
FIGURES   = ("offset_mv", "gain_mid_db", "gain_low_db", "gain_high_db")

# The OTA is closed as a follower at DC through Vshift, which sets the output
# level. Lfb against the 1 F leaves the loop open at the 1 Hz of the .ac, which
# so reads the open-loop gain from in to vctrl at that output level.
BENCH = """
Vdd    vdd   0 {vdd}
Xbias  vdd 0 vdd vbn vbp vbnc vbpc kbs_bias
Xlf    vdd 0 in vctrl vref 0 0 vdd vbn vbp kbs_lf
Vshift fb    vctrl dc 0
Lfb    fb    in    1e9
Cdrive drive in    1
Vdrive drive 0     dc 0 ac 1
"""

BEGIN  = re.compile(r"^begin seed (\d+)\s*$")
END    = re.compile(r"^end seed (\d+)\s*$")
VALUE  = re.compile(r"^(mid|low|high)_(out_v|offset_v|gain_db)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def cell_devices(corner, cell):
    """Transistor names inside one cell of the netlist, lower case, sorted."""
    library = mismatch.subcircuits(corner.netlist.read_text())
    if cell not in library:
        raise SimulationError(f"the netlist holds no {cell}")
    names = sorted(words[0] for _, _, words in mismatch.transistors(library[cell], library))
    if not names:
        raise SimulationError(f"{cell} holds no transistor")
    return names


def targets(vdd):
    return {"mid": vdd / 2, "low": EDGE_V, "high": vdd - EDGE_V}


def level_block(name, target):
    """Two operating points, the second after the shift is corrected by the
    first one's error, then the gain. Every plot is destroyed before each
    analysis, so a failed one leaves no value to print."""
    return [f"let const.shift = inlevel - {target:.6f}",
            "alter vshift dc = $&shift", "destroy all", "op",
            f"let const.shift = shift + v(vctrl) - {target:.6f}",
            "alter vshift dc = $&shift", "destroy all", "op",
            "let const.inlevel = v(in)",
            "let out = v(vctrl)", "let offset = v(in) - v(xlf.ref)",
            f'echo "{name}_out_v = $&out" >> {VALUES}',
            f'echo "{name}_offset_v = $&offset" >> {VALUES}',
            "destroy all", "ac lin 1 1 1", "let gain = db(v(vctrl)/v(in))",
            f'echo "{name}_gain_db = $&gain" >> {VALUES}']


def seed_block(seed, vdd, lf_offsets, bias_offsets):
    """Control lines of one seed. Each level starts from the input level
    that the last one found, so the offset is known after the first."""
    lines = [f"alter n.xlf.{name} delvtrand = {value:.7e}" for name, value in lf_offsets.items()]
    lines += [f"alter n.xbias.{name} delvtrand = {value:.7e}" for name, value in bias_offsets.items()]
    lines += [f"let const.inlevel = {vdd / 2:.6f}", f"echo begin seed {seed} >> {VALUES}"]
    for name, target in targets(vdd).items():
        lines += level_block(name, target)
    lines.append(f"echo end seed {seed} >> {VALUES}")
    return lines


def device_offsets(devices, seed):
    """One offset of the specification's sigma per device, each from its own
    stream seeded by the seed and the device's name, so that a device added
    to the cell leaves every other device's offset as it was."""
    return {name: float(np.random.default_rng([seed, zlib.crc32(name.encode())])
                        .normal(0.0, mismatch.SIGMA_V)) for name in devices}


def full_offsets(devices, offsets, cell):
    """Offset in V of every device of a cell, 0 where none is given, so that
    no value is left over from the seed before."""
    unknown = sorted(set(offsets) - set(devices))
    if unknown:
        raise ValueError(f"{cell} holds no device {unknown[0]}")
    values = {name: float(offsets.get(name, 0.0)) for name in devices}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"an offset of {cell} is not finite")
    return values


def deck(corner, blocks):
    return "\n".join([
        "kbs_lf offset and gain under threshold offsets",
        f".include {corner.header}",
        f".include {corner.netlist}",
        BENCH,
        ".control",
        "set noaskquit",
        "let shift = 0",
        "let inlevel = 0",
        *blocks,
        ".endc",
        ".end",
    ]) + "\n"


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

@dataclass
class Seed:
    offset_mv: float = math.nan
    gain_mid_db: float = math.nan
    gain_low_db: float = math.nan
    gain_high_db: float = math.nan
    failure: str = ""


def seed_result(values, levels):
    """Figures of one seed's block, or its failure when an analysis gave no
    value or the output missed its level."""
    for name, target in levels.items():
        for kind in ("out_v", "offset_v", "gain_db"):
            if values.get(f"{name}_{kind}") is None:
                return Seed(failure=f"no {name}_{kind} value")
        out = values[f"{name}_out_v"]
        if abs(out - target) > TOLERANCE:
            return Seed(failure=f"output at {out:.4f} V, not at its {name} level {target:.4f} V")
    return Seed(offset_mv=1e3 * values["mid_offset_v"], gain_mid_db=values["mid_gain_db"],
                gain_low_db=values["low_gain_db"], gain_high_db=values["high_gain_db"])


def parse_values(text, seeds, levels):
    """Seed by number from the values file.

    An empty value is an analysis that failed and marks its seed as failed.
    A line outside a block, an unknown or garbled line, a block left open, a
    value printed twice or a missing seed fails.
    """
    found, seed, values = {}, None, {}
    for line in text.splitlines():
        begin, end = BEGIN.match(line), END.match(line)
        if begin:
            if seed is not None:
                raise ValueError(f"seed {begin.group(1)} opens inside seed {seed}")
            seed, values = int(begin.group(1)), {}
        elif end:
            if seed is None or int(end.group(1)) != seed:
                raise ValueError(f"end of seed {end.group(1)} without its begin")
            if seed in found:
                raise ValueError(f"seed {seed} printed twice")
            found[seed] = seed_result(values, levels)
            seed = None
        elif seed is not None:
            match = VALUE.match(line.strip())
            if not match:
                raise ValueError(f"seed {seed}: unknown line {line.strip()!r}")
            key = f"{match.group(1)}_{match.group(2)}"
            if key in values:
                raise ValueError(f"seed {seed}: {key} printed twice")
            word = match.group(3).strip()
            if not word:
                values[key] = None
            elif NUMBER.fullmatch(word):
                values[key] = float(word)
            else:
                raise ValueError(f"seed {seed}: {line.strip()}")
        elif line.strip():
            raise ValueError(f"outside any seed: {line.strip()}")
    if seed is not None:
        raise ValueError(f"seed {seed} has no end")
    missing = [s for s in seeds if s not in found]
    if missing:
        raise ValueError("no block for seed " + ", ".join(str(s) for s in missing))
    return found


def spread(results):
    """Offset spread in mV and the lowest gain of each level with its seed,
    over the seeds that solved."""
    solved = {seed: result for seed, result in results.items() if not result.failure}
    if len(solved) < 2:
        raise ValueError(f"{len(solved)} seeds solved, a spread needs two or more")
    offsets = np.array([result.offset_mv for result in solved.values()])
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinite values")
    figures = {"offset_mean_mv": float(np.mean(offsets)),
               "offset_sigma_mv": float(np.std(offsets, ddof=1)),
               "offset_min_mv": float(np.min(offsets)),
               "offset_max_mv": float(np.max(offsets))}
    for name in LEVELS:
        gains = {seed: getattr(result, f"gain_{name}_db") for seed, result in solved.items()}
        seed = min(gains, key=gains.get)
        figures[f"gain_{name}_worst_db"] = float(gains[seed])
        figures[f"gain_{name}_worst_seed"] = seed
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_seeds(corner, folder, offsets):
    """Figures of each seed from one ngspice run.

    offsets maps a seed number to a pair of dicts, the threshold offsets in V
    of kbs_lf's and of kbs_bias's transistors by their names inside the cell
    (nmn_in1), any device left out at 0. Returns a Seed by seed number.
    """
    lf = cell_devices(corner, "kbs_lf")
    bias = cell_devices(corner, "kbs_bias")
    blocks = []
    for seed, (lf_offsets, bias_offsets) in offsets.items():
        blocks += seed_block(seed, corner.vdd, full_offsets(lf, lf_offsets, "kbs_lf"),
                             full_offsets(bias, bias_offsets or {}, "kbs_bias"))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / VALUES).unlink(missing_ok=True)
    process, log, _ = spice.start(deck(corner, blocks), folder)
    code = process.wait()
    log.close()
    if code != 0:
        raise SimulationError(f"{folder}: ngspice exited with {code}")
    text = (folder / "run.log").read_text(errors="replace")
    if "Error on line" in text:
        raise SimulationError(f"{folder}: the deck has an error")
    if not (folder / VALUES).exists():
        raise SimulationError(f"{folder}: ngspice wrote no values")
    return parse_values((folder / VALUES).read_text(errors="replace"), tuple(offsets),
                        targets(corner.vdd))


def seed_figures(corner, folder, lf_offsets, bias_offsets=None):
    """Input offset in mV and gains in dB of kbs_lf under one set of offsets.

    The offset is v(in) less the selected reference with the output at
    vdd/2. Fails when an analysis found no operating point or the output
    missed a level.
    """
    result = run_seeds(corner, folder, {1: (lf_offsets, bias_offsets)})[1]
    if result.failure:
        raise SimulationError(f"{folder}: {result.failure}")
    return {name: getattr(result, name) for name in FIGURES}


def study(corner, folder, seeds=SEEDS):
    devices = cell_devices(corner, "kbs_lf")
    offsets = {NOMINAL: ({}, {})}
    offsets.update({seed: (device_offsets(devices, seed), {}) for seed in seeds})
    results = run_seeds(corner, folder, offsets)
    nominal = results.pop(NOMINAL)
    if nominal.failure:
        raise SimulationError(f"without offsets: {nominal.failure}")

    levels = targets(corner.vdd)
    print(f"note: schematic; one {mismatch.SIGMA_V * 1e3:g} mV sigma delvtrand offset on each of the"
          f" {len(devices)} transistors of kbs_lf, drawn by name, kbs_bias without; seeds {seeds[0]} to {seeds[-1]};"
          " DC follower opened at 1 Hz; gains at "
          + ", ".join(f"{value:.3f}" for value in levels.values()) + " V")
    for name in FIGURES:
        print(f"nominal_{name} = {getattr(nominal, name):.3f}")
    rows = ["seed,offset_mv,gain_mid_db,gain_low_db,gain_high_db,failure"]
    for seed, result in results.items():
        if result.failure:
            print(f"seed {seed}: {result.failure}")
        else:
            print(f"seed {seed}: offset {result.offset_mv:+.2f} mV, gain {result.gain_mid_db:.2f}"
                  f" / {result.gain_low_db:.2f} / {result.gain_high_db:.2f} dB")
        rows.append(",".join([str(seed)] + [f"{getattr(result, name):.4f}" for name in FIGURES]
                             + [result.failure]))
    (Path(folder) / "ota_seeds.csv").write_text("\n".join(rows) + "\n")

    figures = spread(results)
    figures["seeds_failed"] = sum(1 for result in results.values() if result.failure)
    figures["seeds_total"] = len(seeds)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def main():
    started = time.process_time()
    try:
        corner = spice.Corner.from_environment()
        study(corner, corner.folder / "ota_seeds")
    except (SimulationError, ValueError, OSError) as error:
        print(f"OTA seed run failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
