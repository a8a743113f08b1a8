"""How far each Activ lies from a tie of its own well: the figure behind the kit's LU.a and LU.b.

For every p-well (a hole in NWell over nBuLay, or the substrate) the farthest point of its N+ Activ from its
nearest contacted P+ tie, and for every NWell the farthest point of its P+ Activ from its nearest contacted N+
tie, along paths that stay inside the well. It reports and judges nothing; the kit's DRC judges the rules.
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kits
from .check import CheckError, read_gds

LAYERS = ("Activ.drawing", "pSD.drawing", "NWell.drawing", "nBuLay.drawing", "Cont.drawing")

# Ties are grown inside their well in steps of STEP by a polygon inscribed in the circle, so that a distance
# comes out at most 1/cos(pi/SIDES) too long (0.5 %), and the last step is halved down to TOLERANCE. A step
# can cut a concave corner of the well, which makes a path round it up to 0.41 STEP short. Finer settings
# took ten times as long on the abutment array and moved no figure by more than 0.05 um.
SIDES = 32
STEP = 0.5
TOLERANCE = 0.001


class TieError(Exception):
    pass


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / SIDES)),
                                round(radius * math.sin(2 * math.pi * index / SIDES))) for index in range(SIDES)])


def grown(reached, radius, well):
    return (reached.minkowski_sum(disc(radius)) & well).merged()


def farthest(devices, ties, well, dbu):
    """The farthest any point of devices lies from ties along paths inside well (um), and a box around
    where that is."""
    step = round(STEP / dbu)
    # no path inside the well is longer than its boundary and the way to it
    box = well.bbox()
    limit = math.ceil((well.perimeter() + math.hypot(box.width(), box.height())) / step) + 1
    reached, distance = (ties & well).merged(), 0
    for _ in range(limit):
        if (devices - reached).is_empty():
            break
        before = reached
        reached, distance = grown(before, step, well), distance + step
    else:
        raise TieError("some Activ cannot be reached from a tie inside its well")
    if distance == 0:
        return 0.0, devices.bbox().to_dtype(dbu)

    # halve the last step
    low, high = 0, step
    where = (devices - before).bbox()
    while high - low > max(1, round(TOLERANCE / dbu)):
        middle = (low + high) // 2
        left = devices - grown(before, middle, well)
        if left.is_empty():
            high = middle
        else:
            low, where = middle, left.bbox()
    return (distance - step + high) * dbu, where.to_dtype(dbu)


def measure(path, kit, top=None):
    """One row per well holding Activ: (kind, index, box of the well, Activ count, tie count, distance, where)."""
    try:
        layout = read_gds(path, top)
    except CheckError as error:
        raise TieError(str(error).splitlines()[0]) from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise TieError(f"{path} holds {len(tops)} top cells: name one")
        cell = tops[0]
    else:
        cell = layout.cell(top)
    flat = {}
    for name in LAYERS:
        index = layout.find_layer(*kit.layer(name))
        flat[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    activ, psd, nwell = flat["Activ.drawing"], flat["pSD.drawing"], flat["NWell.drawing"]
    if activ.is_empty():
        raise TieError(f"{path} has no Activ in {cell.name}")
    contacted = activ.interacting(flat["Cont.drawing"])
    plus_p, plus_n = activ & psd, activ - psd

    isolated = flat["nBuLay.drawing"] - nwell
    substrate = db.Region(cell.bbox().enlarged(1, 1)) - nwell - flat["nBuLay.drawing"]
    wells = [("pwell", isolated.each_merged()), ("substrate", substrate.each_merged()), ("nwell", nwell.each_merged())]

    rows = []
    for kind, polygons in wells:
        for number, polygon in enumerate(polygons, 1):
            well = db.Region(polygon)
            if kind == "nwell":
                devices, ties = plus_p & well, (contacted - psd) & well
            else:
                devices, ties = plus_n & well, (contacted & psd) & well
            if devices.is_empty():
                continue
            box = polygon.bbox().to_dtype(layout.dbu)
            if ties.is_empty():
                raise TieError(f"{kind} {number} at {box} holds {devices.count()} Activ and no contacted "
                               f"{'N+' if kind == 'nwell' else 'P+'} tie")
            try:
                distance, where = farthest(devices, ties, well, layout.dbu)
            except TieError as error:
                raise TieError(f"{kind} {number} at {box}: {error}") from None
            rows.append((kind, number, box, devices.count(), ties.count(), distance, where))
    if not rows:
        raise TieError(f"{path} has no N+ Activ in a p-well and no P+ Activ in an NWell")
    return rows


def report(path, rows):
    lines = [f"# tie distances of {Path(path).name}, written by python -m skbias.ties",
             "well       Activ  ties  farthest (um)  at (um)"]
    for kind, number, _, count, ties, distance, where in rows:
        centre = where.center()
        lines.append(f"{kind + ' ' + str(number):<10} {count:>5} {ties:>5} {distance:>14.2f}  "
                     f"({centre.x:.2f}, {centre.y:.2f})")
    for label, kinds in (("N+ Activ to a P+ tie of its p-well", ("pwell", "substrate")),
                         ("P+ Activ to an N+ tie of its NWell", ("nwell",))):
        found = [row for row in rows if row[0] in kinds]
        if found:
            worst = max(found, key=lambda row: row[5])
            lines.append(f"worst {label}: {worst[5]:.2f} um ({worst[0]} {worst[1]})")
        else:
            lines.append(f"worst {label}: none in the layout")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.ties")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--kit", default=kits.DEFAULT_KIT)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        text = report(args.gds, measure(args.gds, kit, args.top))
    except (TieError, kits.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
