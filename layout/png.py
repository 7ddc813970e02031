"""Render a drawn cell to a small PNG with the kit's layer colours."""

import argparse
import os
import pathlib

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawing layers shown; the rest (text, pins, marker layers) only clutter a small picture
SHOWN = {
    (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0),
}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pathlib.Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = max(1, round(width * bbox.height() / bbox.width()))
    view.save_image_with_options(str(png), width, height, 0, 2, 0, bbox, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
