#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG with the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown; fill, implants and text layers would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (30, 0), (29, 0), (31, 0), (36, 0),
         (49, 0), (50, 0), (67, 0), (126, 0), (128, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout")
    parser.add_argument("top")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.layout, True)
    view.load_layer_props(PROPERTIES)
    view.active_cellview().cell_name = args.top
    layout = view.cellview(index).layout()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(args.top).dbbox()
    height = max(200, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.output, args.width, min(height, 2 * args.width))


if __name__ == "__main__":
    main()
