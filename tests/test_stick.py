import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skbias import template as templates
from skbias.stick.compile import compile_stick, nm
from skbias.stick.parse import StickError, parse

ROOT = Path(__file__).resolve().parent.parent
INVERTER_STICK = ROOT / "cells/skb_inv_1/skb_inv_1.stick"

# Error cases edit one line of these, so the line numbers below stay fixed
INVERTER = """\
cell skb_inv_1
pmos 1.12 : VDD A Y
nmos 0.74 : VSS A Y
contact A 1 5 <<
wire Y 2:n 2:p
pin A 1<<:4 1<<:6
pin Y 2:4 2:8
"""

NAND2 = """\
cell skb_nand2_1
pmos 1.12 : VDD B Y A VDD
nmos 0.74 : VSS B ~ A Y
contact B 1 5 <<
contact A 3 4 <
wire Y 4:n 4:7 2:7 2:p
pin A 3<:4 3<:6
pin B 1<<:4 1<<:6
pin Y 2:7 4:7
"""

# Two inverters side by side, the right one with strips of their own widths
PAIR = """\
cell case
pmos 1.12 : VDD A Y | @0.80 Y B VDD
nmos 0.74 : VSS A Y | @1.20 Y B VSS
contact A 1 4 <<
contact B 5 6 >>
"""


def edit(text, old, new):
    lines = text.splitlines()
    lines[lines.index(old)] = new
    return "\n".join(lines) + "\n"




def compiled(text, kit, template, path="case.stick"):
    return compile_stick(parse(Path(path), text), kit, template)


def region(shapes, layer):
    result = db.Region()
    for box in shapes.boxes.get(layer, []):
        result.insert(db.Box(*box))
    return result.merged()


def limit(kit, name):
    return nm(kit.rule(name))


def moved_tracks(kit, folder, offset):
    """The template with its Metal2 tracks at another offset."""
    text = templates.TEMPLATE.read_text().replace("offset = 0.24 ", f"offset = {offset} ")
    assert f"offset = {offset} " in text
    path = folder / f"skbias_{offset}.toml"
    path.write_text(text)
    return templates.load(kit, path)


# Parser errors

PARSE_ERRORS = {
    "unknown statement": (INVERTER + "strap A 1 5\n", 8, "unknown statement"),
    "even token count": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A"), 3, "odd count"),
    "bad point": (edit(INVERTER, "wire Y 2:n 2:p", "wire Y 2:n 2:q"), 5, "'2:q' is no point"),
    "diagonal step": (edit(INVERTER, "wire Y 2:n 2:p", "wire Y 2:n 0:6"), 5, "keeps its column or its track"),
    "second cell line": (INVERTER + "cell skb_inv_2\n", 8, "second cell line"),
    "no cell line": (edit(INVERTER, "cell skb_inv_1", ""), 0, "no cell line"),
    "width no number": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0,74 : VSS A Y"), 3, "is no number"),
    "width zero": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0 : VSS A Y"), 3, "above 0"),
    "unequal rows": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A Y A VSS"), 3, "same column count"),
    "bad contact shift": (edit(INVERTER, "contact A 1 5 <<", "contact A 1 5 <>"), 4, "shift '<>'"),
    "shifted Metal2 point": (edit(INVERTER, "pin Y 2:4 2:8", "pin Y 2:5 t2<:5"), 7, "takes no shift"),
    "width mark no number": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0,60 VSS A Y"), 3,
                             "'@0,60' is no number"),
    "width mark zero": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0 VSS A Y"), 3, "above 0"),
    "width mark before ~": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0.60 ~ A Y"), 3,
                            "'@0.60' must stand right before the first diffusion column of a strip"),
    "width mark inside a strip": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A @0.60 Y"), 3,
                                  "first diffusion column of a strip"),
    "width mark before a gate": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS @0.60 A Y"), 3,
                                 "first diffusion column of a strip"),
    "width mark at the row end": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A Y @0.60"), 3,
                                  "first diffusion column of a strip"),
    "two width marks": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0.60 @0.70 VSS A Y"), 3,
                        "'@0.60' must stand"),
    "wire2 of one point": (INVERTER + "wire2 Y 2:5\n", 8, "write 'wire2 NET POINT POINT ...'"),
    "via of two points": (INVERTER + "via Y 2:5 2:6\n", 8, "write 'via NET POINT [h]'"),
    "via with a word other than h": (INVERTER + "via Y 2:5 x\n", 8, "write 'via NET POINT [h]'"),
    "via on no point": (INVERTER + "via Y 2:q\n", 8, "'2:q' is no point"),
}


