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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    top = layout.cell(arguments.cell) if arguments.cell else layout.top_cell()
    if top is None:
        sys.exit(f"{arguments.gds}: no cell {arguments.cell or '(top)'}")
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{arguments.gds}: cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(arguments.gds, True)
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
