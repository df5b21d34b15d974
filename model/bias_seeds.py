#!/usr/bin/env python3
# ============================================================================
# bias_seeds.py  Bias current and start-up under threshold offsets
# ============================================================================

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import mismatch                  # noqa: E402
from model import spice                     # noqa: E402
from model.spice import SimulationError     # noqa: E402

SEEDS     = tuple(range(101, 201))
NOMINAL   = 0               # block of the run without offsets
PROCESS   = "tt"
UNIT_BAND = (0.7, 1.3)      # running: core current within this share of nominal
AGREE     = 0.01            # both starts within this share of nominal
RELEASED  = 0.01            # start-up current below this share of the core's
VALUES    = "values.txt"

# The core current is the current of Rset, which Nmn1 carries at the gate
# voltage that it gives vbn. The probe is a 2-fin device without offset at
# vdd/2, as a user sees vbn before its own offsets.
CORE      = "@r.xbias.rset[i]"
STARTUP   = "@n.xbias.nmn7[ids]"
PROBE     = "i(vprobe)"
PRINTED   = ("v(vbn)", CORE, STARTUP, PROBE)

# The zero-current start holds the core off, with no current in Nmn1 and every
# line at its off level. The running start is the operating point of the cell
# without offsets.
ZERO_START = {"vbn": 0.0, "vbp": 1.0, "vbnc": 0.0, "vbpc": 1.0, "xbias.rfoot": 1.0}
STARTS     = ("zero", "running")

CIRCUIT = """
Vdd    vdd  0 {vdd}
Vprobe pmid 0 {vdd/2}
Xbias  vdd  0 vdd vbn vbp vbnc vbpc kbs_bias
Nprobe pmid vbn 0 0 nmos_lvt nfin=2 l=42n
"""
INSTANCE = "xbias vdd 0 vdd vbn vbp vbnc vbpc kbs_bias"

BEGIN = re.compile(r"^begin seed (\d+)\s*$")
END   = re.compile(r"^end seed (\d+)\s*$")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
NODE  = re.compile(r"^\s*(?:v\()?((?:xbias\.)?\w+)\)?\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def offset_devices(netlist_text):
    library = mismatch.subcircuits(netlist_text)
    if "kbs_bias" not in library:
        raise ValueError("the netlist holds no kbs_bias")
    found = mismatch.transistors([INSTANCE], library)
    if not found:
        raise ValueError("kbs_bias holds no transistor")
    other = [name for name, model, _ in found if model not in mismatch.OFFSET_MODELS]
    if other:
        raise ValueError(f"{other[0]} is not of a model that delvtrand was checked on")
    return sorted(name for name, _, _ in found)


def seed_block(seed, offsets):
    lines = [f"alter {name} delvtrand = {value:.7e}" for name, value in offsets.items()]
    lines += ["destroy all", f"echo begin seed {seed} >> {VALUES}", "op"]
    lines += [f"print {name} >> {VALUES}" for name in PRINTED]
    lines.append(f"echo end seed {seed} >> {VALUES}")
    return "\n".join(lines)


def nodeset(values):
    words = [f"v({node})={value:.5f}" for node, value in sorted(values.items())]
    return "\n".join([".nodeset " + " ".join(words[:6])]
                     + ["+ " + " ".join(words[k:k + 6]) for k in range(6, len(words), 6)])


def deck(corner, title, start, body):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        CIRCUIT,
        nodeset(start) if start else "",
        ".control",
        "set noaskquit",
        body,
        ".endc",
        ".end",
    ]) + "\n"


def nominal_deck(corner):
    return deck(corner, "kbs_bias operating point without offsets", None,
                "op\nprint all > nodes.txt")


def seeds_deck(corner, start, devices, seeds):
    blocks = [seed_block(NOMINAL, {name: 0.0 for name in devices})]
    blocks += [seed_block(seed, mismatch.seed_offsets(devices, seed)) for seed in seeds]
    return deck(corner, "kbs_bias seeds", start, "\n".join(blocks))


