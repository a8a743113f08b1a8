from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from skbias.array import ArrayError, build, pad, pair_walk
from skbias.stick.compile import compile_stick
from skbias.template import Template
from skbias.stick.parse import parse

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["skb_inv_1", "skb_nand2_1", "skb_biastap", "skb_fill_1", "skb_endcap"]


@pytest.mark.parametrize("count", [1, 2, 5, 8])
def test_walk_holds_every_ordered_pair_once(count):
    nodes = list(range(count))
    walk = pair_walk(nodes)
    pairs = list(zip(walk, walk[1:]))
    assert sorted(pairs) == sorted(product(nodes, nodes))


@pytest.fixture(scope="module")
def views(tmp_path_factory, kit, template):
    folder = tmp_path_factory.mktemp("views")
    for name in CELLS:
        shapes, _ = compile_stick(parse(ROOT / "cells" / name / f"{name}.stick"), kit, template)
        shapes.write(name, folder / f"{name}.gds")
    return kit, template, folder


def arguments(views, rows=4, cells=("skb_inv_1", "skb_nand2_1", "skb_biastap", "skb_fill_1")):
    kit, template, folder = views
    return kit, template, folder, ROOT / "spice", list(cells), "skb_biastap", "skb_endcap", "skb_fill_1", rows


def outlines(layout, top, kit):
    boundary = layout.layer(*kit.layer("prBoundary.boundary"))
    return [(instance, instance.cell.bbox_per_layer(boundary).transformed(instance.trans))
            for instance in top.each_inst()]


def rows_of(layout, top, kit):
    rows = {}
    for instance, box in outlines(layout, top, kit):
        rows.setdefault(box.bottom, []).append((instance, box))
    return [sorted(row, key=lambda item: item[1].left) for _, row in sorted(rows.items())]


def test_rows_end_together_and_every_band_is_closed(views):
    layout, top, text = build(*arguments(views))
    rows = rows_of(layout, top, views[0])
    assert len(rows) == 4
    assert len({row[-1][1].right for row in rows}) == 1
    for index, row in enumerate(rows):
        assert [instance.cell.name for instance, _ in (row[0], row[-1])] == ["skb_endcap", "skb_endcap"]
        for instance, _ in row:
            upside_down = (instance.trans * db.Point(0, 100)).y < (instance.trans * db.Point(0, 0)).y
            assert upside_down == (index % 2 == 0)


def gaps(layout, top, kit):
    """Widths between neighbouring ties (endcaps and bias taps) of every row, in dbu."""
    found = []
    for row in rows_of(layout, top, kit):
        ties = [box for instance, box in row if instance.cell.name in ("skb_biastap", "skb_endcap")]
        found += [right.left - left.right for left, right in zip(ties, ties[1:])]
    return found


def test_ties_stand_within_the_tap_distance(views):
    layout, top, _ = build(*arguments(views))
    distance = round(views[1]["taps.distance"] / layout.dbu)
    found = gaps(layout, top, views[0])
    assert found and max(found) <= distance


def test_first_gap_is_filled_out_to_the_distance(views):
    """Row 1 starts with an inverter against its endcap, and its first tap stands as far off as whole fill
    cells allow."""
    layout, top, _ = build(*arguments(views), firsts=["skb_nand2_1", "skb_inv_1"])
    distance = round(views[1]["taps.distance"] / layout.dbu)
    fill = round(views[1]["site.width"] / layout.dbu)
    rows = rows_of(layout, top, views[0])
    assert [row[1][0].cell.name for row in rows[:2]] == ["skb_nand2_1", "skb_inv_1"]
    for row in rows[:2]:
        tap = next(box for instance, box in row if instance.cell.name == "skb_biastap")
        assert distance - fill < tap.left - row[0][1].right <= distance


def test_unknown_first_cell_fails(views):
    with pytest.raises(ArrayError, match="cannot stand first"):
        build(*arguments(views), firsts=["skb_decpff_1"])


def test_more_first_cells_than_rows_fail(views):
    with pytest.raises(ArrayError, match="3 first cells for 2 rows"):
        build(*arguments(views, rows=2), firsts=["skb_inv_1"] * 3)


WIDTHS = {"fill": 1, "tap": 2}


def test_pad_fills_a_short_tail():
    assert pad([], 3, 2, 10, WIDTHS, "tap", "fill") == [("fill", False)] * 2


def test_pad_puts_a_tap_where_the_tail_passes_the_distance():
    padded = pad([], 8, 6, 10, WIDTHS, "tap", "fill")
    assert padded == [("fill", False)] * 2 + [("tap", False)] + [("fill", False)] * 2


def test_pad_just_inside_and_past_the_distance():
    assert ("tap", False) not in pad([], 8, 2, 10, WIDTHS, "tap", "fill")
    assert ("tap", False) in pad([], 8, 3, 10, WIDTHS, "tap", "fill")


def test_pad_refuses_a_tail_too_short_for_its_tap():
    assert pad([], 10, 1, 10, WIDTHS, "tap", "fill") is None


def test_cell_wider_than_the_distance_fails(views):
    kit, template, _ = views
    narrow = Template({**template.values, "taps": {"distance": 1.0}}, template.path, kit)
    with pytest.raises(ArrayError, match="skb_nand2_1 is wider than the tap distance"):
        build(kit, narrow, *arguments(views)[2:])


def test_netlist_names_every_instance(views):
    layout, top, text = build(*arguments(views))
    assert text.count("\nX") == top.child_instances()
    assert "x1_A x1_Y VDD VSS VNW VPW skb_inv_1" in text


def test_odd_rows_fail(views):
    with pytest.raises(ArrayError, match="even number"):
        build(*arguments(views, rows=3))


def test_missing_cell_fails(views):
    with pytest.raises(ArrayError, match="does not exist"):
        build(*arguments(views, cells=("skb_inv_1", "skb_nor2_1")))
