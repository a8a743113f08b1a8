"""Stick diagram to GDS on the library template. Every coordinate comes from the kit's rules and the template."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from .parse import StickError

RAIL = {"nmos": "VSS", "pmos": "VDD"}


def nm(value):
    return int(round(value * 1000))


@dataclass
class Rules:
    """Kit rules and template numbers in nm, with the few derived spacings the compiler uses."""

    kit: object
    template: object
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        rule, tpl = self.kit.rule, self.template
        names = ["Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Act.d",
                 "M1.b", "M1.c1", "NW.a", "NW.b", "NW.c", "nmosi.b", "nmosi.c", "nmosi.d", "pSD.a", "pSD.c",
                 "pSD.c1", "pSD.d1", "pSD.k", "V1.a", "V1.c", "V1.c1", "Mn.a", "Mn.b"]
        self.values = {name: nm(rule(name)) for name in names}
        self.grid = nm(self.kit.grid)
        self.site = nm(tpl["site.width"])
        self.height = nm(tpl.height)
        self.pitch = nm(tpl.track_pitch)
        self.rail = nm(tpl["rails.width"])
        self.bias = nm(tpl["bias.width"])
        self.wire = nm(tpl["signal.wire_width"])
        self.pin = nm(tpl["signal.pin_width"])
        self.activ_edge = nm(tpl["edge.activ"])
        self.psd_edge = nm(tpl["edge.psd"])
        self.activ_side = nm(tpl["edge.activ_side"])
        self.nwell_y = nm(tpl["wells.nwell_y"])
        self.psd_y = nm(tpl["wells.psd_y"])
        self.nbulay_reach = nm(tpl["wells.nbulay_reach"])
        self.nwell_side = nm(tpl["wells.nwell_side"])
        self.metal2_pitch = nm(tpl["metal2.pitch"])
        self.metal2_offset = nm(tpl["metal2.offset"])
        self.vpw_track = tpl["bias.vpw_track"]
        self.vnw_track = tpl["bias.vnw_track"]
        self.first_track = tpl["signal.first_track"]
        self.last_track = tpl["signal.last_track"]

    def __getitem__(self, name):
        return self.values[name]

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid

    def track(self, number):
        return number * self.pitch

    # Contact column: a contact with its Activ enclosure
    @property
    def diffusion_half(self):
        return self["Cnt.a"] // 2 + self["Cnt.c"]

    @property
    def via_cover(self):
        """Half a Via1 with its end enclosure V1.c1, as far as a landing reaches along its length."""
        return self["V1.a"] // 2 + self["V1.c1"]

    @property
    def half_pitch(self):
        """Gate to contact column, so a contacted gate pitch of twice this."""
        return self.up(self["Gat.a"] // 2 + self["Cnt.f"] + self["Cnt.a"] // 2)

    @property
    def contact_shift(self):
        """How far a gate contact may move off its gate before its poly pad meets the next gate (Gat.b)."""
        pad = self["Cnt.a"] // 2 + self["Cnt.d"]
        return self.down(2 * self.half_pitch - self["Gat.a"] // 2 - self["Gat.b"] - pad)

    @property
    def psd_band(self):
        """Bottom of the pSD band of cells with no PMOS: pSD.d1 above the N+ tap under the VNW line."""
        return self.track(self.vnw_track) + self.diffusion_half + self["pSD.d1"]

    @property
    def wall_inset(self):
        """Endcap wall to its inner side: NW.b/2 from the next wall, nmosi.c from a neighbour's NMOS Activ."""
        return self.up(max(-(-self["NW.b"] // 2), self["nmosi.c"] - self.activ_side))

    @property
    def vpw(self):
        y = self.track(self.vpw_track)
        return y - self.bias // 2, y + self.bias // 2

    @property
    def vnw(self):
        y = self.track(self.vnw_track)
        return y - self.bias // 2, y + self.bias // 2

    def rail_contact(self, kind):
        """(pad bottom, contact bottom, contact top, pad top) of the rail contacts of a strip."""
        contact, cover = self["Cnt.a"], self["Cnt.c"]
        if kind == "nmos":
            bottom = self.activ_edge
        else:
            bottom = self.height - self.psd_edge - self["pSD.c"] - 2 * cover - contact
        return bottom, bottom + cover, bottom + cover + contact, bottom + 2 * cover + contact

    def strip(self, kind, width):
        """(bottom, top) of a strip: as near its rail as its rail contacts and its bias line allow."""
        pad = self.rail_contact(kind)
        clear = self["M1.b"] + self["M1.c1"]
        if kind == "nmos":
            bottom = max(pad[3] + self["Gat.d"] + self["Gat.c"],
                         self.vpw[1] + clear + self["Cnt.a"] + self["Cnt.c"] - width)
            return bottom, bottom + width
        top = min(pad[0] - self["Gat.d"] - self["Gat.c"],
                  self.vnw[0] - clear - self["Cnt.a"] - self["Cnt.c"] + width)
        return top - width, top

    def contact_span(self, kind, strip):
        """Where contacts of a strip may sit: inside its Activ, with their Metal1 clear of the bias line."""
        clear = self["M1.b"] + self["M1.c1"]
        low, high = strip[0] + self["Cnt.c"], strip[1] - self["Cnt.c"]
        if kind == "nmos":
            low = max(low, self.vpw[1] + clear)
        else:
            high = min(high, self.vnw[0] - clear)
        return low, high

    def spread(self, low, high):
        """Bottoms of as many contacts as fit between low and high, centred."""
        size, space = self["Cnt.a"], self["Cnt.b"]
        count = (high - low + space) // (size + space)
        if count < 1:
            return []
        used = count * size + (count - 1) * space
        start = low + self.down((high - low - used) // 2)
        return [start + index * (size + space) for index in range(count)]


class Shapes:
    def __init__(self, kit):
        self.kit = kit
        self.boxes = {}
        self.texts = []

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.boxes.setdefault(layer, []).append((left, bottom, right, top))

    def text(self, layer, name, x, y):
        self.texts.append((layer, name, x, y))

    def write(self, name, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, boxes in self.boxes.items():
            index = layout.layer(*self.kit.layer(layer))
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            top.shapes(index).insert(region.merged())
        for layer, text, x, y in self.texts:
            index = layout.layer(*self.kit.layer(layer))
            top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        layout.write(str(path))
        return layout


class Compiler:
    def __init__(self, stick, kit, template):
        self.stick = stick
        self.rules = Rules(kit, template)
        self.shapes = Shapes(kit)
        self.strips = {}         # by kind, then (bottom, top) by column
        self.bars = {}
        self.landings = []
        self.metal2 = []
        self.tie = None          # (left, right) of an endcap's P+ tie

    def fail(self, line, text):
        raise StickError(self.stick.path, line, text)

    def run(self):
        r, stick = self.rules, self.stick
        columns = stick.columns
        span = (columns - 1) * r.half_pitch if columns else 0
        needed = span + 2 * (r.activ_side + r.diffusion_half) if columns else 0
        self.sites = max(stick.sites, math.ceil(needed / r.site), 1)
        self.width = self.sites * r.site
        self.x0 = r.down((self.width - span) // 2)
        if stick.taps and stick.rows:
            self.fail(stick.taps[0][1], "a tap goes in a cell of its own, with no transistor rows")
        self.tie = self.wall_tie() if stick.wall and any(net == "VPW" for net, _ in stick.taps) else None
        for kind, row in stick.rows.items():
            self.strips[kind] = self.place_strips(kind, row)
        self.frame()
        for kind, row in stick.rows.items():
            self.diffusion(kind, row)
        self.gates()
        for wire in stick.wires:
            self.wire(wire, r.wire, "Metal1.drawing")
        for pin in stick.pins:
            self.pin(pin)
        for wire in stick.wires2:
            self.wire(wire, r["Mn.a"], "Metal2.drawing")
        for via in stick.vias:
            self.via(via)
        self.landings = [(point.column, self.point(point)[1], pin.net)
                         for pin in stick.pins for point in pin.points if point.metal2]
        self.pin_tracks()
        for name, line in stick.taps:
            self.tap(name, line)
        if stick.wall:
            self.wall(stick.wall)
        return self.shapes

    def place_strips(self, kind, row):
        """(bottom, top) of the strip at each of its diffusion and gate columns, placed for its own width."""
        r = self.rules
        for width in (row.width, *row.widths.values()):
            if nm(width) % r.grid:
                self.fail(row.line, f"width {width} is off the {r.grid} nm grid")
        spans = {}
        for index in range(0, len(row.tokens), 2):
            if row.tokens[index] == ".":
                continue
            span = spans.get(index - 1)
            if span is None:
                span = r.strip(kind, nm(row.strip_width(index)))
                if kind == "nmos" and span[1] + r["nmosi.c"] > r.nwell_y:
                    self.fail(row.line, f"the nmos strip from column {index} comes within nmosi.c of the NWell edge")
                if kind == "pmos" and span[0] - r["NW.c"] < r.nwell_y:
                    self.fail(row.line, f"the pmos strip from column {index} is not enclosed by NWell by NW.c")
            spans[index] = span
            if index + 1 < len(row.tokens) and row.tokens[index + 1] not in (".", "|"):
                spans[index + 1] = span
        return spans

    def x(self, column, shift=0):
        step = self.rules.half_pitch if abs(shift) == 2 else self.rules.contact_shift
        return self.x0 + column * self.rules.half_pitch + (shift // abs(shift) * step if shift else 0)

    # Rails, bias lines, wells, implants, labels
    def frame(self):
        r, s, width, height = self.rules, self.shapes, self.width, self.rules.height
        s.box("prBoundary.boundary", 0, 0, width, height)
        for net, y in (("VSS", 0), ("VDD", height)):
            box = (0, y - r.rail // 2, width, y + r.rail // 2)
            s.box("Metal1.drawing", *box)
            s.box("Metal1.pin", *box)
            s.text("Metal1.text", net, width // 2, y)
        for net, (bottom, top) in (("VPW", r.vpw), ("VNW", r.vnw)):
            s.box("Metal1.drawing", 0, bottom, width, top)
            s.box("Metal1.pin", 0, bottom, width, top)
            s.text("Metal1.text", net, width // 2, (bottom + top) // 2)
        above = r.up(max(r["NW.c"] - (height - r.rail_contact("pmos")[3]), 0))
        s.box("NWell.drawing", -r.nwell_side, r.nwell_y, width + r.nwell_side, height + above)
        reach = r.nbulay_reach
        # an endcap's nBuLay stops under its NWell wall: at its outer side, or nmosi.b short of its P+ tie
        if self.stick.wall:
            left = self.tie[0] - r["nmosi.b"] if self.tie else 0
        else:
            left = -(reach - r.activ_side)
        s.box("nBuLay.drawing", left, -(reach - r.activ_edge), width + reach - r.activ_side, height)

        # Every cell carries pSD along its VDD edge, so that the band runs unbroken along the row and merges
        # with the mirrored row's. Kept inside the edge on both rows it would break pSD.b, and where a cell
        # with pSD met one without across the rail the two would touch at a corner.
        bottom = r.psd_y if "pmos" in self.stick.rows else r.psd_band
        s.box("pSD.drawing", 0, bottom, width, height)
        # in an endcap the p-well is the strip beside the wall
        label_x = (width + self.wall_edge()) // 2 if self.stick.wall else width // 2
        s.text("Substrate.text", "VPW", label_x, r.nwell_y - r.pitch // 2)
        s.text("NWell.drawing", "VNW", width // 2, r.nwell_y + r.pitch // 2)

    def diffusion(self, kind, row):
        r, s = self.rules, self.shapes
        tokens = row.tokens
        start = None
        for index in range(0, len(tokens) + 1, 2):
            token = tokens[index] if index < len(tokens) else "."
            gate_after = tokens[index + 1] if index + 1 < len(tokens) else "."
            gate_before = tokens[index - 1] if index > 0 else "."
            if token == ".":
                if gate_before not in (".", "|"):
                    self.fail(row.line, f"gate {gate_before} in column {index - 1} has no diffusion after it")
                if gate_after not in (".", "|"):
                    self.fail(row.line, f"gate {gate_after} in column {index + 1} has no diffusion before it")
                continue
            if start is None:
                start = index
                if token == "~":
                    self.fail(row.line, f"a strip cannot start on an uncontacted column ({index})")
            ends = gate_after in (".", "|") or index + 2 >= len(tokens)
            if ends and token == "~":
                self.fail(row.line, f"a strip cannot end on an uncontacted column ({index})")
            self.contact_column(kind, index, token, row, gate_before not in (".", "|") and index != start,
                                gate_after not in (".", "|") and not ends)
            if ends:
                half = r.diffusion_half
                bottom, top = self.strips[kind][start]
                s.box("Activ.drawing", self.x(start) - half, bottom, self.x(index) + half, top)
                start = None

    def contact_column(self, kind, index, net, row, gate_left, gate_right):
        r, s = self.rules, self.shapes
        strip = self.strips[kind][index]
        x = self.x(index)
        half_contact = r["Cnt.a"] // 2
        if net == "~":
            return
        if net == RAIL[kind]:
            pad = r.rail_contact(kind)
            half = r.diffusion_half
            gate_clear = r.half_pitch - r["Gat.a"] // 2 - r["Gat.d"]
            left = x - (gate_clear if gate_left else half)
            right = x + (gate_clear if gate_right else half)
            if kind == "nmos":
                s.box("Activ.drawing", left, pad[0], right, strip[0] + r.grid)
                s.box("Metal1.drawing", x - half_contact, 0, x + half_contact, pad[2] + r["M1.c1"])
            else:
                s.box("Activ.drawing", left, strip[1] - r.grid, right, pad[3])
                s.box("Metal1.drawing", x - half_contact, pad[1] - r["M1.c1"], x + half_contact, r.height)
            s.box("Activ.drawing", x - half, pad[0], x + half, pad[3])
            s.box("Cont.drawing", x - half_contact, pad[1], x + half_contact, pad[2])
            return
        bottoms = r.spread(*r.contact_span(kind, strip))
        if not bottoms:
            self.fail(row.line, f"no contact fits in column {index} of the {kind} strip")
        for bottom in bottoms:
            s.box("Cont.drawing", x - half_contact, bottom, x + half_contact, bottom + r["Cnt.a"])
        bar = (x - half_contact, bottoms[0] - r["M1.c1"], x + half_contact, bottoms[-1] + r["Cnt.a"] + r["M1.c1"])
        s.box("Metal1.drawing", *bar)
        self.bars[(kind, index)] = bar

    def gates(self):
        r, s, stick = self.rules, self.shapes, self.stick
        contacts = {}
        lines = {}
        for contact in stick.contacts:
            if contact.column % 2 == 0 or contact.column >= stick.columns:
                self.fail(contact.line, f"column {contact.column} is no gate column")
            if not r.first_track <= contact.track <= r.last_track:
                self.fail(contact.line, f"track {contact.track} is no signal track")
            if abs(contact.shift) == 2:
                beyond = contact.column + 2 * (1 if contact.shift > 0 else -1)
                if any(stick.token(kind, beyond) not in (".", "|") for kind in stick.rows if 0 <= beyond):
                    self.fail(contact.line, f"a pad moved onto the next diffusion column meets the gate of column {beyond}")
            rows = [kind for kind in stick.rows if stick.token(kind, contact.column) == contact.net]
            if not rows:
                self.fail(contact.line, f"no gate {contact.net} in column {contact.column}")
            for kind in rows:
                contacts.setdefault((kind, contact.column), []).append(contact)
            self.gate_contact(contact)
        for column in range(1, stick.columns, 2):
            nets = {kind: stick.token(kind, column) for kind in stick.rows}
            gates = {kind: net for kind, net in nets.items() if net not in (".", "|")}
            x = self.x(column)
            half = r["Gat.a"] // 2
            if len(gates) == 2 and gates["nmos"] == gates["pmos"]:
                if not contacts.get(("nmos", column)):
                    self.fail(stick.rows["nmos"].line, f"gate {gates['nmos']} in column {column} has no contact")
                box = (x - half, self.strips["nmos"][column][0] - r["Gat.c"],
                       x + half, self.strips["pmos"][column][1] + r["Gat.c"])
                s.box("GatPoly.drawing", *box)
                lines.setdefault(column, []).append(box)
                continue
            reach = {}
            for kind, net in gates.items():
                found = contacts.get((kind, column))
                if not found:
                    self.fail(stick.rows[kind].line, f"gate {net} in column {column} has no contact")
                pads = [self.pad(contact) for contact in found]
                strip = self.strips[kind][column]
                if kind == "nmos":
                    bottom, top = strip[0] - r["Gat.c"], max(strip[1] + r["Gat.c"], *(pad[3] for pad in pads))
                else:
                    bottom, top = min(strip[0] - r["Gat.c"], *(pad[1] for pad in pads)), strip[1] + r["Gat.c"]
                s.box("GatPoly.drawing", x - half, bottom, x + half, top)
                lines.setdefault(column, []).append((x - half, bottom, x + half, top))
                reach[kind] = (bottom, top)
            if len(reach) == 2 and reach["pmos"][0] - reach["nmos"][1] < r["Gat.b"]:
                self.fail(stick.rows["pmos"].line, f"the two gates of column {column} come closer than Gat.b")
        self.poly_spacing(lines)

    def poly_spacing(self, lines):
        """Pads against the pads and gates of other columns: shifted pads are the one place the grid alone can't keep Gat.b."""
        r = self.rules
        pads = [(contact, self.pad(contact)) for contact in self.stick.contacts]
        for index, (contact, pad) in enumerate(pads):
            others = [box for column, boxes in lines.items() if column != contact.column for box in boxes]
            others += [box for other, box in pads[:index] if other.column != contact.column]
            for box in others:
                if max(box[0] - pad[2], pad[0] - box[2], box[1] - pad[3], pad[1] - box[3]) < r["Gat.b"]:
                    self.fail(contact.line, f"the pad of {contact.net} comes within Gat.b of the poly of another column")

    def pad(self, contact):
        r = self.rules
        x, y = self.x(contact.column, contact.shift), r.track(contact.track)
        half = r["Cnt.a"] // 2 + r["Cnt.d"]
        return (x - half, y - half, x + half, y + half)

    def gate_contact(self, contact):
        r, s = self.rules, self.shapes
        x, y = self.x(contact.column, contact.shift), r.track(contact.track)
        half = r["Cnt.a"] // 2
        low, high = y - half, y + half
        for kind, spans in self.strips.items():
            for column in range(contact.column - 1, contact.column + 2):
                strip = spans.get(column)
                if strip and low - r["Cnt.e"] < strip[1] and high + r["Cnt.e"] > strip[0]:
                    self.fail(contact.line,
                              f"a gate contact on track {contact.track} comes within Cnt.e of the {kind} strip")
        s.box("Cont.drawing", x - half, low, x + half, high)
        s.box("GatPoly.drawing", *self.pad(contact))
        if contact.shift:
            # the strap to the gate is as tall as the pad, to leave no notch under Gat.b
            pad = self.pad(contact)
            s.box("GatPoly.drawing", min(x, self.x(contact.column)) - r["Gat.a"] // 2, pad[1],
                  max(x, self.x(contact.column)) + r["Gat.a"] // 2, pad[3])
        pad = (x - half, low - r["M1.c1"], x + half, high + r["M1.c1"])
        self.clearance("Metal1.drawing", pad, contact.line)
        s.box("Metal1.drawing", *pad)

    def point(self, point):
        r = self.rules
        if point.metal2:
            x = r.metal2_offset + point.column * r.metal2_pitch
            if x >= self.width:
                self.fail(point.line, f"Metal2 track {point.column} is outside the cell")
        elif point.column >= max(self.stick.columns, 1):
            self.fail(point.line, f"column {point.column} is outside the cell")
        else:
            x = self.x(point.column, point.shift)
        if point.track in ("n", "p"):
            kind = "nmos" if point.track == "n" else "pmos"
            bar = self.bars.get((kind, point.column))
            if bar is None:
                self.fail(point.line, f"column {point.column} has no contacts in the {kind} strip")
            return x, (bar[1] + bar[3]) // 2
        if not r.first_track <= point.track <= r.last_track:
            self.fail(point.line, f"track {point.track} is no signal track")
        return x, r.track(point.track)

    def wire(self, wire, width, layer, landing=False):
        """Boxes along the path. With landing, a path end on a Metal2 track reaches far enough to hold
        a Via1 with its V1.c1 end enclosure."""
        half = width // 2
        ends = [self.rules.via_cover if landing and point.metal2 else half for point in wire.points]
        points = [self.point(point) for point in wire.points]
        if len(points) == 1:
            points, ends = points * 2, ends * 2
        boxes = []
        for (x1, y1), (x2, y2), end1, end2 in zip(points, points[1:], ends, ends[1:]):
            low, high = ((end1, end2) if (x1, y1) <= (x2, y2) else (end2, end1))
            if x1 == x2:
                box = (x1 - half, min(y1, y2) - low, x1 + half, max(y1, y2) + high)
            else:
                box = (min(x1, x2) - low, y1 - half, max(x1, x2) + high, y1 + half)
            self.clearance(layer, box, wire.line)
            self.shapes.box(layer, *box)
            boxes.append(box)
        return boxes

    def clearance(self, layer, box, line):
        """Metal off the full-width lines keeps half its spacing from the cell sides, so that any neighbour may
        abut. Metal2 is kept for the pin-track check at the end."""
        r = self.rules
        metal, rule = ("Metal2", "Mn.b") if layer.startswith("Metal2") else ("Metal1", "M1.b")
        margin = -(-r[rule] // 2)
        if box[0] < margin or box[2] > self.width - margin:
            self.fail(line, f"{metal} comes closer than half of {rule} to the cell side")
        if metal == "Metal2":
            self.metal2.append((box, line))

    def pin_tracks(self):
        """A router must be able to drop a Via1 on every pin landing and leave it along the Metal2 track,
        up or down. Metal2 of the cell on the landing, or on the track both above and below it, is an error."""
        r = self.rules
        keep = -(-r["Mn.a"] // 2) + r["Mn.b"]
        reach = r.via_cover + r["Mn.b"]
        for track, y, net in self.landings:
            x = r.metal2_offset + track * r.metal2_pitch
            above = below = None
            for box, line in self.metal2:
                if max(box[0] - x, x - box[2]) >= keep:
                    continue
                if box[1] < y + reach and box[3] > y - reach:
                    self.fail(line, f"Metal2 comes within Mn.a/2 + Mn.b of the landing of pin {net} on Metal2 "
                                    f"track {track}")
                if box[1] >= y + reach:
                    above = above or line
                else:
                    below = below or line
            if above and below:
                self.fail(max(above, below), f"Metal2 crosses Metal2 track {track} both above and below the "
                                             f"landing of pin {net}")

    def via(self, via):
        """A Via1 with its end enclosure along the column on Metal1 (across it with h) and across on Metal2."""
        r, s = self.rules, self.shapes
        x, y = self.point(via.point)
        half, cover = r["V1.a"] // 2, r.via_cover
        side = half + r["V1.c"]
        metal1 = (x - cover, y - side, x + cover, y + side) if via.wide else (x - side, y - cover, x + side, y + cover)
        metal2 = (x - cover, y - r["Mn.a"] // 2, x + cover, y + r["Mn.a"] // 2)
        self.clearance("Metal1.drawing", metal1, via.line)
        self.clearance("Metal2.drawing", metal2, via.line)
        s.box("Via1.drawing", x - half, y - half, x + half, y + half)
        s.box("Metal1.drawing", *metal1)
        s.box("Metal2.drawing", *metal2)

    def pin(self, pin):
        boxes = self.wire(pin, self.rules.pin, "Metal1.drawing", landing=True)
        for box in boxes:
            self.shapes.box("Metal1.pin", *box)
        left, bottom, right, top = boxes[0]
        self.shapes.text("Metal1.text", pin.net, (left + right) // 2, (bottom + top) // 2)

    def tap(self, net, line):
        r, s = self.rules, self.shapes
        height = 2 * r.diffusion_half
        if net == "VPW" and self.tie:
            left, right = self.tie
        else:
            left, right = r.activ_side, self.width - r.activ_side
        width = right - left
        if width * height < r["Act.d"] * 1000 or width < height:
            self.fail(line, "the cell is too narrow for a tap")
        bottom, top = r.vpw if net == "VPW" else r.vnw
        y = (bottom + top) // 2
        activ = (left, y - height // 2, right, y + height // 2)
        s.box("Activ.drawing", *activ)
        half = r["Cnt.a"] // 2
        for start in r.spread(left + r["Cnt.c"], right - r["Cnt.c"]):
            s.box("Cont.drawing", start, y - half, start + r["Cnt.a"], y + half)
        if net == "VPW":
            # the tap's pSD reaches the inner side so that it merges with a tap beside it (pSD.b); a
            # neighbour's N+ Activ stays the side keep-out away, which pSD.d asks. A bias tap's spans the cell,
            # an endcap's starts pSD.c1 before its tie, clear of the wall.
            psd_left = left - r["pSD.c1"] if self.tie else 0
            margin = r["pSD.c1"]
            while ((self.width - psd_left) * (height + 2 * margin) < r["pSD.k"] * 1000
                   or height + 2 * margin < r["pSD.a"]):
                margin += r.grid
            if activ[1] - margin < r.psd_edge or activ[3] + margin > r.nwell_y:
                self.fail(line, "the tap's pSD does not fit in the cell")
            s.box("pSD.drawing", psd_left, activ[1] - margin, self.width, activ[3] + margin)

    def wall_tie(self):
        """(left, right) of an endcap's P+ tie: the narrowest bar of Act.d area at the inner side, so that
        the wall and the nBuLay under it can stay nmosi.c and nmosi.b outside it."""
        r = self.rules
        height = 2 * r.diffusion_half
        width = max(r.up(-(-r["Act.d"] * 1000 // height)), height)
        right = self.width - r.activ_side
        return right - width, right

    def wall_edge(self):
        """Inner edge of an endcap's NWell wall: NW.b/2 short of the inner side, or nmosi.c short of its tie."""
        r = self.rules
        if self.tie:
            return r.down(self.tie[0] - r["nmosi.c"])
        return self.width - r.wall_inset

    def wall(self, line):
        """NWell from past the outer (left) side to the wall's inner edge. The p-well band then ends inside the
        wall, with no p region over nBuLay left outside the ring. With a P+ tie the nBuLay under the wall must
        reach nmosi.b past the tie and still stop under the NWell, and the NWell over it must be nmosi.d wide."""
        r = self.rules
        edge = self.wall_edge()
        if self.tie:
            nbulay = self.tie[0] - r["nmosi.b"]
            if nbulay < -r.nwell_side or edge - nbulay < r["nmosi.d"]:
                self.fail(line, "the cell is too narrow for an NWell wall with a P+ tie beside it")
        elif self.width - r.wall_inset < r["NW.a"]:
            self.fail(line, "the cell is too narrow for an NWell wall")
        self.shapes.box("NWell.drawing", -r.nwell_side, 0, edge, r.nwell_y)


def compile_stick(stick, kit, template):
    compiler = Compiler(stick, kit, template)
    return compiler.run(), compiler
