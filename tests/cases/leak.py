# leak: bias lines joined to a rail by Metal1 inside a cell or by a Metal2 strap over the array

import klayout.db as db

from .arrays import FILL, INV, NAND, TAP, expect, mirrored, substitute

# both bands tapped in both rows, with a fill in row 2 for the cases to change
ROWS = [
    [TAP, INV, NAND, mirrored(TAP)],
    [mirrored(NAND), TAP, INV],
    [INV, TAP, FILL, NAND, TAP],
    [TAP, mirrored(INV), INV],
]


def vss_stub(cells, short):
    """A fill with a Metal1 stub up from the middle of its VSS rail that ends on the VPW line's lower edge, or
    short of it."""
    array = cells.array()
    template = array.template
    variant = array.variant(FILL, "skb_fill_1_stub")
    vpw = array.pitch * template["bias.vpw_track"] - template["bias.width"] / 2
    middle = template["site.width"] / 2
    half = template["signal.wire_width"] / 2
    array.draw(variant, "Metal1.drawing", db.DBox(middle - half, 0, middle + half, vpw - short * array.kit.grid))
    array.place(substitute(ROWS, {2}, FILL, variant.name))
    return array


def vpw_bridge(cells):
    array = vss_stub(cells, 0)
    band = array.band(1)
    return expect(array, findings={"leak": 1}, where={"leak": band}, says={"leak": "joined to VSS"},
                  counts={"leak": {"nets": 3}})


def vss_stub_short(cells):
    array = vss_stub(cells, 1)
    return expect(array, findings={"leak": 0}, counts={"leak": {"nets": 3}})


def vnw_strap(cells, vias):
    """A Metal2 strap over the fill of row 2 from its VNW line to the VDD rail it shares with row 1."""
    array = cells.array(ROWS)
    kit, template = array.kit, array.template
    assert array.instances(2)[3][0].cell.name == FILL
    x = array.outline(2, 3).center().x
    ends = [array.y(2, array.pitch * template["bias.vnw_track"]), array.y(2, array.height)]
    via = kit.rule("V1.a") / 2
    cover = via + kit.rule("V1.c1")
    half = kit.routing["Metal2"].width / 2
    array.draw(array.top, "Metal2.drawing", db.DBox(x - half, min(ends) - cover, x + half, max(ends) + cover))
    for y in ends[:vias]:
        array.draw(array.top, "Via1.drawing", db.DBox(x - via, y - via, x + via, y + via))
    return array


def vnw_strapped_to_vdd(cells):
    array = vnw_strap(cells, 2)
    return expect(array, findings={"leak": 1}, says={"leak": "VNW joined to VDD"}, counts={"leak": {"nets": 3}})


def vnw_strap_one_via(cells):
    array = vnw_strap(cells, 1)
    return expect(array, findings={"leak": 0}, counts={"leak": {"nets": 3}})


CASES = [vpw_bridge, vss_stub_short, vnw_strapped_to_vdd, vnw_strap_one_via]
