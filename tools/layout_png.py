#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour
LAYERS = [
    (64, 18, "dnwell", 0x8080ff),
    (64, 20, "nwell", 0x40a040),
    (65, 20, "diff", 0x20c020),
    (66, 20, "poly", 0xd02020),
    (67, 20, "li", 0xa040c0),
    (68, 20, "met1", 0x2060ff),
    (69, 20, "met2", 0xe08020),
    (70, 20, "met3", 0x20b0b0),
    (89, 44, "capm", 0xe0e020),
    (71, 20, "met4", 0x808080),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"{args.gds}: no drawn cell")
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.max_hier()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (70, 71) else 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
