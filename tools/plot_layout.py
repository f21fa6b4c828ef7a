#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   PNG of the drawn int_pair
# ------------------------------------------------------------------------------
"""Write a PNG of a GDS top cell, one solid colour a drawn layer.

Run with the Python that has the klayout module ($PYTHON_EXE).
"""

import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom to top
LAYERS = [
    ("nwell",  64, 20, "#c8e6c9"),
    ("diff",   65, 20, "#66bb6a"),
    ("tap",    65, 44, "#2e7d32"),
    ("poly",   66, 20, "#e53935"),
    ("li",     67, 20, "#8e24aa"),
    ("metal1", 68, 20, "#1e88e5"),
    ("metal2", 69, 20, "#fb8c00"),
    ("metal3", 70, 20, "#00acc1"),
    ("capm",   89, 44, "#6d4c41"),
    ("metal4", 71, 20, "#7cb342"),
    ("metal5", 72, 20, "#fdd835"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/int_pair.gds")
    parser.add_argument("png", nargs="?", default="doc/int_pair_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = 0xFF000000 | int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 1, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
