#!/usr/bin/env python3
"""Render a GDS cell to a PNG with KLayout's layout view."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, name, colour; drawn bottom to top
LAYERS = (
    ((64, 20), "nwell", 0x9ec8e8),
    ((65, 20), "diff", 0x4caf50),
    ((65, 44), "tap", 0x2e7d32),
    ((66, 20), "poly", 0xd32f2f),
    ((125, 44), "lvtn", 0xffeb3b),
    ((67, 20), "li", 0x8d6e63),
    ((68, 20), "met1", 0x1e88e5),
    ((69, 20), "met2", 0xab47bc),
    ((70, 20), "met3", 0xff9800),
    ((89, 44), "capm", 0x607d8b),
    ((71, 20), "met4", 0x00897b),
)


def side_by_side(layout, paths, gap):
    """The top cells of the files, bottoms aligned, left to right, under one new top cell."""
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        if cell is None or cell.dbbox().empty():
            sys.exit(f"{path}: no drawn top cell")
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+", help="one cell, or several drawn side by side in this order")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--gap", type=float, default=10.0, help="um between cells drawn side by side")
    arguments = parser.parse_args()

    layout = db.Layout()
    if len(arguments.gds) == 1:
        layout.read(arguments.gds[0])
        top = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
        if top is None:
            sys.exit(f"{arguments.gds[0]}: no cell {arguments.cell or '(top)'}")
    else:
        top = side_by_side(layout, arguments.gds, arguments.gap)
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{' '.join(arguments.gds)}: cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, True)
    view.active_cellview().cell = top
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if name in ("nwell", "diff", "tap") else 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    height = max(200, int(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)
    print(f"{arguments.png}: {top.name}, {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    main()
