# ring: open walls, a thin ring of NWell over nBuLay, and nBuLay missing under a run of fill (review case 16)

import math

import klayout.db as db

from .arrays import ENDCAP, FILL, INV, NAND, TAP, expect, mirrored

# both bands tapped in both rows
ROWS = [
    [TAP, INV, NAND, mirrored(TAP)],
    [mirrored(NAND), TAP, INV],
    [INV, TAP, NAND, TAP],
    [TAP, mirrored(INV), INV],
]

# a gap across the wall narrower than NW.b, so that the deck reports it as an NWell gap
WALL_GAP = 0.5


def wall_box(array):
    """The endcap's NWell wall as drawn, below the NWell of the row."""
    nwell = array.region(array.cell(ENDCAP), "NWell.drawing")
    wall = nwell & db.Region(db.DBox(-array.height, 0, array.height, array.nwell_y).to_itype(array.dbu))
    return wall.bbox().to_dtype(array.dbu)


def wall_removed(cells):
    array = cells.array()
    variant = array.variant(ENDCAP, "skb_endcap_open")
    array.cut(variant, "NWell.drawing", wall_box(array))
    array.place(ROWS)
    array.swap(2, 0, variant.name)
    band = array.band(1)
    return expect(array, findings={"ring": 1, "leak": 1}, where={"ring": band, "leak": band},
                  says={"ring": "not enclosed by NWell", "leak": "joined to substrate"}, counts={"ring": {"pwells": 2}})


def wall_gap(cells):
    array = cells.array()
    assert WALL_GAP < array.kit.rule("NW.b")
    variant = array.variant(ENDCAP, "skb_endcap_gap")
    wall = wall_box(array)
    middle = array.nwell_y / 2
    array.cut(variant, "NWell.drawing", db.DBox(wall.left, middle - WALL_GAP / 2, wall.right, middle + WALL_GAP / 2))
    array.place(ROWS)
    array.swap(2, 0, variant.name)
    band = array.band(1)
    return expect(array, findings={"ring": 1, "leak": 1}, where={"ring": band, "leak": band},
                  says={"ring": "through an NWell gap", "leak": "joined to substrate"}, counts={"ring": {"pwells": 2}})


def thin_ring(cells, short):
    """nBuLay under the left endcap wall of row 0 cut back to nmosi.d from the hole, or short of it."""
    array = cells.array(ROWS)
    array.flatten("nBuLay.drawing")
    outline = array.outline(0, 0)
    edge = outline.left + wall_box(array).right - array.kit.rule("nmosi.d") + short * array.kit.grid
    cut = db.DBox(array.top.dbbox().left, array.y(0, array.nwell_y), edge, array.y(0, 0))
    array.cut(array.top, "nBuLay.drawing", cut)
    return array, outline


def ring_exactly_nmosi_d(cells):
    array, _ = thin_ring(cells, 0)
    return expect(array, findings={"ring": 0}, counts={"ring": {"pwells": 2}})


def ring_one_step_short(cells):
    array, outline = thin_ring(cells, 1)
    # the thin part lies under the wall's NWell, which reaches past the endcap's outer side
    wall = db.DBox(outline.left - array.template["wells.nwell_side"], outline.bottom, outline.right, outline.top)
    return expect(array, findings={"ring": 1}, where={"ring": wall}, says={"ring": "narrower than nmosi.d"})


# Review case 16: a run of fill without nBuLay. The neighbours' nBuLay reaches past their sides by nbulay_reach
# less the side keep-out and closes a short run; the partner row's reaches past the shared VSS edge by
# nbulay_reach less edge.activ, which leaves the rest of the hole up to the NWell edge bare over a long run.
def fill_run(cells, row, count):
    array = cells.array()
    template = array.template
    variant = array.variant(FILL, "skb_fill_1_bare")
    array.cut(variant, "nBuLay.drawing")
    rows = list(ROWS)
    rows[row] = [TAP, INV, *[variant.name] * count, INV, NAND]
    array.place(rows)
    run = array.instances(row)[3:3 + count]
    assert {instance.cell.name for instance, _ in run} == {variant.name}

    # every NMOS Activ still has nBuLay nmosi.b around it
    flat = {name: db.Region(array.top.begin_shapes_rec(array.layer(name))) for name in
            ("Activ.drawing", "pSD.drawing", "NWell.drawing", "nBuLay.drawing")}
    nmos = flat["Activ.drawing"] - flat["pSD.drawing"] - flat["NWell.drawing"]
    assert not nmos.is_empty()
    assert (nmos.sized(round(array.kit.rule("nmosi.b") / array.dbu)) - flat["nBuLay.drawing"]).is_empty()

    side_reach = template["wells.nbulay_reach"] - template["edge.activ_side"]
    gap = count * template["site.width"] - 2 * side_reach
    bare = template["wells.nwell_y"] - (template["wells.nbulay_reach"] - template["edge.activ"])
    band = array.band(row // 2)
    under_run = db.DBox(run[0][1].left, band.bottom, run[-1][1].right, band.top)
    return array, gap, max(gap, 0) * bare, under_run


def longest_closed_run(cells):
    template = cells.template
    return math.floor(2 * (template["wells.nbulay_reach"] - template["edge.activ_side"]) / template["site.width"])


def nbulay_gap_closed(cells):
    array, gap, _, _ = fill_run(cells, 0, longest_closed_run(cells))
    assert gap <= 0
    return expect(array, findings={"ring": 0, "leak": 0}, counts={"ring": {"pwells": 2}})


def nbulay_gap_open(cells, row=0):
    array, gap, area, under_run = fill_run(cells, row, longest_closed_run(cells) + 1)
    assert gap > 0
    return expect(array, findings={"ring": 1, "leak": 1}, where={"ring": under_run, "leak": array.band(row // 2)},
                  says={"ring": "no nBuLay under", "leak": "joined to substrate"}, area=area)


def nbulay_gap_open_inner_row(cells):
    return nbulay_gap_open(cells, 2)


def fill_band(cells, tied):
    """Band 1 holds fill only and one of its endcap walls is removed. The p-well still lies over nBuLay and is
    open to the substrate, which the ring rule asks to be reported."""
    array = cells.array()
    if not tied:
        array.untie_endcaps()
    variant = array.variant(array.endcap, "skb_endcap_open")
    array.cut(variant, "NWell.drawing", wall_box(array))
    array.place([ROWS[0], ROWS[1], [FILL] * 4, [FILL] * 4])
    array.swap(2, 0, variant.name)
    band = array.band(1)
    return expect(array, findings={"ring": 1}, where={"ring": band}, says={"ring": "not enclosed by NWell"})


def fill_band_open(cells):
    """With endcaps stripped of their P+ tie the band holds no Activ at all."""
    return fill_band(cells, tied=False)


def fill_band_open_library_endcap(cells):
    """The library's endcaps put their P+ tie, which is Activ, in the band."""
    return fill_band(cells, tied=True)


CASES = [wall_removed, wall_gap, ring_exactly_nmosi_d, ring_one_step_short, nbulay_gap_closed, nbulay_gap_open,
         nbulay_gap_open_inner_row, fill_band_open, fill_band_open_library_endcap]
