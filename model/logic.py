#!/usr/bin/env python3
# ============================================================================
# logic.py  Logic testbench, reset test and lock time from the RTL
# ============================================================================

import argparse
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.spice import ROOT, child_cpu_s   # noqa: E402

RTL = sorted((ROOT / "rtl").glob("kbs_cal*.sv"))
CASES = ROOT / "tests" / "cases"

MEASURED = CASES / "pll_fit_tt.txt"
GAIN_1P5 = CASES / "pll_gain_1p5.txt"
GAIN_3P0 = CASES / "pll_gain_3p0.txt"
PUMP_0P3 = CASES / "pll_pump_0p3.txt"
PUMP_2P3 = CASES / "pll_pump_2p3.txt"
PUMP_UNEQUAL = CASES / "pll_pump_unequal.txt"
PUMP_WEAK = CASES / "pll_pump_weak.txt"
SS_COLD = CASES / "pll_fit_ss_0p665v_m20c.txt"
FF_HOT = CASES / "pll_fit_ff_0p735v_105c.txt"

# case name, parameter file, seed
BENCH_CASES = [
    ("cold_n14", MEASURED, 1),
    ("cold_n16", MEASURED, 1),
    ("cold_n18", MEASURED, 1),
    ("step_16_18", MEASURED, 1),
    ("no_band", MEASURED, 1),
    ("midway_n14", MEASURED, 1),
    ("midway_n18", MEASURED, 1),
    ("offset_n14", MEASURED, 1),
    ("offset_n18", MEASURED, 1),
    ("midway_n14", GAIN_1P5, 1),
    ("midway_n18", GAIN_1P5, 1),
    ("offset_n14", GAIN_1P5, 1),
    ("offset_n18", GAIN_1P5, 1),
    ("midway_n14", GAIN_3P0, 1),
    ("midway_n18", GAIN_3P0, 1),
    ("offset_n14", GAIN_3P0, 1),
    ("offset_n18", GAIN_3P0, 1),
    ("short_target", MEASURED, 1),
    ("start_phases", GAIN_1P5, 1),
    ("start_phases", GAIN_1P5, 2),
    ("start_phases", GAIN_1P5, 3),
    ("start_phases", GAIN_1P5, 4),
    ("drift", MEASURED, 1),
    ("drift_slow_2", MEASURED, 1),
    ("drift_slow_3", MEASURED, 1),
    ("drift_fast_2", MEASURED, 1),
    ("drift_fast_3", MEASURED, 1),
    ("drift_no_band", MEASURED, 1),
    ("target_above_255", PUMP_2P3, 1),
    ("registers", MEASURED, 1),
    ("pump_low", PUMP_0P3, 1),
    ("pump_scaled", PUMP_2P3, 1),
    ("pump_scaled", PUMP_UNEQUAL, 1),
    ("pump_weak", PUMP_WEAK, 1),
    ("pump_held", PUMP_0P3, 1),
    ("pump_scaled", SS_COLD, 1),
    ("pump_scaled", FF_HOT, 1),
]

RESULT = re.compile(r"^case (\S+): (\d+) checks, (\d+) failed$")
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

def build_bench(cache=None):
    """Verilator build of the testbench, the behavioural PLL and the RTL.

    The binary takes the corner's parameters at run time, so one build serves
    the logic bench and the model bench at every corner. It is kept under a
    name made from the sources and the Verilator version, and a lock lets the
    first of several runs build it while the others wait.
    """
    for tool in ("verilator", "make", "g++"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    sources = [ROOT / "tb" / "kbs_cal_tb.sv", ROOT / "tb" / "kbs_pll_model.sv", *RTL]
    options = ["--binary", "--timing", "-O2", "-Wno-fatal", "--top-module",
               "kbs_cal_tb", "--build-jobs", "1"]
    version = subprocess.run(["verilator", "--version"], capture_output=True,
                             text=True).stdout
    digest = hashlib.sha256((version + " ".join(options)).encode())
    for path in sources:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    folder = Path(cache or ROOT / "build" / "logic") / digest.hexdigest()[:16]
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / "kbs_cal_tb"

    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.exists():
            return binary
        command = ["verilator", *options, "-Mdir", str(folder / "obj"),
                   "-o", "kbs_cal_tb", *map(str, sources)]
        run = subprocess.run(command, capture_output=True, text=True)
        (folder / "build.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not binary.exists():
            if binary.exists():
                binary.unlink()
            raise LogicError(f"Verilator build failed, see {folder / 'build.log'}")
    return binary


def run_case(binary, name, params, folder, seed=1):
    """One case; returns (checks, failures, figures) from its log."""
    log_path = Path(folder) / f"{name}.{Path(params).stem}.{seed}.log"
    run = subprocess.run([str(binary), f"+case={name}", f"+params={params}",
                          f"+seed={seed}"], capture_output=True, text=True)
    text = run.stdout + run.stderr
    log_path.write_text(text)
    result = None
    figures = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group(1) == name:
            result = (int(match.group(2)), int(match.group(3)))
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if run.returncode != 0 or result is None:
        raise LogicError(f"case {name} with {Path(params).name} ended without its "
                         f"result line (exit {run.returncode}), see {log_path}")
    return result[0], result[1], figures


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def bench_mode(folder, jobs):
    started = time.process_time()
    binary = build_bench()

    def one(item):
        name, params, seed = item
        try:
            return name, params, run_case(binary, name, params, folder, seed), None
        except LogicError as error:
            return name, params, None, str(error)

    failures = 0
    cases = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, params, result, error in pool.map(one, BENCH_CASES):
            label = f"{name} ({params.name})"
            if error:
                failures += 1
                print(f"note: {label}: {error}")
                continue
            checks, failed, figures = result
            cases += 1
            failures += failed
            print(f"note: {label}: {checks} checks, {failed} failed")
            if name == "step_16_18" and "lock_time_us" in figures:
                print(f"step_lock_time_us = {figures['lock_time_us']:.4f}")
            if name.startswith("drift") and "lock_time_us" in figures:
                print(f"{name}_lock_time_us = {figures['lock_time_us']:.4f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"cpu_s = {time.process_time() - started + child_cpu_s():.1f}")


def reset_mode(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")
    folder = Path(folder)
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                            str(ROOT / "tb" / "kbs_cal_reset_tb.sv"), *map(str, RTL)],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError("Icarus build of the reset test failed")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = [line for line in run.stdout.splitlines()
             if line.startswith("unknown_outputs = ")]
    if run.returncode != 0 or len(found) != 1:
        raise LogicError("reset test ended without its unknown_outputs line")
    print(found[0])


def corner_codes(params, folder):
    """Bands, trims and the 16 to 18 lock time that the RTL gives at a corner.

    A failed check of the case (no lock, vctrl outside the usable range, a
    trim off the logic's own rule, the PFD on under preset) fails the corner.
    """
    binary = build_bench()
    checks, failed, figures = run_case(binary, "corner", params, folder)
    if failed:
        raise LogicError(f"corner case failed {failed} of {checks} checks, see {folder}")
    needed = ["band_n14", "band_n16", "band_n18", "trim_n14", "trim_n16",
              "trim_n18", "lock_time_us"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise LogicError("corner case printed no " + ", ".join(missing))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["bench", "reset"])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic."))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.mode == "bench":
            bench_mode(folder, args.jobs)
        else:
            reset_mode(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
