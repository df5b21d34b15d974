#!/usr/bin/env python3
# ============================================================================
# make_noise_plot.py  Phase noise by source at tt from the jitter bench
# ============================================================================
# Writes doc/phase_noise_tt.png from the spectra.csv that the jitter bench
# leaves in its run folder at tt, under build/signoff, or from the file
# given as the only argument.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
CORNER = "tt_0p70v_25c"
OUTPUT = ROOT / "doc" / "phase_noise_tt.png"

LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "r1": "R1",
    "r3": "R3",
    "vref": "vref divider",
    "ota": "OTA",
    "pump": "pump",
    "bias": "bias",
    "divider_pfd": "divider and PFD",
    "total": "total",
}


def spectra_file():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    for top in (BUILD / "kobringspine", BUILD / "kobringspine.sim.jitter"):
        path = top / "spec" / "jitter" / CORNER / "spectra.csv"
        if path.is_file():
            return path
    raise SystemExit(f"no spectra.csv of the jitter bench at {CORNER} under {BUILD}")


def main():
    path = spectra_file()
    with open(path) as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency_hz":
        raise SystemExit(f"{path}: {data.shape[1]} columns against a header of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: NaN or infinite values")

    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=90)
    for column, name in enumerate(names[1:], start=1):
        key = name.removesuffix("_dbc_hz")
        if key not in LABELS:
            raise SystemExit(f"{path}: unknown column {name}")
        style = {"color": "black", "linewidth": 2} if key == "total" else {"linewidth": 1}
        axes.semilogx(data[:, 0], data[:, column], label=LABELS[key], **style)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(np.min(data[:, 1:]), np.max(data[:, 1:]) - 80), np.max(data[:, 1:]) + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.set_title("Closed-loop phase noise by source, tt (estimate, model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
