"""The project's abutment array: rows laid out as a block would place them, with its netlist.

Rows alternate MX and R0 from the bottom, so the first row is flipped and every p-well band is closed by
the NWell of its two rows and by an endcap at each end, which ties both wells. Each row walks all ordered
pairs of row cells in both orientations, rotated by a different amount per row so that rows sharing a rail
meet at many offsets. Where the next cell would end more than the tap distance past the last tie (the
endcap or a bias tap), fill cells take the row out to the distance and a bias tap follows, so that every
gap between ties is as wide as the distance allows, as a block's first and last rows are. The rows may be
told which cell stands first, against the endcap.
"""

import argparse
import sys
from itertools import product
from pathlib import Path

import klayout.db as db

from . import kit as kits
from . import spice
from . import template as templates
from .spice import SUPPLIES

ROOT = Path(__file__).resolve().parent.parent


class ArrayError(Exception):
    pass


def pair_walk(nodes):
    """A sequence in which every ordered pair of nodes (each with itself too) stands side by side once."""
    edges = {node: list(nodes) for node in nodes}
    stack, walk = [nodes[0]], []
    while stack:
        node = stack[-1]
        if edges[node]:
            stack.append(edges[node].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def read_cells(gds_dir, names):
    layout = db.Layout()
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.exists():
            raise ArrayError(f"{path} does not exist")
        layout.read(str(path))
        if layout.cell(name) is None:
            raise ArrayError(f"{path} holds no cell {name}")
    return layout


def cell_widths(layout, kit, names):
    boundary = layout.layer(*kit.layer("prBoundary.boundary"))
    return {name: layout.cell(name).bbox_per_layer(boundary).width() for name in names}


def place(layout, top, kit, template, rows, endcap, fill):
    """Places rows of (cell, mirrored) into top from the bottom up and returns the cell of every instance in
    the order placed. Each row gets an endcap at both ends and fill up to the longest row; rows alternate
    MX and R0, so the first row is flipped."""
    if len(rows) < 2 or len(rows) % 2:
        raise ArrayError("the array needs an even number of rows, two at least")
    names = {endcap, fill} | {cell for row in rows for cell, _ in row}
    missing = sorted(name for name in names if layout.cell(name) is None)
    if missing:
        raise ArrayError(f"no cell {', '.join(missing)} to place")
    height = round(template.height / layout.dbu)
    width = cell_widths(layout, kit, names)
    lines = [[(endcap, False), *row] for row in rows]
    instances = []

    # rows of a band must end together, or the two endcap walls miss each other at the shared rail
    longest = max(sum(width[cell] for cell, _ in placed) for placed in lines)
    for row, placed in enumerate(lines):
        short = longest - sum(width[cell] for cell, _ in placed)
        if short % width[fill]:
            raise ArrayError(f"row {row} cannot be filled out with {fill}")
        placed += [(fill, False)] * (short // width[fill]) + [(endcap, True)]

        flipped = row % 2 == 0
        x = 0
        y = (row + 1) * height if flipped else row * height
        for cell, mirrored in placed:
            # MY about the cell's own outline, MX about the row's rail
            if mirrored and flipped:
                trans = db.Trans(db.Trans.R180, x + width[cell], y)
            elif mirrored:
                trans = db.Trans(db.Trans.M90, x + width[cell], y)
            elif flipped:
                trans = db.Trans(db.Trans.M0, x, y)
            else:
                trans = db.Trans(db.Trans.R0, x, y)
            top.insert(db.CellInstArray(layout.cell(cell).cell_index(), trans))
            instances.append(cell)
            x += width[cell]
    return instances


def build(kit, template, gds_dir, spice_dir, row_cells, tap, endcap, fill, rows=4, name="skb_array", firsts=()):
    """firsts: the cell that stands first in each row, against its left endcap, for as many rows as given."""
    if rows < 2 or rows % 2:
        raise ArrayError("the array needs an even number of rows, two at least")
    unknown = sorted(set(firsts) - set(row_cells))
    if unknown:
        raise ArrayError(f"{', '.join(unknown)} cannot stand first in a row: not one of the row cells")
    if len(firsts) > rows:
        raise ArrayError(f"{len(firsts)} first cells for {rows} rows")
    layout = read_cells(gds_dir, [*row_cells, tap, endcap, fill])
    height = round(template.height / layout.dbu)
    distance = round(template["taps.distance"] / layout.dbu)
    width = cell_widths(layout, kit, [*row_cells, tap, fill])
    too_wide = sorted(cell for cell in row_cells if width[cell] > distance)
    if too_wide:
        raise ArrayError(f"{', '.join(too_wide)} is wider than the tap distance")
    top = layout.create_cell(name)
    walk = pair_walk([(cell, mirrored) for cell, mirrored in product(row_cells, (False, True))])

    lines = []
    for row in range(rows):
        shift = (row * 3) % (len(walk) - 1)
        if row < len(firsts):
            offset = next(index for index in range(len(walk) - 1)
                          if walk[(shift + index) % (len(walk) - 1)] == (firsts[row], False))
            shift = (shift + offset) % (len(walk) - 1)
        sequence = walk[shift:-1] + walk[:shift] + [walk[shift]]
        placed = []
        since_tap = 0
        # a row with a set first cell keeps the walk's taps out of its first gap, which fill takes instead
        opening = row < len(firsts)
        for cell, mirrored in sequence:
            items = [(cell, mirrored)]
            if cell == tap and opening:
                items = [(fill, False)] * (width[tap] // width[fill])
            for cell, mirrored in items:
                if cell != tap and since_tap + width[cell] > distance:
                    placed += [(fill, False)] * ((distance - since_tap) // width[fill]) + [(tap, False)]
                    since_tap, opening = 0, False
                placed.append((cell, mirrored))
                since_tap = 0 if cell == tap else since_tap + width[cell]
        lines.append((placed, since_tap))

    # rows end together, and their tails keep to the distance from the last tap to the right endcap
    target = max(sum(width[cell] for cell, _ in placed) for placed, _ in lines)
    while True:
        padded = [pad(placed, since_tap, target - sum(width[cell] for cell, _ in placed), distance, width, tap, fill)
                  for placed, since_tap in lines]
        if all(line is not None for line in padded):
            break
        target += width[fill]

    instances = place(layout, top, kit, template, padded, endcap, fill)
    label_rails(layout, top, kit, template, rows, height)
    return layout, top, netlist(name, instances, spice_dir)


def pad(placed, since_tap, short, distance, width, tap, fill):
    """placed with short taken up by fill, and a tap wherever the fill would run past the distance; None if
    the last tap cannot fit."""
    placed = list(placed)
    while since_tap + short > distance:
        run = min((distance - since_tap) // width[fill] * width[fill], short - width[tap])
        if run < 0:
            return None
        placed += [(fill, False)] * (run // width[fill]) + [(tap, False)]
        short -= run + width[tap]
        since_tap = 0
    return placed + [(fill, False)] * (short // width[fill])


def label_rails(layout, top, kit, template, rows, height):
    """One label on every rail and bias line of every row, at its left end, as the sign-off asks of ports."""
    text = layout.layer(*kit.layer("Metal1.text"))
    pitch = round(template.track_pitch / layout.dbu)
    inset = round(0.2 / layout.dbu)
    for row in range(rows):
        flipped = row % 2 == 0
        base = (row + 1) * height if flipped else row * height
        step = -pitch if flipped else pitch
        for net, track in (("VSS", 0), ("VPW", template["bias.vpw_track"]), ("VNW", template["bias.vnw_track"]),
                           ("VDD", template["site.tracks"])):
            top.shapes(text).insert(db.Text(net, db.Trans(inset, base + track * step)))


def netlist(name, instances, spice_dir):
    lines = [f"* {name}: generated by skbias/array.py from the placement it draws, do not edit",
             f".subckt {name} {' '.join(SUPPLIES)}"]
    for index, cell in enumerate(instances):
        try:
            signals = spice.read(Path(spice_dir) / f"{cell}.spice", cell).signals
        except spice.SpiceError as error:
            raise ArrayError(str(error)) from None
        nodes = [f"x{index}_{port}" for port in signals] + list(SUPPLIES)
        lines.append(f"X{index} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.array")
    parser.add_argument("--cells", nargs="+", default=["skb_inv_1", "skb_nand2_1", "skb_decpff_1", "skb_biastap", "skb_fill_1"])
    parser.add_argument("--tap", default="skb_biastap")
    parser.add_argument("--endcap", default="skb_endcap")
    parser.add_argument("--fill", default="skb_fill_1")
    parser.add_argument("--rows", type=int, default=4)
    parser.add_argument("--first", nargs="*", default=["skb_decpff_1", "skb_inv_1"],
                        help="the cell first in each row, against its endcap, from the bottom row up")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--spice", type=Path, default=ROOT / "build" / "spice")
    parser.add_argument("--name", default="skb_array")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "array")
    args = parser.parse_args(argv)
    loaded = templates.load_for_command(kits.DEFAULT_KIT)
    if loaded is None:
        return 2
    try:
        layout, top, text = build(*loaded, args.gds, args.spice, args.cells, args.tap, args.endcap, args.fill,
                                  args.rows, args.name, args.first)
    except ArrayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    args.out.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out / f"{args.name}.gds"), options)
    (args.out / f"{args.name}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
