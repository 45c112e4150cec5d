#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  picture of the routed rx_logic from its GDS
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# The routing metal is shown; cell internals would hide it at this size.
# Names in the kit's layer file read "19 / 0 M1 drawing".
SHOWN = {
    "M2": ("#d62728", "red"),
    "M3": ("#2ca02c", "green"),
    "M4": ("#9467bd", "violet"),
    "M5": ("#ff7f0e", "orange"),
    "M6": ("#8c564b", "brown"),
    "M7": ("#e377c2", "pink"),
}
CELL_SUFFIX = "_ASAP7_75t_R"
SCALE_BAR_UM = 10.0
OUTLINES = {"die": (1000, 0x000000), "core": (1001, 0x0070c0)}


def layer_properties():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SystemExit("plot_layout: FLOW_HOME is not set; it names the stock flow whose "
                         "asap7 layer file colours the picture")
    path = Path(home) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: no layer file {path}")
    return path


def core_box(layout, top):
    """Bounding box of the placed standard cells, taps and fillers included, in DBU."""
    box = db.Box()
    for instance in top.each_inst():
        if instance.cell.name.endswith(CELL_SUFFIX):
            box += instance.bbox()
    if box.empty():
        raise SystemExit("plot_layout: the top cell places no kit cells")
    return box


def outline(view, layout, top, name, box):
    """A hollow box on a layer of its own, drawn over the routing."""
    number, colour = OUTLINES[name]
    layer = layout.layer(db.LayerInfo(number, 0, name))
    width = max(box.width(), box.height()) // 300
    for edge in db.Polygon(box).each_edge():
        top.shapes(layer).insert(db.Path([edge.p1, edge.p2], width))
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/0@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="draw the flow's 6_final.gds to a PNG; run it with $PYTHON_EXE (klayout)")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    parser.add_argument("--title", default="rx_logic, stock flow on asap7")
    args = parser.parse_args(argv)
    properties = layer_properties()
    if not args.gds.is_file():
        print(f"plot_layout: no {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    index = view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    layout = view.cellview(index).layout()
    top = view.cellview(index).cell
    dbu = layout.dbu

    # layers and colours
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        shown = SHOWN.get(words[-2]) if len(words) >= 2 and words[-1] == "drawing" else None
        node.visible = shown is not None
        if shown is not None:
            node.fill_color = int(shown[0][1:], 16)
            node.frame_color = int(shown[0][1:], 16)
            node.dither_pattern = 1
        layers.next()

    # die, core, scale bar and title
    die = top.bbox()
    core = core_box(layout, top)
    outline(view, layout, top, "die", die)
    outline(view, layout, top, "core", core)

    die_um = die.to_dtype(dbu)
    margin = 0.08 * max(die_um.width(), die_um.height())
    left = die_um.left
    below = die_um.bottom - 0.5 * margin
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(left, below)
    ruler.p2 = db.DPoint(left + SCALE_BAR_UM, below)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{SCALE_BAR_UM:g} um"
    view.insert_annotation(ruler)

    title = lay.Annotation()
    title.p1 = db.DPoint(left, die_um.top + 0.5 * margin)
    title.p2 = db.DPoint(left, die_um.top + 0.5 * margin)
    title.style = lay.Annotation.StyleLine
    title.outline = lay.Annotation.OutlineDiag
    title.fmt = (f"{args.title}: die {die_um.width():.1f} x {die_um.height():.1f} um (black), "
                 f"core {core.width() * dbu:.1f} x {core.height() * dbu:.1f} um (blue)")
    view.insert_annotation(title)

    legend = lay.Annotation()
    legend.p1 = db.DPoint(left + 1.5 * SCALE_BAR_UM, below)
    legend.p2 = legend.p1
    legend.style = lay.Annotation.StyleLine
    legend.outline = lay.Annotation.OutlineDiag
    legend.fmt = ", ".join(f"{name} {colour}" for name, (_, colour) in SHOWN.items())
    view.insert_annotation(legend)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.zoom_box(die_um.enlarged(margin, margin))
    view.save_image(str(args.png), args.size, args.size)
    if not args.png.is_file() or args.png.stat().st_size == 0:
        print(f"plot_layout: {args.png} not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