@pytest.mark.parametrize("text, line, words", PARSE_ERRORS.values(), ids=PARSE_ERRORS.keys())
def test_parse_error(text, line, words):
    path = Path("cells/case/case.stick")
    with pytest.raises(StickError) as caught:
        parse(path, text)
    error = caught.value
    assert (error.path, error.line) == (path, line)
    assert words in error.text
    assert str(error).startswith(f"{path}:{line}: ")


# Compiler errors

COMPILE_ERRORS = {
    "gate without contact": (edit(INVERTER, "contact A 1 5 <<", ""), 3, "has no contact"),
    "strip ends uncontacted": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A ~"), 3,
                               "cannot end on an uncontacted column"),
    "gate contact near strip": (edit(INVERTER, "contact A 1 5 <<", "contact A 1 3 <<"), 4, "within Cnt.e"),
    "pad moved next to gate": (edit(NAND2, "contact A 3 4 <", "contact A 3 4 <<"), 5, "meets the gate of column 1"),
    "no diffusion after gate": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A ."), 3,
                                "no diffusion after it"),
    "no diffusion before gate": (edit(INVERTER, "pmos 1.12 : VDD A Y", "pmos 1.12 : . A Y"), 2,
                                 "no diffusion before it"),
    "Metal2 track outside": (edit(INVERTER, "pin Y 2:4 2:8", "pin Y 2:5 t3:5"), 7, "outside the cell"),
    "width mark off grid": (edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0.743 VSS A Y"), 3,
                            "width 0.743 is off the 5 nm grid"),
    "wide strip near NWell": (edit(PAIR, "nmos 0.74 : VSS A Y | @1.20 Y B VSS", "nmos 0.74 : VSS A Y | @1.50 Y B VSS"),
                              3, "from column 4 comes within nmosi.c"),
    "gate contact near a wide strip": (edit(PAIR, "contact B 5 6 >>", "contact B 5 4 >>"), 5, "within Cnt.e"),
    "via on a pin track": (edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t0:5 1<<:5") + "via A 1<<:5\n", 8,
                           "Metal2 comes within Mn.a/2 + Mn.b of the landing of pin A on Metal2 track 0"),
}


@pytest.mark.parametrize("text", [INVERTER, NAND2, PAIR], ids=["inverter", "nand2", "pair"])
def test_unedited_cases_compile(kit, template, text):
    compiled(text, kit, template)


@pytest.mark.parametrize("text, line, words", COMPILE_ERRORS.values(), ids=COMPILE_ERRORS.keys())
def test_compile_error(kit, template, text, line, words):
    path = Path("cells/case/case.stick")
    with pytest.raises(StickError) as caught:
        compiled(text, kit, template, path)
    error = caught.value
    assert (error.path, error.line) == (path, line)
    assert words in error.text


# Layout limits held by the compiler

def test_step_changing_shift_and_track(kit, template):
    text = edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A 1<<:4 1:6")
    with pytest.raises(StickError):
        compiled(text, kit, template)


def test_width_off_grid(kit, template):
    text = edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.743 : VSS A Y")
    try:
        shapes, _ = compiled(text, kit, template)
    except StickError:
        return
    grid = nm(kit.grid)
    assert all(value % grid == 0 for boxes in shapes.boxes.values() for box in boxes for value in box)


def test_shifted_pads_keep_gat_b(kit, template):
    text = edit(NAND2, "contact B 1 5 <<", "contact B 1 5 >")
    text = edit(text, "pin B 1<<:4 1<<:6", "pin B 1>:5")
    try:
        shapes, _ = compiled(text, kit, template)
    except StickError:
        return
    assert region(shapes, "GatPoly.drawing").space_check(limit(kit, "Gat.b")).is_empty()


