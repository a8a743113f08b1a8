# Floorplan of the routed block: cell frames with their names, and the top level's wiring and pins.
# python doc/block_picture.py build/block/shiftreg8.gds doc/block_shiftreg8.png

import sys
from pathlib import Path

from picture import open_view, save

WIDTH = 1600
MARGIN = 0.02
LINE = 1
OVERSAMPLING = 2

# Metal1 stripes and rails, Metal2 straps and routing, the upper routing layers, pins and their names
SHOWN = {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (10, 2), (10, 25), (189, 4)}


def render(gds, png):
    view = open_view(gds)
    view.set_config("cell-box-text-font", "2")
    view.set_config("cell-box-color", "#c0c0c0")
    view.set_config("default-text-size", "0.8")

    # the top level only, so every placed cell is a named frame
    view.min_hier_levels = 0
    view.max_hier_levels = 1

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    save(view, gds, png, WIDTH, MARGIN, LINE, OVERSAMPLING)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python doc/block_picture.py BLOCK.gds BLOCK.png")
    render(Path(sys.argv[1]), Path(sys.argv[2]))
