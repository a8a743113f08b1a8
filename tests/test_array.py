from itertools import product
from pathlib import Path

import klayout.db as db
import pytest

from skbias.array import ArrayError, build, pair_walk
from skbias.stick.compile import compile_stick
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


def test_taps_stand_within_the_tap_distance(views):
    layout, top, _ = build(*arguments(views))
    distance = round(10.0 / layout.dbu)
    for row in rows_of(layout, top, views[0]):
        taps = [box for instance, box in row if instance.cell.name == "skb_biastap"]
        for instance, box in row:
            if instance.cell.name in ("skb_inv_1", "skb_nand2_1"):
                reach = min(box.right - tap.right if box.left >= tap.right else tap.left - box.left for tap in taps)
                assert reach <= distance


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