def test_wide_nmos_strip_keeps_nmosi_c(kit, template):
    text = edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 1.50 : VSS A Y")
    text = edit(text, "contact A 1 5 <<", "contact A 1 6 <<")
    try:
        shapes, _ = compiled(text, kit, template)
    except StickError:
        return
    nwell = region(shapes, "NWell.drawing")
    activ = region(shapes, "Activ.drawing").outside(nwell)
    assert nwell.separation_check(activ, limit(kit, "nmosi.c")).is_empty()


# Inverter against the kit rules

@pytest.fixture(scope="module")
def inverter(kit, template):
    stick = parse(INVERTER_STICK)
    shapes, compiler = compile_stick(stick, kit, template)
    layers = {name: region(shapes, f"{name}.drawing") for name in ("Activ", "GatPoly", "Cont", "NWell", "nBuLay")}
    layers["boundary"] = region(shapes, "prBoundary.boundary")
    return stick, shapes, layers


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_gate_size(kit, inverter, kind):
    stick, _, layers = inverter
    gates = layers["GatPoly"] & layers["Activ"]
    gates = gates.inside(layers["NWell"]) if kind == "pmos" else gates.outside(layers["NWell"])
    assert gates.count() == 1
    gate = next(gates.each())
    assert gate.is_box()
    assert gate.bbox().width() == limit(kit, "Gat.a")
    assert gate.bbox().height() == nm(stick.rows[kind].width)


def test_contacts_square(kit, inverter):
    _, _, layers = inverter
    size = limit(kit, "Cnt.a")
    contacts = list(layers["Cont"].each())
    assert contacts
    for contact in contacts:
        assert contact.is_box()
        assert (contact.bbox().width(), contact.bbox().height()) == (size, size)


def test_activ_encloses_diffusion_contacts(kit, inverter):
    _, _, layers = inverter
    contacts = layers["Cont"].interacting(layers["Activ"])
    assert contacts.count() >= 4
    assert (contacts - layers["Activ"]).is_empty()
    assert layers["Activ"].enclosing_check(contacts, limit(kit, "Cnt.c")).is_empty()


def test_poly_clears_diffusion_contacts(kit, inverter):
    _, _, layers = inverter
    contacts = layers["Cont"].interacting(layers["Activ"])
    assert (contacts & layers["GatPoly"]).is_empty()
    assert layers["GatPoly"].separation_check(contacts, limit(kit, "Cnt.f")).is_empty()


def test_poly_endcap(kit, inverter):
    _, _, layers = inverter
    endcap = limit(kit, "Gat.c")
    gates = layers["GatPoly"] & layers["Activ"]
    assert gates.count() == 2
    for gate in gates.each():
        reach = db.Region(gate.bbox().enlarged(0, endcap))
        assert (reach - layers["GatPoly"]).is_empty()


def test_nbulay_encloses_nmos_activ(kit, inverter):
    _, _, layers = inverter
    nmos = layers["Activ"].outside(layers["NWell"])
    assert not nmos.is_empty()
    assert (nmos - layers["nBuLay"]).is_empty()
    assert layers["nBuLay"].enclosing_check(nmos, limit(kit, "nmosi.b")).is_empty()


def test_nwell_clears_pwell_activ(kit, inverter):
    _, _, layers = inverter
    activ, nwell = layers["Activ"], layers["NWell"]
    inside, outside = activ.inside(nwell), activ.outside(nwell)
    assert inside.count() + outside.count() == activ.count()
    assert nwell.separation_check(outside, limit(kit, "nmosi.c")).is_empty()


def test_cell_outline(kit, template, inverter):
    _, _, layers = inverter
    outline = layers["boundary"].bbox()
    site = nm(template["site.width"])
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.width() > 0 and outline.width() % site == 0
    assert outline.height() == nm(template["site.tracks"] * kit.routing["Metal1"].pitch)


def test_shapes_on_grid(kit, inverter):
    _, shapes, _ = inverter
    grid = nm(kit.grid)
    for layer, boxes in shapes.boxes.items():
        for box in boxes:
            assert all(value % grid == 0 for value in box), f"{layer} {box}"


