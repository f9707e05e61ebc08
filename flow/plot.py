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
LABEL = 1000
SCALE_UM = 10.0

# ASAP7 GDS layers: cell boundary, then M1 to M6
LAYERS = [(BOUNDARY, 0xe8e8e8, "cells"), (19, 0x4060c0, "M1"), (20, 0xd04040, "M2"), (30, 0x30a040, "M3"),
          (40, 0xe09020, "M4"), (50, 0x8040b0, "M5"), (60, 0x20a0a0, "M6"), (LABEL, 0x000000, "labels")]


def write_text(cell, layer, text, x, y, height, centred=False):
    """Write text as polygons, so that it scales with the layout."""
    generator = db.TextGenerator.default_generator()
    dbu = cell.layout().dbu
    region = generator.text(text, dbu, height / generator.dheight())
    box = region.bbox()
    left = x - box.width() * dbu / 2 if centred else x
    region.move(db.Vector(round(left / dbu) - box.left, round(y / dbu) - box.bottom))
    cell.shapes(layer).insert(region)


def main():
    parser = argparse.ArgumentParser(description="Draw both dies' routed logic from the flow's GDS.")
    parser.add_argument("folder", help="the flow bench's run folder (build/flow)")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # Place the two dies side by side in one layout
    layout = db.Layout()
    top = layout.create_cell("glarcwire_logic")
    labels = layout.layer(LABEL, 0)
    offset = 0.0
    placed = []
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
        placed.append((die, offset, box.width(), box.height()))
        offset += box.width() + GAP_UM

    # Name each die above it, and draw a scale bar below the first
    text_height = 0.05 * max(height for (_, _, _, height) in placed)
    for (die, left, width, height) in placed:
        write_text(top, labels, f"{die.upper()} die", left + width / 2, height + text_height, text_height, centred=True)
    bar_top = -1.5 * text_height
    bar = db.DBox(0, bar_top - 0.25 * text_height, SCALE_UM, bar_top)
    top.shapes(labels).insert(bar)
    write_text(top, labels, f"{SCALE_UM:.0f} um", SCALE_UM + 0.5 * text_height, bar.bottom,
               0.8 * text_height)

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
        node.dither_pattern = 0 if number in (BOUNDARY, LABEL) else 1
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
