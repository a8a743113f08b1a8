# Small abutment arrays for the deck cases, laid out from cells compiled out of their stick files

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from skbias.array import cell_widths, label_rails, place, read_cells
from skbias.check import RULES
from skbias.stick.compile import compile_stick
from skbias.stick.parse import parse

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "decks" / "libraries" / "skbias.toml"

INV, NAND, TAP, ENDCAP, FILL = "skb_inv_1", "skb_nand2_1", "skb_biastap", "skb_endcap", "skb_fill_1"
CELLS = [INV, NAND, TAP, ENDCAP, FILL]

# A tap wide enough for several contacts on each bias line; the library's own tap holds one.
WIDE_TAP = "skb_biastap_4"
STICKS = {WIDE_TAP: f"cell {WIDE_TAP}\nsites 4\ntap VPW\ntap VNW\n"}


def mirrored(name):
    return (name, True)


def substitute(rows, indexes, old, new):
    """Rows with every old cell of the given rows replaced by new, one cell name or a list of them."""
    new = new if isinstance(new, list) else [new]
    return [sum(([cell] if index not in indexes or cell != old else new for cell in row), [])
            for index, row in enumerate(rows)]


class Cells:
    """The library cells and the test-only sticks, compiled once into one folder."""

    def __init__(self, kit, template, folder):
        self.kit, self.template, self.folder = kit, template, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        sticks = [parse(ROOT / "cells" / name / f"{name}.stick") for name in CELLS]
        sticks += [parse(Path(f"{name}.stick"), text) for name, text in STICKS.items()]
        for stick in sticks:
            shapes, _ = compile_stick(stick, kit, template)
            shapes.write(stick.name, self.folder / f"{stick.name}.gds")
        self.names = [stick.name for stick in sticks]
        layout = read_cells(self.folder, self.names)
        self.widths = {name: width * layout.dbu for name, width in cell_widths(layout, kit, self.names).items()}

    def fill_for(self, name):
        """Fill cells as wide as a cell."""
        count = round(self.widths[name] / self.widths[FILL])
        assert abs(count * self.widths[FILL] - self.widths[name]) < 1e-6
        return [FILL] * count

    def array(self, rows=None):
        array = Array(self)
        if rows is not None:
            array.place(rows)
        return array


class Array:
    """One case layout: its own copy of the cells, variants of them, and the rows placed from them."""

    def __init__(self, cells, name="case"):
        self.kit, self.template = cells.kit, cells.template
        self.layout = read_cells(cells.folder, cells.names)
        self.dbu = self.layout.dbu
        self.top = self.layout.create_cell(name)
        self.height = cells.template.height
        self.pitch = cells.template.track_pitch
        self.nwell_y = cells.template["wells.nwell_y"]
        self.endcap = ENDCAP

    def layer(self, name):
        return self.layout.layer(*self.kit.layer(name))

    def cell(self, name):
        return self.layout.cell(name)

    def place(self, rows):
        rows = [[(cell, False) if isinstance(cell, str) else cell for cell in row] for row in rows]
        place(self.layout, self.top, self.kit, self.template, rows, self.endcap, FILL)
        label_rails(self.layout, self.top, self.kit, self.template, len(rows), round(self.height / self.dbu))
        return self

    # cell variants and edits
    def variant(self, base, name):
        cell = self.layout.create_cell(name)
        cell.copy_tree(self.cell(base))
        return cell

    def untie_endcaps(self):
        """Rows placed from here on end in endcaps without their P+ tie, so that a band's bias taps are its
        only ties to VPW."""
        variant = self.variant(ENDCAP, "skb_endcap_no_ptie")
        band = db.DBox(-self.height, -self.height, self.height, self.nwell_y)
        for layer in ("Activ.drawing", "Cont.drawing", "pSD.drawing"):
            self.cut(variant, layer, band)
        self.endcap = variant.name
        return self

    def cut(self, cell, layer, box=None):
        """Removes a box (um) from the polygons of a layer, or all of them; texts on the layer stay."""
        shapes = cell.shapes(self.layer(layer))
        kept = db.Region() if box is None else db.Region(shapes) - db.Region(box.to_itype(self.dbu))
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)

    def draw(self, cell, layer, box):
        cell.shapes(self.layer(layer)).insert(box)

    def region(self, cell, layer):
        return db.Region(cell.shapes(self.layer(layer)))

    def um(self, region):
        return [polygon.to_dtype(self.dbu) for polygon in region.each()]

    def flatten(self, layer):
        """Moves a layer out of every cell into the top cell, merged, so that it can be cut under one instance."""
        index = self.layer(layer)
        region = db.Region(self.top.begin_shapes_rec(index)).merged()
        for cell in self.layout.each_cell():
            cell.shapes(index).clear()
        self.top.shapes(index).insert(region)

    def swap(self, row, position, name):
        self.instances(row)[position][0].cell_index = self.cell(name).cell_index()

    def remove_labels(self, row, net):
        """Removes the top-level labels of a net from one row."""
        text = self.top.shapes(self.layer("Metal1.text"))
        low, high = sorted((self.y(row, 0), self.y(row, self.height)))
        for shape in list(text.each(db.Shapes.STexts)):
            if shape.text_string == net and low <= shape.text_dpos.y <= high:
                text.erase(shape)

    # where things are, in um
    def y(self, row, local):
        """The array y of a height inside a row, measured from the row's VSS edge."""
        if row % 2 == 0:
            return (row + 1) * self.height - local
        return row * self.height + local

    def instances(self, row):
        """(instance, outline) of one row, left to right."""
        boundary = self.layer("prBoundary.boundary")
        bottom = min(self.y(row, 0), self.y(row, self.height))
        found = []
        for instance in self.top.each_inst():
            box = instance.cell.dbbox_per_layer(boundary).transformed(instance.dcplx_trans)
            if abs(box.bottom - bottom) < self.dbu:
                found.append((instance, box))
        return sorted(found, key=lambda item: item[1].left)

    def outline(self, row, position):
        return self.instances(row)[position][1]

    def band(self, index):
        """The hole of a p-well band, which takes the NMOS halves of the two rows around one VSS rail."""
        extent = self.top.dbbox()
        bottom, top = self.y(2 * index, self.nwell_y), self.y(2 * index + 1, self.nwell_y)
        return db.DBox(extent.left, bottom, extent.right, top)


@dataclass
class Case:
    layout: db.Layout
    top: db.Cell
    findings: dict = field(default_factory=dict)    # rule: number of findings, for each rule to run
    where: dict = field(default_factory=dict)       # rule: box (um) holding that rule's one finding
    says: dict = field(default_factory=dict)        # rule: text in that finding's message
    counts: dict = field(default_factory=dict)      # rule: what it must have judged, as in its counts
    cannot_run: tuple = ()                          # rules that must end in exit status 2
    refused: str = ""                               # the driver refuses the input with this error
    area: float = None                              # um2 of the hole the ring finding reports without nBuLay

    @property
    def rules(self):
        return [rule for rule in RULES if rule in self.findings or rule in self.cannot_run] or list(RULES)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        if self.top is not None:
            options.select_cell(self.top.cell_index())
        self.layout.write(str(path), options)
        return path


def expect(array, **kwargs):
    return Case(array.layout, array.top, **kwargs)
