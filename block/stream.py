#!/usr/bin/env python3
"""Stream the routed central block to GDS with the kahv cells' own layouts."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
# the routing metals and the label purpose that Magic and the decks read
from decks.balance import LABEL_PURPOSE, METAL_LAYERS as METALS  # noqa: E402

NET_PROPERTY = "net"


def label_nets(layout, top):
    """Write each routed net's name on its longest wire in the top cell, unless a pin already names it.

    The DEF reader tags every wire with its net; the tags are dropped again, so the GDS holds plain shapes
    and texts."""
    named = {shape.text_string for index in layout.layer_indexes() for shape in top.shapes(index).each()
             if shape.is_text()}
    longest = {}
    for layer in METALS:
        index = layout.find_layer(layer, 0)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            net = shape.property(NET_PROPERTY)
            if net is None or shape.is_text():
                continue
            box = shape.dbbox()
            key = (max(box.width(), box.height()), -layer, -box.left, -box.bottom)
            if net not in longest or key > longest[net][0]:
                longest[net] = (key, layer, box.center())
    written = 0
    for net, (_, layer, centre) in sorted(longest.items()):
        if net in named:
            continue
        top.shapes(layout.layer(layer, LABEL_PURPOSE)).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
        written += 1
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.prop_id:
                shape.prop_id = 0
    return written


def main():
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("FLOW_HOME is not set: the technology LEF and the layer map come from its ihp-sg13g2 platform")
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="def_file", default=ROOT / "build/block/central.def", type=Path)
    parser.add_argument("--gds", default=ROOT / "build/gds", type=Path)
    parser.add_argument("--tech-lef", default=platform / "lef/sg13g2_tech.lef", type=Path)
    parser.add_argument("--map", default=platform / "sg13g2.map", type=Path)
    parser.add_argument("--out", default=ROOT / "build/block/central.gds", type=Path)
    args = parser.parse_args()

    # cell layouts
    cells = []
    for path in sorted(args.gds.glob("kahv_*.gds")):
        layout = db.Layout()
        layout.read(str(path))
        cells.append(layout)

    # The DEF brings wires, vias and pins on the kit's layers, and every FOREIGN macro is
    # taken from the cell GDS rather than drawn from its LEF.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(args.tech_lef)] + [str(path) for path in sorted((ROOT / "lef").glob("kahv_*.lef"))]
    config.read_lef_with_def = False
    config.map_file = str(args.map)
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.net_property_name = NET_PROPERTY
    block = db.Layout()
    block.read(str(args.def_file), options)

    top = block.top_cell()
    if top is None or top.name != "central":
        raise SystemExit(f"{args.def_file}: expected one top cell named central")
    missing = [cell.name for cell in block.each_cell() if cell.name.startswith("kahv_") and cell.is_empty()]
    if missing:
        raise SystemExit(f"no layout for {', '.join(sorted(missing))}")

    named = label_nets(block, top)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    block.write(str(args.out))
    print(f"wrote {args.out}: {sum(1 for _ in top.each_inst())} instances, {named} routed nets named")


if __name__ == "__main__":
    main()
