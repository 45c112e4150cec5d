#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  picture of the routed rx_logic from its GDS
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

# Only the drawn metal is shown, since cell internals hide the routing at
# this size. Names in the layer file read "19 / 0 M1 drawing".
SHOWN = {"M2", "M3", "M4", "M5", "M6", "M7"}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="draw the flow's 6_final.gds to a PNG; run it with $PYTHON_EXE (klayout)")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)
    for path in (args.gds, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"plot_layout: no {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        node.visible = len(words) >= 2 and words[-2] in SHOWN and words[-1] == "drawing"
        layers.next()

    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(args.png), args.size, args.size)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f"plot_layout: {args.png} not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
