"""The library template: one site and one set of numbers for every cell."""

import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "template" / "skbias.toml"


class TemplateError(Exception):
    pass


@dataclass
class Template:
    values: dict
    path: Path
    kit: object

    def __getitem__(self, key):
        table, _, name = key.partition(".")
        try:
            return self.values[table][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no value {key}") from None

    @property
    def track_pitch(self):
        return self.kit.routing["Metal1"].pitch

    def track_y(self, track):
        return track * self.track_pitch

    @property
    def height(self):
        return self.track_y(self["site.tracks"])


def load(kit, path=TEMPLATE):
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except OSError as error:
        raise TemplateError(f"cannot read the template {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: {error}") from None
    template = Template(values, path, kit)
    check(template, kit)
    return template


def check(template, kit):
    """Hold the template numbers to the kit's rules, so that a template edit cannot break every cell at once."""
    rule = kit.rule
    failures = []

    def need(ok, text):
        if not ok:
            failures.append(text)

    metal1 = kit.routing.get("Metal1")
    need(metal1 is not None and metal1.direction == "horizontal", "Metal1 must run horizontally in the technology LEF")
    need(template["rails.width"] <= rule("M1.e.w"), "rails wider than the M1.e width need the wide-metal spacing")
    need(template["bias.width"] >= rule("V1.a") + 2 * rule("V1.c"), "a bias line must take a Via1 with its enclosure")
    need(template["signal.wire_width"] >= rule("M1.a"), "signal wires under M1.a")
    need(template["signal.pin_width"] >= rule("V1.a") + 2 * rule("V1.c"), "a pin must take a Via1 with its enclosure")
    need(2 * template["edge.activ"] >= rule("Act.b"), "Activ keep-out under half of Act.b")
    need(2 * template["edge.psd"] >= rule("pSD.d"), "pSD keep-out under half of pSD.d")
    need(template["edge.activ_side"] >= rule("pSD.c"), "side keep-out under pSD.c, which pSD at the cell side needs")
    need(template["edge.activ_side"] >= rule("pSD.d"), "side keep-out under pSD.d, which the tap's pSD at its sides needs")
    need(template["wells.nbulay_reach"] >= rule("nmosi.b"), "nBuLay reach under nmosi.b")
    need(template["wells.nwell_side"] >= rule("NW.c") - template["edge.activ_side"], "NWell side overhang under NW.c")
    need(template["wells.nwell_side"] < template["wells.nbulay_reach"] - template["edge.activ_side"],
         "NWell must stay inside nBuLay at the cell sides")
    need(template["taps.distance"] / 2 <= min(rule("LU.a"), rule("LU.b")),
         "taps so far apart that the middle of a gap lies past LU.a or LU.b from both")
    need(0 < template["bias.vpw_track"] < template["signal.first_track"] <= template["signal.last_track"]
         < template["bias.vnw_track"] < template["site.tracks"], "tracks out of order")
    for key in ("site.width", "rails.width", "bias.width", "signal.wire_width", "signal.pin_width", "edge.activ",
                "edge.psd", "edge.activ_side", "wells.nwell_y", "wells.psd_y", "wells.nbulay_reach", "wells.nwell_side"):
        value = template[key]
        need(abs(value / kit.grid - round(value / kit.grid)) < 1e-6, f"{key} = {value} is off the {kit.grid} um grid")
    if failures:
        raise TemplateError(f"{template.path}: " + "; ".join(failures))


def load_for_command(kit_name):
    """Kit and template for a command line: None and a message on stderr where either can't be read."""
    try:
        kit = kits.load(kit_name)
        return kit, load(kit)
    except (kits.KitError, TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return None
