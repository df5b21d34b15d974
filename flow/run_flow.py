#!/usr/bin/env python3
# ============================================================================
# run_flow.py  Stock asap7 flow and per-corner slack of kbs_cal
# ============================================================================

import itertools
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

FLOW = Path(__file__).resolve().parent

CORNERS   = ("slow", "fast")
CHECKS    = ("setup", "hold")
CLOCKS    = ("ref_clk", "div_clk")
# Two threads: detailed routing of this design from the same global route
# took 1096 CPU s on four threads, 763 s on two and 717 s on one, in
# 7.3, 6.6 and 12.3 minutes.
MAX_CORES = 2
STAGE     = Path("asap7") / "kbs_cal" / "base"

# Only the true asynchronous crossing may leave a register pin without a
# check: the Gray count into the first sampler stage, and the reset into
# the synchroniser of the div_clk domain.
CROSSINGS = {
    "gray_sampler": re.compile(r"u_count_sync\.stage1\[\d+\]\S*/D"),
    "div_reset":    re.compile(r"u_counter\.u_reset_sync\.\S+/RESETN"),
}

CPU_LINE   = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
REPORTED   = re.compile(r"^\s*violation type:", re.MULTILINE)
AREA_LINE  = re.compile(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization")
DIE_LINE   = re.compile(r"Die BBox:\s*\(\s*([-0-9.]+)\s+([-0-9.]+)\s*\)\s*"
                        r"\(\s*([-0-9.]+)\s+([-0-9.]+)\s*\)")
CELLS_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.MULTILINE)

# set_timing_derate options by kind. A line that names no option of a kind
# covers both.
DERATE_KINDS = {
    "delay": ("-cell_delay", "-net_delay"),
    "path":  ("-clock", "-data"),
    "edge":  ("-rise", "-fall"),
    "side":  ("-early", "-late"),
}
DERATE_OPTIONS = {option: kind for kind, options in DERATE_KINDS.items()
                  for option in options}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def parse_sta(text):
    """Worst slack, worst path and endpoint counts from sta.tcl's report."""
    slack = {}
    groups = set()
    paths = {}
    internal = {}
    registers = {}
    instances = {}
    untimed = []
    tied = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise FlowError(f"timing report line {number} follows its end")
        try:
            kind = words[0]
            if kind == "slack" and len(words) == 5:
                key = (words[1], words[2])
                value = float(words[4])
                slack[key] = min(value, slack.get(key, value))
                groups.add(words[3])
            elif kind in ("path", "internal") and len(words) == 6:
                found = paths if kind == "path" else internal
                key = (words[1], words[2])
                value = float(words[3])
                if key not in found or value < found[key][0]:
                    found[key] = (value, words[4], words[5])
            elif kind == "registers" and len(words) == 3:
                registers[words[1]] = int(words[2])
            elif kind == "instances" and len(words) == 3:
                instances[words[1]] = int(words[2])
            elif kind == "untimed" and len(words) >= 3:
                untimed.append((words[1], words[2]))
            elif kind == "tied" and len(words) == 2:
                tied = int(words[1])
            elif kind == "check_setup":
                untimed.append(("check_setup", " ".join(words[1:])))
            elif kind == "end" and len(words) == 1:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"timing report line {number} not understood: {line}")
    if not ended:
        raise FlowError("timing report is cut short (no end line)")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowError(f"timing report has no {check} slack at {corner}")
            if (corner, check) not in paths or (corner, check) not in internal:
                raise FlowError(f"timing report has no {check} path at {corner}")
    if "all" not in registers or tied is None:
        raise FlowError("timing report has no register count")
    if "all" not in instances:
        raise FlowError("timing report has no instance count")
    for clock in CLOCKS:
        if clock not in groups:
            raise FlowError(f"timing report has no path group of {clock}")
    return {"slack": slack, "paths": paths, "internal": internal,
            "registers": registers,
            "instances": instances, "untimed": untimed, "tied": tied}


def slack_figures(slack):
    """Worst slack per corner and check, from ps to ns."""
    return {f"{check}_slack_{corner}_ns": slack[(corner, check)] / 1000
            for corner in CORNERS for check in CHECKS}


def timing_derate(text):
    """Weakest late and early delay derate of an SDC, as (late, early).

    Every line counts, so a line that overrides an earlier one can only
    make the figure weaker. A kind of delay that no line covers is not
    derated and counts as 1.0.
    """
    values = {"-late": [], "-early": []}
    covered = set()
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        garbled = FlowError(f"derate line not understood: {line.strip()}")

        # An object list such as [get_cells {a[0]}] ends the line.
        body, bracket, objects = line.partition("[")
        objects = bracket + objects.rstrip()
        if objects and (not objects.endswith("]")
                        or objects.count("[") != objects.count("]")):
            raise garbled

        chosen = {kind: set() for kind in DERATE_KINDS}
        numbers = []
        for word in body.split()[1:]:
            if word in DERATE_OPTIONS:
                chosen[DERATE_OPTIONS[word]].add(word)
                continue
            try:
                numbers.append(float(word))
            except ValueError:
                raise garbled
        if len(numbers) != 1 or not math.isfinite(numbers[0]) or numbers[0] <= 0:
            raise garbled

        for kind, options in DERATE_KINDS.items():
            chosen[kind] = chosen[kind] or set(options)
        for side in chosen["side"]:
            values[side].append(numbers[0])
        if not objects:
            covered.update(itertools.product(*chosen.values()))

    every = set(itertools.product(*DERATE_KINDS.values()))
    for side in values:
        if any(key[-1] == side for key in every - covered):
            values[side].append(1.0)
    return min(values["-late"]), max(values["-early"])