def test_pin_at_the_cell_side(kit, tmp_path):
    # Metal2 tracks moved 0.04 um left bring pin A's via landing within half of M1.b of the cell side
    moved = moved_tracks(kit, tmp_path, 0.20)
    with pytest.raises(StickError) as caught:
        compiled(edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t0:5 1<<:5"), kit, moved)
    assert caught.value.line == 6 and "half of M1.b" in caught.value.text
    compiled(edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t0:5 1<<:5"), kit, templates.load(kit))


# Strip widths

def shapes_by_layer(shapes):
    return {layer: region(shapes, layer) for layer in shapes.boxes}, sorted(shapes.texts)


def test_width_mark_of_the_row_width_changes_nothing(kit, template):
    marked = edit(INVERTER, "nmos 0.74 : VSS A Y", "nmos 0.74 : @0.74 VSS A Y")
    marked = edit(marked, "pmos 1.12 : VDD A Y", "pmos 1.12 : @1.12 VDD A Y")
    plain, _ = compiled(INVERTER, kit, template)
    layers, texts = shapes_by_layer(plain)
    marked_layers, marked_texts = shapes_by_layer(compiled(marked, kit, template)[0])
    assert layers.keys() == marked_layers.keys() and texts == marked_texts
    for layer, shapes in layers.items():
        assert (shapes ^ marked_layers[layer]).is_empty(), layer


@pytest.fixture(scope="module")
def pair(kit, template):
    shapes, _ = compiled(PAIR, kit, template)
    return {name: region(shapes, f"{name}.drawing") for name in ("Activ", "GatPoly", "Cont", "NWell")}


@pytest.mark.parametrize("kind, widths", [("nmos", [0.74, 1.20]), ("pmos", [1.12, 0.80])])
def test_strips_take_their_own_widths(pair, kind, widths):
    gates = pair["GatPoly"] & pair["Activ"]
    gates = gates.inside(pair["NWell"]) if kind == "pmos" else gates.outside(pair["NWell"])
    boxes = sorted((gate.bbox() for gate in gates.each()), key=lambda box: box.left)
    assert [box.height() for box in boxes] == [nm(width) for width in widths]


def test_strips_of_their_own_width_keep_the_rules(kit, pair):
    gates = pair["GatPoly"] & pair["Activ"]
    assert gates.count() == 4
    for gate in gates.each():
        reach = db.Region(gate.bbox().enlarged(0, limit(kit, "Gat.c")))
        assert (reach - pair["GatPoly"]).is_empty()
    contacts = pair["Cont"].interacting(pair["Activ"])
    assert (contacts - pair["Activ"]).is_empty()
    assert pair["Activ"].enclosing_check(contacts, limit(kit, "Cnt.c")).is_empty()
    assert pair["GatPoly"].separation_check(contacts, limit(kit, "Cnt.f")).is_empty()


# Metal2 wires and vias

def test_via_and_metal2_wire(kit, template):
    shapes, compiler = compiled(INVERTER + "wire2 Y 2:5 2:8\nvia Y 2:5\n", kit, template)
    via, metal2 = region(shapes, "Via1.drawing"), region(shapes, "Metal2.drawing")
    size = limit(kit, "V1.a")
    assert [(box.width(), box.height()) for box in (piece.bbox() for piece in via.each())] == [(size, size)]
    x, low, high = compiler.x(2), 5 * nm(template.track_pitch), 8 * nm(template.track_pitch)
    half, cover = limit(kit, "Mn.a") // 2, size // 2 + limit(kit, "V1.c1")
    wire = db.Region(db.Box(x - half, low - half, x + half, high + half))
    landing = db.Region(db.Box(x - cover, low - half, x + cover, low + half))
    assert (metal2 ^ (wire + landing)).is_empty()


@pytest.mark.parametrize("line, across", [("via Y 1:7", False), ("via Y 1:7 h", True)], ids=["default", "h"])
def test_via_landings(kit, template, line, across):
    shapes, _ = compiled(INVERTER + line + "\n", kit, template)
    via = region(shapes, "Via1.drawing")
    size = limit(kit, "V1.a")
    side, end = size + 2 * limit(kit, "V1.c"), size + 2 * limit(kit, "V1.c1")
    expected = {"Metal1": (end, side) if across else (side, end), "Metal2": (end, limit(kit, "Mn.a"))}
    for layer, (width, height) in expected.items():
        landing = region(shapes, f"{layer}.drawing").interacting(via).bbox()
        assert (landing.width(), landing.height(), landing.center()) == (width, height, via.bbox().center()), layer


# Each case is on its limit at the first offset and 5 nm past it at the second
@pytest.mark.parametrize("line, within, beyond", [
    ("wire2 A t0:4 t0:6", 0.205, 0.200),
    ("via A t0:5", 0.25, 0.245),
], ids=["wire2", "via"])
def test_metal2_at_the_cell_side(kit, tmp_path, line, within, beyond):
    shapes, _ = compiled(INVERTER + line + "\n", kit, moved_tracks(kit, tmp_path, within))
    assert region(shapes, "Metal2.drawing").bbox().left == -(-limit(kit, "Mn.b") // 2)
    with pytest.raises(StickError) as caught:
        compiled(INVERTER + line + "\n", kit, moved_tracks(kit, tmp_path, beyond))
    assert caught.value.line == 8 and "half of Mn.b to the cell side" in caught.value.text


@pytest.mark.parametrize("line, within, beyond", [
    ("wire2 Y 2>:4 2>:8", 0.20, 0.205),
    ("via Y 2>:6", 0.155, 0.16),
], ids=["wire2", "via"])
def test_metal2_clears_the_pin_tracks(kit, tmp_path, line, within, beyond):
    text = edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t1:5 1:5") + line + "\n"
    moved = moved_tracks(kit, tmp_path, within)
    shapes, _ = compiled(text, kit, moved)
    track = nm(moved["metal2.offset"]) + nm(moved["metal2.pitch"])
    metal2 = region(shapes, "Metal2.drawing")
    assert metal2.bbox().left - track == limit(kit, "Mn.a") // 2 + limit(kit, "Mn.b")
    with pytest.raises(StickError) as caught:
        compiled(text, kit, moved_tracks(kit, tmp_path, beyond))
    assert caught.value.line == 8
    assert "within Mn.a/2 + Mn.b of the landing of pin A on Metal2 track 1" in caught.value.text


# Stick points sit on 0.42 um tracks and never put a Metal2 edge 0.355 um from a landing,
# so we place the box in the compiler ourselves
def test_metal2_clears_the_landing_along_the_track(kit, template):
    _, compiler = compiled(edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t0:5 1<<:5"), kit, template)
    x, y, width = nm(template["metal2.offset"]), 5 * nm(template.track_pitch), limit(kit, "Mn.a")
    bottom = y + limit(kit, "V1.a") // 2 + limit(kit, "V1.c1") + limit(kit, "Mn.b")
    compiler.metal2 = [((x - width // 2, bottom, x + width // 2, bottom + width), 8)]
    compiler.pin_tracks()
    compiler.metal2 = [((x - width // 2, bottom - 5, x + width // 2, bottom + width), 8)]
    with pytest.raises(StickError) as caught:
        compiler.pin_tracks()
    assert caught.value.line == 8 and "within Mn.a/2 + Mn.b of the landing of pin A" in caught.value.text


@pytest.mark.parametrize("first, second", [("t0:8 t2:8", "t0:3 t2:3"), ("t0:3 t2:3", "t0:8 t2:8")],
                         ids=["above first", "below first"])
def test_metal2_crosses_a_pin_track_on_one_side(kit, template, first, second):
    text = edit(INVERTER, "pin A 1<<:4 1<<:6", "pin A t0:5 1<<:5") + f"wire2 N {first}\n"
    compiled(text, kit, template)
    with pytest.raises(StickError) as caught:
        compiled(text + f"wire2 N {second}\n", kit, template)
    assert caught.value.line == 9
    assert "Metal2 crosses Metal2 track 0 both above and below the landing of pin A" in caught.value.text


# Command line

def run_command(*args):
    return subprocess.run([sys.executable, "-m", "skbias.stick", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


@pytest.mark.parametrize("old, new, line", [
    ("nmos 0.74 : VSS A Y", "nmos 0.74 : VSS A", 3),
    ("contact A 1 5 <<", "contact A 1 3 <<", 4),
], ids=["parse", "compile"])
def test_command_reports_line(tmp_path, old, new, line):
    path = tmp_path / "skb_inv_1.stick"
    path.write_text(edit(INVERTER, old, new))
    result = run_command(path, "--out", tmp_path / "gds")
    assert result.returncode != 0
    assert f"{path}:{line}:" in result.stderr
    assert not (tmp_path / "gds" / "skb_inv_1.gds").exists()


def test_command_writes_gds(kit, tmp_path):
    result = run_command(INVERTER_STICK, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "skb_inv_1.gds"))
    assert layout.top_cell().name == "skb_inv_1"
    activ = layout.find_layer(*kit.layer("Activ.drawing"))
    assert activ is not None
    assert not layout.top_cell().shapes(activ).is_empty()


# Pins reach Metal2

@pytest.mark.parametrize("name", ["skb_inv_1", "skb_nand2_1", "skb_decpff_1"])
def test_every_pin_takes_a_via_on_a_metal2_track(kit, template, name):
    path = ROOT / "cells" / name / f"{name}.stick"
    shapes, compiler = compile_stick(parse(path), kit, template)
    via, side, end = limit(kit, "V1.a"), limit(kit, "V1.c"), limit(kit, "V1.c1")
    pitch, offset = nm(template["metal2.pitch"]), nm(template["metal2.offset"])
    tracks = range(offset, compiler.width, pitch)
    pins = shapes.boxes["Metal1.pin"]
    for layer, net, x, y in shapes.texts:
        if layer != "Metal1.text" or net in ("VDD", "VSS", "VPW", "VNW"):
            continue
        boxes = [box for box in pins if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        landings = [track for box in boxes for track in tracks
                    if box[0] <= track - via // 2 - end and track + via // 2 + end <= box[2]
                    and box[3] - box[1] >= via + 2 * side]
        assert landings, f"pin {net} of {name} takes no Via1 on a Metal2 track"


# Endcap

ENDCAP = "cell case\nsites {sites}\n\nwall\ntap VPW\ntap VNW\n"


def test_endcap_tie_keeps_the_isolated_pwell_rules(kit, template):
    shapes, compiler = compiled(ENDCAP.format(sites=3), kit, template)
    activ, nwell, nbulay = (region(shapes, layer) for layer in ("Activ.drawing", "NWell.drawing", "nBuLay.drawing"))
    tie = activ & db.Region(db.Box(0, 0, compiler.width, nm(template["wells.nwell_y"])))
    assert tie.count() == 1
    assert tie.area() >= nm(kit.rule("Act.d") * 1000)
    assert (tie & nwell).is_empty()
    # the wall stands exactly nmosi.c from the tie
    assert tie.separation_check(nwell, limit(kit, "nmosi.c")).count() == 0
    assert tie.separation_check(nwell, limit(kit, "nmosi.c") + 1).count() > 0
    assert (tie.sized(limit(kit, "nmosi.b")) - nbulay).is_empty()
    # past the outer side nBuLay stays under the wall; below the VSS edge the partner row's wall covers it
    outside = db.Region(db.Box(-10000, 0, 0, nm(template.height)))
    assert ((nbulay & outside) - nwell).is_empty()
    assert not (nbulay & outside).is_empty()
    ring = (nwell & nbulay) & db.Region(db.Box(-10000, 0, compiler.width, nm(template["wells.nwell_y"])))
    assert ring.bbox().width() >= limit(kit, "nmosi.d")


def test_endcap_tie_is_contacted_and_in_psd(kit, template):
    shapes, compiler = compiled(ENDCAP.format(sites=3), kit, template)
    activ, psd, contacts = (region(shapes, layer) for layer in ("Activ.drawing", "pSD.drawing", "Cont.drawing"))
    tie = activ & db.Region(db.Box(0, 0, compiler.width, nm(template["wells.nwell_y"])))
    assert not contacts.interacting(tie).is_empty()
    assert (tie.sized(limit(kit, "pSD.c1")) - psd).is_empty()


def test_endcap_too_narrow_for_its_tie(kit, template):
    with pytest.raises(StickError, match="too narrow for an NWell wall with a P\\+ tie"):
        compiled(ENDCAP.format(sites=2), kit, template)


def test_endcap_without_tie_keeps_its_wall(kit, template):
    shapes, compiler = compiled("cell case\nsites 2\n\nwall\n", kit, template)
    nwell = region(shapes, "NWell.drawing")
    wall = nwell & db.Region(db.Box(-10000, 0, compiler.width, nm(template["wells.nwell_y"])))
    assert wall.bbox().right == compiler.width - compiler.rules.wall_inset
    assert region(shapes, "nBuLay.drawing").bbox().left == 0
