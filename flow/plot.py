#!/usr/bin/env python3
"""Routed logic of both dies as one picture (runs under KLayout's Python)"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

DIES = ("tx", "rx")
GAP_UM = 4.0
BOUNDARY = 100

# ASAP7 GDS layers: cell boundary, then M1 to M6
LAYERS = [(BOUNDARY, 0xe8e8e8, "cells"), (19, 0x4060c0, "M1"), (20, 0xd04040, "M2"), (30, 0x30a040, "M3"),
          (40, 0xe09020, "M4"), (50, 0x8040b0, "M5"), (60, 0x20a0a0, "M6")]


def main():
    parser = argparse.ArgumentParser(description="Draw both dies' routed logic from the flow's GDS.")
    parser.add_argument("folder", help="the flow bench's run folder (build/flow)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    # Place the two dies side by side in one layout
    layout = db.Layout()
    top = layout.create_cell("glarcwire_logic")
    offset = 0.0
    for die in DIES:
        gds = Path(args.folder) / die / "results" / "asap7" / f"glarcwire_{die}" / "base" / "6_final.gds"
        if not gds.is_file():
            print(f"plot: missing {gds}")
            return 1
        part = db.Layout()
        part.read(str(gds))
        cell = part.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(f"{die}_logic")
        target.copy_tree(cell)
        shift = db.DTrans(db.DVector(offset - box.left, -box.bottom))
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        print(f"plot: {die} die {box.width():.1f} x {box.height():.1f} um", flush=True)
        offset += box.width() + GAP_UM

    # Draw the cell boundaries and the routing layers only, because the cells' own
    # shapes hide the wiring at this size
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for (number, colour, name) in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if number == BOUNDARY else 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    print(f"plot: wrote {args.output} ({args.width} x {height})")
    return 0 if index is not None else 1


if __name__ == "__main__":
    sys.exit(main())
