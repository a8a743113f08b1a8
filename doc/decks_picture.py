# Draw one finding of each deck over its case layout: python doc/decks_picture.py OUT_FOLDER

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from cases import leak, ring, tie  # noqa: E402
from cases.arrays import LIBRARY, Cells  # noqa: E402
from picture import open_view  # noqa: E402
from skbias import kit as kits  # noqa: E402
from skbias import template as templates  # noqa: E402
from skbias.check import check  # noqa: E402

WIDTH = 900
MARKER_COLOUR = 0xFFFFFF
MARKER_LINE = 3
OVERSAMPLING = 3


def untied_band_end(case, markers):
    """The left end of the untied band."""
    band = markers[0]
    return db.DBox(band.left - 2, band.bottom - 3, band.left + 14, band.top + 3)


def wall_gap(case, markers):
    gap = markers[-1]
    return gap.enlarged(6, 5)


def bridge(case, markers):
    """The fill cell that holds the Metal1 bridge, between the VPW line and the VSS rail it marks."""
    stub = case.layout.cell("skb_fill_1_stub")
    for instance in case.top.each_inst():
        if instance.cell.cell_index() == stub.cell_index():
            return instance.dbbox().enlarged(6, 1)
    raise SystemExit("error: the leak case holds no bridged fill")


PICTURES = [
    ("tie", tie.untied_band, untied_band_end),
    ("ring", ring.wall_gap, wall_gap),
    ("leak", leak.vpw_bridge, bridge),
]


def finding_shapes(folder, rule):
    database = rdb.ReportDatabase("")
    database.load(str(folder / rule / f"{rule}.lyrdb"))
    items = list(database.each_item())
    if len(items) != 1:
        raise SystemExit(f"error: {rule} found {len(items)} things in its case, not one")
    shapes = []
    for value in items[0].each_value():
        if value.is_polygon():
            shapes.append(value.polygon())
        elif value.is_box():
            shapes.append(db.DPolygon(value.box()))
    return shapes


def render(gds, shapes, window, png):
    view = open_view(gds, texts=False)

    # the finding drawn as white outlines over the layout
    markers = []
    for shape in shapes:
        marker = lay.Marker(view)
        marker.set(shape)
        marker.color = MARKER_COLOUR
        marker.frame_color = MARKER_COLOUR
        marker.line_width = MARKER_LINE
        marker.dither_pattern = 1
        markers.append(marker)

    height = round(WIDTH * window.height() / window.width())
    view.save_image_with_options(str(png), WIDTH, height, 1, OVERSAMPLING, 1, window, False)
    print(f"{png}: {len(shapes)} marker shapes, {window}")


def main(argv):
    out = Path(argv[0]) if argv else ROOT / "doc"
    loaded = templates.load_for_command(kits.DEFAULT_KIT)
    if loaded is None:
        return 2
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        cells = Cells(*loaded, scratch / "cells")
        for rule, make, frame in PICTURES:
            case = make(cells)
            gds = case.write(scratch / f"{rule}.gds")
            outcome = check(gds, LIBRARY, rules=[rule], out=scratch / "check")[0]
            if outcome.status != 1:
                raise SystemExit(f"error: {rule} gave exit status {outcome.status} on {make.__name__} "
                                 f"{outcome.error}")
            shapes = finding_shapes(scratch / "check", rule)
            render(gds, shapes, frame(case, [shape.bbox() for shape in shapes]), out / f"decks_{rule}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