def classify_untimed(untimed):
    """Split untimed endpoints into the known crossing and the rest."""
    crossing = {name: 0 for name in CROSSINGS}
    unexplained = []
    for kind, name in untimed:
        for label, pattern in CROSSINGS.items():
            if kind == "pin" and pattern.fullmatch(name):
                crossing[label] += 1
                break
        else:
            unexplained.append(f"{kind} {name}")
    return crossing, unexplained


def route_violations(log, report):
    """Violations after the detailed router's last iteration.

    The log's last count and the entries of the router's DRC report must
    agree, so the larger is taken.
    """
    if "Complete detail routing" not in log:
        raise FlowError("detailed routing log does not reach its end")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("detailed routing log gives no violation count")
    listed = len(REPORTED.findall(report))
    return max(int(counts[-1]), listed)


def step_cpu_s(text):
    """CPU seconds of one flow step from its log."""
    found = CPU_LINE.findall(text)
    if not found:
        raise FlowError("flow step log gives no CPU time")
    return sum(float(user) + float(system) for user, system in found)


def design_area(text):
    """Standard-cell area in um^2 and utilisation in percent."""
    found = AREA_LINE.findall(text)
    if not found:
        raise FlowError("final report gives no design area")
    area, utilisation = found[-1]
    return float(area), float(utilisation)


def die_size_um(text):
    found = DIE_LINE.findall(text)
    if not found:
        raise FlowError("floorplan log gives no die box")
    x0, y0, x1, y1 = (float(value) for value in found[-1])
    return x1 - x0, y1 - y0


def synth_cells(text):
    found = CELLS_LINE.findall(text)
    if not found:
        raise FlowError("synthesis report gives no cell count")
    return int(found[-1])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def cores():
    if os.environ.get("NUM_CORES", "").isdigit():
        return max(1, int(os.environ["NUM_CORES"]))
    return max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))


def flow_make(work, flow_home, targets, extra=(), log=None):
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={cores()}", *extra, *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {' '.join(targets)} exited {result.returncode}"
                        f", see {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    flow_home = Path(flow_home)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    # synthesis to GDS
    flow_make(work, flow_home, ["finish"], log=folder / "flow.log")

    # own timing, one corner at a time
    sta_report = folder / "sta.txt"
    os.environ["FLOW_STA_REPORT"] = str(sta_report)
    flow_make(work, flow_home, ["run"],
              [f"RUN_SCRIPT={FLOW / 'sta.tcl'}", "RUN_LOG_NAME_STEM=7_sta"],
              log=folder / "sta.log")
    timing = parse_sta(read(sta_report))
    crossing, unexplained = classify_untimed(timing["untimed"])

    violations = route_violations(read(logs / "5_2_route.log"),
                                  read(reports / "5_route_drc.rpt"))
    route_cpu = step_cpu_s(read(logs / "5_2_route.log"))
    area, utilisation = design_area(read(logs / "6_report.log"))
    width, height = die_size_um(read(logs / "2_1_floorplan.log"))
    cells = synth_cells(read(reports / "synth_stat.txt"))
    derate_late, derate_early = timing_derate(read(results / "6_final.sdc"))
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"flow left no {name}")

    # figures
    for name, value in slack_figures(timing["slack"]).items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_late = {derate_late:.4f}")
    print(f"derate_early = {derate_early:.4f}")
    print(f"unconstrained_endpoints = {len(unexplained)}")
    print(f"crossing_endpoints = {sum(crossing.values())}")
    print(f"tied_pins = {timing['tied']}")
    for clock, count in sorted(timing["registers"].items()):
        print(f"registers_{clock} = {count}")
    print(f"cells = {cells}")
    for kind, count in sorted(timing["instances"].items()):
        print(f"instances_{kind} = {count}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"die_width_um = {width:.3f}")
    print(f"die_height_um = {height:.3f}")
    print(f"route_cpu_s = {route_cpu:.0f}")
    print(f"cores = {cores()}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    # worst paths, for the record
    for (corner, check), (value, start, end) in sorted(timing["paths"].items()):
        print(f"worst {check} at {corner}: {value:.1f} ps from {start} to {end}")
    for (corner, check), (value, start, end) in sorted(timing["internal"].items()):
        print(f"worst register {check} at {corner}: {value:.1f} ps from {start} to {end}")
    for label, count in crossing.items():
        print(f"crossing {label}: {count} endpoints")
    for line in unexplained:
        print(f"untimed: {line}")

    if unexplained:
        raise FlowError(f"{len(unexplained)} endpoints are untimed")
    registers = timing["registers"]
    if sum(registers.get(clock, 0) for clock in CLOCKS) != registers["all"]:
        raise FlowError("not every register is clocked by a declared clock")
    if any(registers.get(clock, 0) == 0 for clock in CLOCKS):
        raise FlowError("a declared clock times no register")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow."))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run(folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
