#!/usr/bin/env python3
# ============================================================================
# make_layout_png.py  Picture of the routed calibration logic
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
RUN  = ROOT / "build" / "flow" / "spec" / "flow" / "tt_0p70v_25c"
GDS  = Path("orfs") / "results" / "asap7" / "kbs_cal" / "base" / "6_final.gds"

# Cell-internal layers make a picture of noise at this size, so only the
# drawn routing layers above M1 are shown.
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7", "V1", "V2", "V3", "V4", "V5",
         "V6"}


def shown(node):
    """Layer entries read 'layer / datatype NAME purpose'."""
    words = node.name.split()
    return len(words) == 5 and words[3] in SHOWN and words[4] == "drawing"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=RUN,
                        help="run folder of the flow bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout_logic.png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    gds = args.run / GDS
    if not gds.is_file():
        sys.exit(f"error: no routed layout at {gds}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("error: FLOW_HOME is not set")
    layers = Path(flow_home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not layers.is_file():
        sys.exit(f"error: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()

    count = 0
    for node in view.each_layer():
        if node.has_children():
            continue
        node.visible = shown(node)
        count += node.visible
    if count == 0:
        sys.exit("error: none of the routing layers is in the layer properties")

    view.zoom_fit()
    view.save_image(str(args.out), args.pixels, args.pixels)
    print(f"wrote {args.out} ({args.out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
