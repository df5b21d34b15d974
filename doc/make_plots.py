#!/usr/bin/env python3
# ============================================================================
# make_plots.py  Datasheet plots from the last sign-off run
# ============================================================================
# Writes doc/tuning_tt.png (ring bench, schematic, at wire_scale 1 and, from
# `make wire2`, 2) and doc/lock_tt.png (loop bench, schematic, with the
# model's step response) from the runs that `make test` leaves in
# build/signoff/kobringspine, or else from those of `signoff sim` of the same
# bench.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice                   # noqa: E402

BUILD = ROOT / "build" / "signoff"
CORNER = "tt_0p70v_25c"


def run_folder(bench):
    for top in (BUILD / "kobringspine", BUILD / f"kobringspine.sim.{bench}"):
        folder = top / "spec" / bench / CORNER
        if folder.is_dir():
            return folder
    raise SystemExit(f"no run of bench {bench} at {CORNER} under {BUILD}")


WIRE2_RING = (ROOT / "build" / "wire2" / f"ring.{CORNER}" / "spec" / "ring"
              / f"{CORNER}_wire_scale_2.0")


def curves(log):
    found = spice.figures(log.read_text())
    points = sorted(int(key[2:]) for key in found if key.startswith("v_"))
    if not points:
        raise SystemExit(f"no tuning points in {log}")
    volts = [found[f"v_{i}"] for i in points]
    return volts, [[found[f"f_b{band}_{i}"] for i in points] for band in range(8)]


def tuning():
    if not (WIRE2_RING / "run.log").is_file():
        raise SystemExit(f"no ring run at wire_scale 2 in {WIRE2_RING}, run make wire2")
    volts, bands = curves(run_folder("ring") / "run.log")
    volts2, bands2 = curves(WIRE2_RING / "run.log")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for band in range(8):
        axes.plot(volts, bands[band], marker=".", color=colours[band],
                  label=f"band {band}")
        axes.plot(volts2, bands2[band], linestyle="--", linewidth=0.8,
                  color=colours[band])
    vdd = 0.7
    axes.axvspan(0.18, vdd - 0.18, color="0.92", zorder=0)
    for target in (3.5, 4.0, 4.5):
        axes.axhline(target, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, tt, schematic (ring bench), dashed: wire_scale 2",
                   fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock():
    folder = run_folder("loop")
    step = np.loadtxt(folder / "step.txt")
    wave = np.loadtxt(folder / "settle" / "wave.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100)
    upper.plot(wave[:, 0] * 1e9, wave[:, 9] * 1e3, linewidth=0.6)
    upper.set_xlabel("time (ns)")
    upper.set_ylabel("vctrl (mV)")
    upper.set_title("Settling run at 4.0 GHz, tt, schematic (loop bench)", fontsize=9)
    lower.plot(step[:, 0], step[:, 1], marker="o", markersize=3,
               label="transistors")
    lower.plot(step[:, 0], step[:, 2], marker="x", markersize=3,
               label="model, from the state at the close")
    lower.axhline(0, color="0.6", linewidth=0.8)
    lower.set_xlabel("reference cycle after the close, reference 50 ps early")
    lower.set_ylabel("phase error (ps)")
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock()
