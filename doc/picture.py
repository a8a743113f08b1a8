# Render a cell's GDS to a PNG in the kit's layer colours: python doc/picture.py CELL.gds CELL.png

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
MARGIN = 0.05
BOUNDARY = (189, 4)
LINE = 3
OVERSAMPLING = 3


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        sys.exit(f"error: no layer properties at {path}")
    return path


def open_view(gds, texts=True):
    """A view of a GDS in the kit's layer colours on black, every level shown."""
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("text-color", "#ffffff")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.16")
    view.load_layout(str(gds), False)
    view.load_layer_props(str(layer_properties()), 0, False)
    view.remove_unused_layers()
    view.max_hier()
    return view


def render(gds, png):
    view = open_view(gds)

    # prBoundary drawn wider than the kit's one pixel
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) == BOUNDARY:
            node.width = 2 * LINE
        layers.next()

    save(view, gds, png)


def save(view, gds, png, width=WIDTH, margin=MARGIN, line=LINE, oversampling=OVERSAMPLING):
    """The whole top cell with a margin, at a given width in pixels."""
    cell = view.cellview(0).cell
    box = cell.dbbox()
    if box.empty():
        sys.exit(f"error: {gds} holds no shapes")
    border = margin * max(box.width(), box.height())
    box = box.enlarged(border, border)
    height = round(width * box.height() / box.width())

    # oversampled at screen resolution, so the stipples blend into tints
    view.save_image_with_options(str(png), width, height, line, oversampling, 1, box, False)
    print(f"{png}: {cell.name}, {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python doc/picture.py CELL.gds CELL.png")
    render(Path(sys.argv[1]), Path(sys.argv[2]))
