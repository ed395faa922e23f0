#!/usr/bin/env python3
"""Core layout picture for the documents."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with their colours
LAYERS = [
    ((64, 18), 0x9090ff),  # deep n-well
    ((64, 20), 0xb0b0ff),  # n-well
    ((65, 20), 0x40c040),  # diffusion
    ((66, 20), 0xe04040),  # poly
    ((67, 20), 0xa0a0a0),  # local interconnect
    ((68, 20), 0x4080ff),  # metal1
    ((69, 20), 0xff80ff),  # metal2
    ((70, 20), 0x40e0e0),  # metal3
    ((89, 44), 0xffb040),  # MIM
    ((71, 20), 0xe0e040),  # metal4
]


def main(gds, png, width=640):
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()

    # Show only the listed layers
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
