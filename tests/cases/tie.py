# tie: untied bands, taps without contacts and bands that reach VPW only inside cells. The endcaps tie every
# band at its row ends, so the cases about taps take their P+ ties out.

import klayout.db as db

from .arrays import INV, NAND, TAP, WIDE_TAP, expect, mirrored, substitute

# band 0 holds one tap, in its first row; band 1 has a tap in each row and ties the NWell of the array
ONE_TAP = [
    [INV, NAND, TAP, INV],
    [NAND, mirrored(INV), INV, INV],
    [TAP, INV, NAND],
    [INV, mirrored(TAP), NAND],
]


def only_tap_kept(cells):
    array = cells.array().untie_endcaps().place(ONE_TAP)
    return expect(array, findings={"tie": 0}, counts={"tie": {"pwells": 2, "nwells": 1}})


def only_tap_removed(cells):
    array = cells.array().untie_endcaps().place(substitute(ONE_TAP, {0}, TAP, cells.fill_for(TAP)))
    return expect(array, findings={"tie": 1}, where={"tie": array.band(0)}, says={"tie": "reaches no VPW"},
                  counts={"tie": {"pwells": 2, "nwells": 1}})


def without_vpw_contacts(array, tap, keep):
    """A copy of a tap with only its first keep contacts to the VPW line."""
    variant = array.variant(tap, f"{tap}_{keep}")
    vpw_y = array.pitch * array.template["bias.vpw_track"]
    contacts = sorted((polygon.bbox() for polygon in array.um(array.region(variant, "Cont.drawing"))
                       if abs(polygon.bbox().center().y - vpw_y) < 1e-6), key=lambda box: box.left)
    assert contacts
    for box in contacts[keep:]:
        array.cut(variant, "Cont.drawing", box)
    return variant.name, len(contacts)


def tap_contact_gone(cells):
    array = cells.array().untie_endcaps()
    name, _ = without_vpw_contacts(array, TAP, 0)
    array.place(substitute(ONE_TAP, {0}, TAP, name))
    return expect(array, findings={"tie": 1}, where={"tie": array.band(0)}, says={"tie": "reaches no VPW"})


def wide_tap_in_band(cells, keep):
    """The 4-site tap, with only some of its VPW contacts kept, as the one tap of band 0."""
    array = cells.array().untie_endcaps()
    name, count = without_vpw_contacts(array, WIDE_TAP, keep)
    assert count > 1
    array.place(substitute(ONE_TAP, {0}, TAP, name))
    return array


def wide_tap_contacts_gone(cells):
    array = wide_tap_in_band(cells, 0)
    return expect(array, findings={"tie": 1}, where={"tie": array.band(0)}, says={"tie": "reaches no VPW"})


def wide_tap_one_contact_left(cells):
    return expect(wide_tap_in_band(cells, 1), findings={"tie": 0})


# both bands tapped in both rows
TAPPED = [
    [TAP, INV, NAND, mirrored(TAP)],
    [mirrored(NAND), TAP, INV],
    [INV, TAP, NAND, TAP],
    [TAP, mirrored(INV), INV],
]


def untied_band(cells):
    array = cells.array().untie_endcaps().place(substitute(TAPPED, {2, 3}, TAP, cells.fill_for(TAP)))
    return expect(array, findings={"tie": 1}, where={"tie": array.band(1)}, says={"tie": "reaches no VPW"},
                  counts={"tie": {"pwells": 2, "nwells": 1}})


def band_tied_by_endcaps(cells):
    """Band 1 has no bias tap, and its endcaps' P+ ties are all that reach VPW."""
    array = cells.array(substitute(TAPPED, {2, 3}, TAP, cells.fill_for(TAP)))
    return expect(array, findings={"tie": 0}, counts={"tie": {"pwells": 2, "nwells": 1}})


def band_without_top_pin(cells):
    array = cells.array(TAPPED)
    for row in (2, 3):
        array.remove_labels(row, "VPW")
    return expect(array, findings={"tie": 1}, where={"tie": array.band(1)}, says={"tie": "only inside cells"})


def band_with_one_top_pin(cells):
    array = cells.array(TAPPED)
    array.remove_labels(2, "VPW")
    return expect(array, findings={"tie": 0})


def band_pinned_on_metal2(cells):
    """Band 1 reaches its top-level VPW pin through a Via1 and a Metal2 stub, as a block's bias strap would."""
    array = cells.array(TAPPED)
    kit = array.kit
    for row in (2, 3):
        array.remove_labels(row, "VPW")
    x = array.outline(2, 1).center().x
    y = array.y(2, array.pitch * array.template["bias.vpw_track"])
    via = kit.rule("V1.a") / 2
    half = kit.routing["Metal2"].width / 2
    array.draw(array.top, "Via1.drawing", db.DBox(x - via, y - via, x + via, y + via))
    array.draw(array.top, "Metal2.drawing", db.DBox(x - half, y - via - kit.rule("V1.c1"), x + half, y + array.pitch))
    array.top.shapes(array.layer("Metal2.text")).insert(db.DText("VPW", db.DTrans(x, y)))
    return expect(array, findings={"tie": 0})


CASES = [only_tap_kept, only_tap_removed, tap_contact_gone, wide_tap_contacts_gone, wide_tap_one_contact_left,
         untied_band, band_tied_by_endcaps, band_without_top_pin, band_with_one_top_pin, band_pinned_on_metal2]
