import math

import klayout.db as db
import pytest

from skbias import ties
from skbias.ties import TieError, measure, report

# a step of 0.5 um may cut a concave corner by 0.41 of it, and the disc is 0.5 % long at most
LONG = 1 / math.cos(math.pi / ties.SIDES)


class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.kit.layer(layer))
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nmos(self, left, bottom, right, top):
        self.box("Activ.drawing", left, bottom, right, top)

    def pmos(self, left, bottom, right, top):
        self.box("Activ.drawing", left, bottom, right, top)
        self.box("pSD.drawing", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def ptie(self, left, bottom, contacted=True):
        self.pmos(left, bottom, left + 0.5, bottom + 0.3)
        if contacted:
            self.box("Cont.drawing", left + 0.17, bottom + 0.07, left + 0.33, bottom + 0.23)

    def ntie(self, left, bottom):
        self.nmos(left, bottom, left + 0.5, bottom + 0.3)
        self.box("Cont.drawing", left + 0.17, bottom + 0.07, left + 0.33, bottom + 0.23)

    def write(self, path):
        self.layout.write(str(path))
        return path


def distances(kit, drawing, tmp_path):
    return {(kind, number): distance for kind, number, _, _, _, distance, _ in
            measure(drawing.write(tmp_path / "case.gds"), kit)}


def close(found, expected):
    return expected - 0.002 <= found <= expected * LONG + 0.002


@pytest.mark.parametrize("kind", ["pwell", "nwell"])
def test_known_distance_along_a_row(kit, tmp_path, kind):
    drawing = Drawing(kit)
    if kind == "pwell":
        drawing.box("nBuLay.drawing", -2, -2, 12, 3)
        drawing.ptie(0, 0)
        drawing.nmos(5.5, 0, 6.0, 0.3)
    else:
        drawing.box("NWell.drawing", -1, -1, 10, 2)
        drawing.ntie(0, 0)
        drawing.pmos(5.5, 0, 6.0, 0.3)
    found = distances(kit, drawing, tmp_path)
    assert list(found) == [(kind, 1)]
    assert close(found[kind, 1], 5.5)


def test_known_distance_on_a_slant(kit, tmp_path):
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 8, 6)
    drawing.ptie(0, 0)
    drawing.nmos(3.5, 3.0, 4.0, 3.3)
    assert close(distances(kit, drawing, tmp_path)["pwell", 1], math.hypot(3.5, 3.0))


def test_path_stays_inside_the_well(kit, tmp_path):
    """An NWell bar from the bottom edge cuts the p-well but for a gap at the top: the way round is 22.07 um,
    against 17.0 in a straight line."""
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", 0, 0, 20, 10)
    drawing.box("NWell.drawing", 9, -1, 10, 8)
    drawing.ptie(1, 1)
    drawing.nmos(18, 1, 18.5, 1.3)
    way = math.hypot(7.5, 6.7) + 1 + math.hypot(8.5, 7.0)
    found = distances(kit, drawing, tmp_path)[("pwell", 1)]
    assert way - 0.41 * 2 * ties.STEP <= found <= way * LONG + 0.002


def test_way_round_longer_than_the_well_box(kit, tmp_path):
    """A U-shaped p-well: from the tie at the end of one arm to the Activ at the end of the other is 77.55 um,
    nearly twice the diagonal of the well's box."""
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -1, -1, 40, 7)
    drawing.box("NWell.drawing", -2, 2, 38, 4)
    drawing.ptie(0, 0)
    drawing.nmos(0, 4.5, 0.5, 4.8)
    way = math.hypot(37.5, 1.7) + 2 + math.hypot(38, 0.8)
    found = distances(kit, drawing, tmp_path)[("pwell", 1)]
    assert way - 0.41 * 2 * ties.STEP <= found <= way * LONG + 0.002


@pytest.mark.parametrize("mirror", [False, True])
def test_larger_row_end_wins_in_both_orders(kit, tmp_path, mirror):
    """Ties at both ends of a row, an Activ 3.0 um from the left tie and one 6.5 um from the right."""
    def x(left, right):
        return (40 - right, 40 - left) if mirror else (left, right)

    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 42, 3)
    for left, right in ((0, 0.5), (39.5, 40)):
        drawing.ptie(x(left, right)[0], 0)
    for left, right in ((3.0, 3.5), (33.0, 33.5)):
        left, right = x(left, right)
        drawing.nmos(left, 0, right, 0.3)
    assert close(distances(kit, drawing, tmp_path)["pwell", 1], 6.5)


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_well_in_both_orders(kit, tmp_path, far_first):
    drawing = Drawing(kit)
    spans = [3.0, 6.0] if far_first else [6.0, 3.0]
    for index, span in enumerate(spans):
        y = index * 20
        drawing.box("nBuLay.drawing", -2, y - 2, 12, y + 3)
        drawing.ptie(0, y)
        drawing.nmos(0.5 + span - 0.5, y, 0.5 + span, y + 0.3)
    rows = measure(drawing.write(tmp_path / "case.gds"), kit)
    assert sorted(round(row[5], 1) for row in rows) == [3.0, 6.0]
    text = report("case.gds", rows)
    worst = [line for line in text.splitlines() if line.startswith("worst N+")]
    assert worst and worst[0].split(": ")[1].startswith("6.0")


def test_tie_of_another_well_does_not_count(kit, tmp_path):
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 4, 3)
    drawing.box("nBuLay.drawing", 8, -2, 14, 3)
    drawing.nmos(0, 0, 0.5, 0.3)
    drawing.ptie(10, 0)
    with pytest.raises(TieError, match="pwell 1 .* no contacted P\\+ tie"):
        measure(drawing.write(tmp_path / "case.gds"), kit)


@pytest.mark.parametrize("tie", ["none", "uncontacted"])
def test_no_tie_that_counts(kit, tmp_path, tie):
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 12, 3)
    if tie == "uncontacted":
        drawing.ptie(0, 0, contacted=False)
    drawing.nmos(5.5, 0, 6.0, 0.3)
    with pytest.raises(TieError, match="no contacted P\\+ tie"):
        measure(drawing.write(tmp_path / "case.gds"), kit)


def test_no_activ(kit, tmp_path):
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 12, 3)
    with pytest.raises(TieError, match="no Activ"):
        measure(drawing.write(tmp_path / "case.gds"), kit)


def test_missing_gds(kit, tmp_path):
    with pytest.raises(TieError, match="does not exist"):
        measure(tmp_path / "missing.gds", kit)
    assert ties.main([str(tmp_path / "missing.gds")]) == 2


def test_garbled_gds(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(TieError, match="cannot read"):
        measure(path, kit)
    assert ties.main([str(path)]) == 2


def test_command_prints_the_worst(kit, tmp_path, capsys):
    drawing = Drawing(kit)
    drawing.box("nBuLay.drawing", -2, -2, 12, 3)
    drawing.ptie(0, 0)
    drawing.nmos(5.5, 0, 6.0, 0.3)
    path = drawing.write(tmp_path / "case.gds")
    assert ties.main([str(path), "--out", str(tmp_path / "ties.txt")]) == 0
    text = capsys.readouterr().out
    assert "worst N+ Activ to a P+ tie of its p-well: 5.5" in text
    assert "worst P+ Activ to an N+ tie of its NWell: none" in text
    assert (tmp_path / "ties.txt").read_text() == text
