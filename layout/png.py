"""Render a drawn cell to a small PNG with the kit's layer colours."""

import argparse
import os
import pathlib

import klayout.lay as lay
from PIL import Image, ImageDraw

# scale bar below the drawing: a round length near a quarter of the cell's width
BAR_LENGTHS_UM = (10, 20, 50, 100, 200, 500, 1000)
BAR_STRIP = 26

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
    add_scale_bar(png, bbox.width() / width)


def add_scale_bar(png, um_per_pixel):
    drawing = Image.open(png).convert("RGB")
    sheet = Image.new("RGB", (drawing.width, drawing.height + BAR_STRIP), "white")
    sheet.paste(drawing, (0, 0))
    length = min(BAR_LENGTHS_UM, key=lambda um: abs(um / um_per_pixel - drawing.width / 4))
    pixels = round(length / um_per_pixel)
    top = drawing.height + 8
    pen = ImageDraw.Draw(sheet)
    pen.rectangle((6, top, 6 + pixels, top + 4), fill="black")
    pen.text((12 + pixels, top - 4), f"{length} um", fill="black")
    sheet.quantize(64).save(png, optimize=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