def zero_start(vdd):
    return {node: share * vdd for node, share in ZERO_START.items()}


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def parse_nodes(text):
    """Node voltages of the cell from an op's print all, in V."""
    found = {}
    for line in text.splitlines():
        match = NODE.match(line)
        if not match or "#" in line:
            continue
        node, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"node {node} reads {match.group(2)}")
        if node.startswith("xbias.") or node in ("vbn", "vbp", "vbnc", "vbpc"):
            found[node] = value
    missing = [node for node in ("vbn", "vbp", "xbias.rfoot") if node not in found]
    if missing:
        raise ValueError("the operating point lacks " + ", ".join(missing))
    return found


def parse_values(text, seeds):
    """Readings of each seed block, None where its op found no solution.

    A reading holds the core, start-up and probe currents in A, each
    positive in its own direction. A block that printed nothing had no
    operating point, since every plot is destroyed before each op. A partial
    block, a garbled or non-finite value, a line outside a block, a block
    left open or a missing seed fails.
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
            found[seed] = reading(seed, values)
            seed = None
        elif seed is None:
            if line.strip():
                raise ValueError(f"outside any seed: {line.strip()}")
        elif line.strip():
            match = VALUE.match(line)
            if not match or match.group(1) not in PRINTED:
                raise ValueError(f"seed {seed}: unreadable line {line.strip()!r}")
            if match.group(1) in values:
                raise ValueError(f"seed {seed}: {match.group(1)} printed twice")
            number = float(match.group(2))
            if not math.isfinite(number):
                raise ValueError(f"seed {seed}: {line.strip()}")
            values[match.group(1)] = number
    if seed is not None:
        raise ValueError(f"seed {seed} has no end")
    missing = [s for s in (NOMINAL,) + tuple(seeds) if s not in found]
    if missing:
        raise ValueError("no block for seed " + ", ".join(str(s) for s in missing))
    return found


def reading(seed, values):
    if not values:
        return None
    lost = [name for name in PRINTED if name not in values]
    if lost:
        raise ValueError(f"seed {seed} printed no " + ", ".join(lost))
    return {"core": values[CORE], "startup": values[STARTUP], "probe": -values[PROBE]}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def seed_state(readings, unit):
    """State of one seed from its readings by start, None where a start
    found no solution: running only when every start reached the unit,
    with the start-up released, and the starts agree."""
    if any(value is None for value in readings.values()):
        return "no operating point"
    low, high = UNIT_BAND
    cores = [value["core"] for value in readings.values()]
    if any(not low * unit <= core <= high * unit for core in cores):
        return "off its unit"
    if any(abs(value["startup"]) > RELEASED * value["core"] for value in readings.values()):
        return "start-up on"
    if max(cores) - min(cores) > AGREE * unit:
        return "starts disagree"
    return "running"


def spread(values, prefix):
    """Mean in uA, sigma in % of the mean, min and max in uA."""
    values = np.asarray(values, dtype=float) * 1e6
    if values.size < 2:
        raise ValueError(f"{values.size} seeds with a current, too few for a spread")
    if not np.all(np.isfinite(values)):
        raise ValueError("currents hold NaN or infinite values")
    mean = float(np.mean(values))
    if mean <= 0:
        raise ValueError(f"mean current {mean:g} uA is not positive")
    return {f"{prefix}_mean_ua": mean,
            f"{prefix}_sigma_pct": float(np.std(values, ddof=1)) / mean * 100,
            f"{prefix}_min_ua": float(np.min(values)),
            f"{prefix}_max_ua": float(np.max(values))}


def describe(value):
    if value is None:
        return "no operating point"
    return (f"core {value['core'] * 1e6:.3f} uA, probe {value['probe'] * 1e6:.3f} uA,"
            f" start-up {value['startup'] * 1e9:.3f} nA")


def report(logs, seeds):
    """Prints a line per seed and the figures, from {start: parse_values}."""
    if set(logs) != set(STARTS):
        raise ValueError("readings for starts " + ", ".join(sorted(logs)) + ", not "
                         + ", ".join(STARTS))
    nominal = {start: found[NOMINAL] for start, found in logs.items()}
    lost = [start for start, value in nominal.items() if value is None]
    if lost:
        raise SimulationError("no operating point without offsets from the "
                              + " and ".join(lost) + " start")
    unit = nominal["running"]["core"]
    if not unit > 0:
        raise SimulationError(f"core current without offsets is {unit:g} A")
    if seed_state(nominal, unit) != "running":
        raise SimulationError("the cell without offsets is not running: "
                              + describe(nominal["zero"]) + " from zero, "
                              + describe(nominal["running"]) + " running")
    print(f"bias_current_nominal_ua = {unit * 1e6:.4f}")
    print(f"bias_probe_nominal_ua = {nominal['running']['probe'] * 1e6:.4f}")

    running, cores, probes, lost = 0, [], [], []
    for seed in seeds:
        readings = {start: found[seed] for start, found in logs.items()}
        state = seed_state(readings, unit)
        print(f"seed {seed}: from zero {describe(readings['zero'])}; running start"
              f" {describe(readings['running'])}; {state}")
        if state == "running":
            running += 1
        else:
            lost.append(seed)
        if readings["running"] is not None:
            cores.append(readings["running"]["core"])
            probes.append(readings["running"]["probe"])
    if lost:
        print("seeds not running: " + " ".join(str(seed) for seed in lost))

    figures = {"bias_seeds_running": running, "bias_seeds_total": len(seeds)}
    figures.update(spread(cores, "bias_current"))
    figures.update(spread(probes, "bias_probe"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return figures


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def check_log(folder):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    for bad in ("Error on line", "Undefined parameter", "unknown subckt"):
        if bad.lower() in text.lower():
            raise SimulationError(f"{folder}: {bad}")


def finish(handle):
    process, log, folder = handle
    try:
        code = process.wait()
    finally:
        log.close()
    if code != 0:
        raise SimulationError(f"{folder}: ngspice exited with {code}")
    check_log(folder)
    return folder


def run(corner, folder, seeds=SEEDS):
    if corner.process != PROCESS:
        raise SimulationError(f"corner {corner.name} is of process {corner.process or 'unknown'};"
                              f" the seed run is defined at {PROCESS} alone")
    folder = Path(folder)
    devices = offset_devices(corner.netlist.read_text())

    path = folder / "nominal"
    (path / "nodes.txt").unlink(missing_ok=True)
    finish(spice.start(nominal_deck(corner), path))
    running = parse_nodes((path / "nodes.txt").read_text(errors="replace"))

    starts = {"zero": zero_start(corner.vdd), "running": running}
    handles = {}
    for start in STARTS:
        path = folder / start
        (path / VALUES).unlink(missing_ok=True)
        handles[start] = spice.start(seeds_deck(corner, starts[start], devices, seeds), path)
    logs = {}
    for start, handle in handles.items():
        path = finish(handle)
        logs[start] = parse_values((path / VALUES).read_text(errors="replace"), seeds)

    print(f"note: schematic, kbs_bias alone at {corner.name}; one {mismatch.SIGMA_V * 1e3:g} mV"
          f" sigma delvtrand offset on each of its {len(devices)} transistors, seeds {seeds[0]}"
          f" to {seeds[-1]}; operating points from a zero-current start and from the running"
          " point; core current in Rset, probe a 2-fin nmos without offset at vdd/2")
    return report(logs, seeds)


def main():
    started = time.process_time()
    try:
        corner = spice.Corner.from_environment()
        run(corner, corner.folder / "bias_seeds")
    except (SimulationError, ValueError, OSError) as error:
        print(f"bias seed run failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {time.process_time() - started + spice.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
