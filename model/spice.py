# ============================================================================
# spice.py  Deck assembly and ngspice runs for the command benches
# ============================================================================

import os
import re
import subprocess
import resource
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "kobringspine.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner from the sign-off environment
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire_scale: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ.get("SIGNOFF_PROCESS", ""),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ.get("SIGNOFF_TEMP", "25")),
            rscale=float(os.environ.get("SIGNOFF_RSCALE", "1")),
            cscale=float(os.environ.get("SIGNOFF_CSCALE", "1")),
            wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return set(tomllib.load(handle)["library"]["cells"])


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------

def assemble(corner, source, params=None, tail=""):
    """Deck text: the bench source behind the corner's header and netlist.

    Leaf includes are dropped, since the netlist holds the leaves; every other
    include is made absolute. The source's .end is replaced by the tail.
    """
    leaves = leaf_cells()
    lines = Path(source).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{source} is empty")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            if target.parent.name == "cells" and target.stem in leaves:
                continue
            line = f".include {(ROOT / target).resolve()}"
        elif line.strip().lower() == ".end":
            continue
        body.append(line)
    parts = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    for key, value in (params or {}).items():
        parts.append(f".param {key}={value}")
    parts += body
    parts.append(tail)
    parts.append(".end")
    return "\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def spiceinit():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return ("set num_threads=1\n"
            "set ng_nomodcheck\n"
            "set norefvalue\n"
            "set numdgt=10\n"
            f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


def start(deck_text, folder):
    """Starts one ngspice run in its own folder and returns the handle."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck_text)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, folder


def finish(handle):
    """Waits for a run and returns its log. ngspice ends at its own stop time,
    so no wall-clock guard is kept here; signoff's time-out bounds the bench."""
    process, log, folder = handle
    try:
        code = process.wait()
    finally:
        log.close()
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{folder}: ngspice exited with {code}")
    for bad in ("Error:", "ERROR", "Timestep too small", "simulation(s) aborted"):
        for line in text.splitlines():
            if bad in line and "Warning" not in line:
                raise SimulationError(f"{folder}: {line.strip()}")
    return text


def run(deck_text, folder):
    return finish(start(deck_text, folder))


def run_many(jobs):
    """Runs (name, deck_text, folder) jobs side by side, one thread each."""
    handles = [(name, start(text, folder)) for name, text, folder in jobs]
    return {name: finish(handle) for name, handle in handles}


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(text):
    """Every 'name = number' line of a log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source} printed no " + ", ".join(missing))
    return [found[name] for name in names]


NODE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def node_voltages(text):
    """Node voltages of an ngspice 'print all' after op, subcircuit nodes
    included; branch currents and device-internal nodes are left out."""
    found = {}
    for line in text.splitlines():
        match = NODE.match(line)
        if match and not match.group(1).startswith("#"):
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise SimulationError("operating point printed no node voltages")
    return found


# ----------------------------------------------------------------------------
# Subcircuit parameters
# ----------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         word.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_defaults(path, name):
    """Default parameters on a .subckt line and its continuations."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(f".subckt {name} "):
            text = line
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                text += " " + follow[1:]
            return {key.lower(): spice_number(value)
                    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}
    raise ValueError(f"{path} holds no subcircuit {name}")
