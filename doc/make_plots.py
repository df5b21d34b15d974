#!/usr/bin/env python3
# ============================================================================
# make_plots.py  Datasheet plots from the last sign-off run
# ============================================================================
# Writes doc/tuning_tt.png (ring bench, schematic) and doc/lock_tt.png (loop
# bench, schematic, with the model's step response) from the runs that
# `make test` leaves in build/signoff/kobringspine.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice                   # noqa: E402

RUNS = ROOT / "build" / "signoff" / "kobringspine" / "spec"
CORNER = "tt_0p70v_25c"


def tuning():
    found = spice.figures((RUNS / "ring" / CORNER / "run.log").read_text())
    points = sorted(int(key[2:]) for key in found if key.startswith("v_"))
    volts = [found[f"v_{i}"] for i in points]
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in range(8):
        axes.plot(volts, [found[f"f_b{band}_{i}"] for i in points], marker=".",
                  label=f"band {band}")
    vdd = 0.7
    axes.axvspan(0.18, vdd - 0.18, color="0.92", zorder=0)
    for target in (3.5, 4.0, 4.5):
        axes.axhline(target, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning, tt, schematic (ring bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock():
    step = np.loadtxt(RUNS / "loop" / CORNER / "step.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(step[:, 0], step[:, 1], marker="o", markersize=3,
              label="transistors (loop bench)")
    axes.plot(step[:, 0], step[:, 2], marker="x", markersize=3,
              label="model, same step")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("reference cycle after the 50 ps step")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("Phase step at 4.0 GHz, tt, schematic", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    tuning()
    lock()
