"""Cell abstracts from the compiled GDS: python -m skbias.lef NAME ... --gds build/gds --spice spice --out build/lef"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import kit as kits
from . import spice
from . import template as templates

HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
USES = {"VDD": "POWER", "VNW": "POWER", "VSS": "GROUND", "VPW": "GROUND"}
RAILS = {"VDD", "VSS"}
# obstructions above Metal1, bottom up as the kit's own cells list them
UPPER = ["Via1", "Metal2"]

# OpenROAD's tapcell takes the endcap master by name for both row ends and mirrors it on the right; its
# LEF reader refuses a bare CLASS ENDCAP and reads ENDCAP PRE as an endcap master.
CLASSES = {"skb_biastap": "CORE WELLTAP", "skb_endcap": "ENDCAP PRE", "skb_fill": "CORE SPACER"}


class LefError(Exception):
    pass


def macro_class(name):
    for key, value in CLASSES.items():
        if name == key or name.startswith(key + "_"):
            return value
    return "CORE"


def um(value):
    return f"{value / 1000:.3f}"


def read_ports(path, name):
    """[(port, I/O/B)] in the order of the .subckt line, directions from *.PININFO."""
    try:
        netlist = spice.read(path, name)
    except spice.SpiceError as error:
        raise LefError(str(error)) from None
    return [(port, netlist.directions[port]) for port in netlist.ports]


def boxes(region, where, layer="Metal1"):
    """Sorted (left, bottom, right, top) in dbu of a Manhattan region."""
    found = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not piece.is_box():
            raise LefError(f"{where}: {layer} at {piece.bbox().to_dtype(0.001)} is not Manhattan")
        box = piece.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return sorted(found)


def read_cell(path, name, ports, kit):
    """(boundary box, {port: pin boxes}, {layer: obstruction boxes}): pins on Metal1, obstructions on Metal1 and
    on every layer above it that the cell draws."""
    path = Path(path)
    where = f"{path}: {name}"
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{path}: no cell {name}")

    # Merge at once: a region read from a layout is empty once the layout is gone.
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()

    # Outline
    boundary = region("prBoundary.boundary")
    if boundary.is_empty():
        raise LefError(f"{where}: no prBoundary.boundary shape")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{where}: the prBoundary box {outline.to_dtype(0.001)} does not start at 0 0")

    # Labels onto the merged pin shapes
    drawing = region("Metal1.drawing")
    shapes = list(region("Metal1.pin").each())
    owners = [set() for _ in shapes]
    labelled = set()
    texts = cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1.text")))
    while not texts.at_end():
        if texts.shape().is_text():
            text = texts.shape().text.transformed(texts.trans())
            net, point = text.string, db.Point(text.x, text.y)
            if net not in ports:
                raise LefError(f"{where}: label {net} is no port of the netlist")
            hits = [index for index, shape in enumerate(shapes) if shape.inside(point)]
            if not hits:
                raise LefError(f"{where}: the label of pin {net} at {point.to_dtype(0.001)} is on no Metal1.pin shape")
            for index in hits:
                owners[index].add(net)
            labelled.add(net)
        texts.next()
    for port in ports:
        if port not in labelled:
            raise LefError(f"{where}: pin {port} of the netlist has no Metal1.text label in the layout")
    for shape, nets in zip(shapes, owners):
        if len(nets) != 1:
            what = "no label" if not nets else f"the labels of {' and '.join(sorted(nets))}"
            raise LefError(f"{where}: the Metal1.pin shape at {shape.bbox().to_dtype(0.001)} carries {what}")

    # Pins and what is left
    pins, covered = {}, db.Region()
    for port in ports:
        pin = db.Region([shape for shape, nets in zip(shapes, owners) if port in nets]).merged()
        if not (pin - drawing).is_empty():
            raise LefError(f"{where}: the Metal1.pin shape of pin {port} reaches past Metal1.drawing")
        pins[port] = boxes(pin, where)
        covered += pin
    obstructions = {"Metal1": boxes(drawing - covered, where)}
    for layer in UPPER:
        obstructions[layer] = boxes(region(f"{layer}.drawing"), where, layer)
    return outline, pins, obstructions


def rects(boxes, indent):
    return [f"{indent}RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;" for left, bottom, right, top in boxes]


def macro(name, gds, spice, kit, site):
    ports = read_ports(spice, name)
    outline, pins, obstructions = read_cell(gds, name, [port for port, _ in ports], kit)
    layer = "Metal1"
    lines = [f"# {name}: generated by skbias/lef.py from {name}.gds, do not edit", *HEADER, "",
             f"MACRO {name}",
             f"  CLASS {macro_class(name)} ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for port, kind in ports:
        lines += [f"  PIN {port}",
                  f"    DIRECTION {DIRECTIONS[kind]} ;",
                  f"    USE {USES.get(port, 'SIGNAL')} ;"]
        if port in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;", *rects(pins[port], "        "), "    END", f"  END {port}"]
    drawn = [(drawn_layer, found) for drawn_layer, found in obstructions.items() if found]
    if drawn:
        lines.append("  OBS")
        for drawn_layer, found in drawn:
            lines += [f"    LAYER {drawn_layer} ;", *rects(found, "      ")]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site(template):
    name = template["site.name"]
    lines = ["# generated by skbias/lef.py from template/skbias.toml, do not edit", *HEADER, "",
             f"SITE {name}",
             "  CLASS CORE ;",
             "  SYMMETRY Y ;",
             f"  SIZE {template['site.width']:.3f} BY {template.height:.3f} ;",
             f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.lef")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--spice", type=Path, default=Path("spice"))
    parser.add_argument("--out", type=Path, default=Path("build/lef"))
    parser.add_argument("--site", action="store_true", help="also write the site LEF")
    parser.add_argument("--kit", default=kits.DEFAULT_KIT)
    args = parser.parse_args(argv)
    if not args.cells and not args.site:
        parser.error("name a cell, or give --site")
    loaded = templates.load_for_command(args.kit)
    if loaded is None:
        return 2
    kit, template = loaded
    args.out.mkdir(parents=True, exist_ok=True)

    if args.site:
        (args.out / f"{template['site.name']}.lef").write_text(site(template))
    failed = 0
    for name in args.cells:
        target = args.out / f"{name}.lef"
        try:
            text = macro(name, args.gds / f"{name}.gds", args.spice / f"{name}.spice", kit, template["site.name"])
        except LefError as error:
            print(f"error: {error}", file=sys.stderr)
            # A stale abstract of a cell that no longer passes would go on to the flow unnoticed.
            target.unlink(missing_ok=True)
            failed += 1
            continue
        target.write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
