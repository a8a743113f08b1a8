"""Rule values, layer numbers and routing layers read from the kit's own files."""

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


@dataclass
class RoutingLayer:
    name: str
    direction: str
    pitch: float
    offset: float
    width: float


@dataclass
class Kit:
    name: str
    root: Path
    rules: dict
    layers: dict
    routing: dict = field(default_factory=dict)
    grid: float = 0.005

    def rule(self, name):
        """A rule value by the name the rule tables use, such as 'Cnt.a' or 'nmosi.b'."""
        key = name.replace(".", "_")
        if key not in self.rules:
            raise KitError(f"rule {name} has no value in the kit's rule table {self.rule_file}")
        return float(self.rules[key])

    def layer(self, name):
        """(layer, datatype) by the kit's layer and purpose name, such as 'Activ.drawing' or 'Metal1.pin'."""
        if name not in self.layers:
            raise KitError(f"layer {name} is not in the kit's layer table {self.layer_file}")
        return self.layers[name]

    @property
    def drc_dir(self):
        return self.root / "libs.tech/klayout/tech/drc"

    @property
    def rule_file(self):
        return self.drc_dir / "rule_decks/sg13g2_tech_default.json"

    @property
    def layer_file(self):
        return self.root / "libs.tech/klayout/tech/sg13g2.lyp"

    @property
    def tech_lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def kit_root(name=DEFAULT_KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not installed: no folder {root}")
    return root


def read_rules(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the rule table {path}: {error.strerror}") from None
    try:
        rules = json.loads(text)["drc_rules"]
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{path} is not a rule table with a drc_rules object") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} holds no rules")
    numbers = {key: value for key, value in rules.items() if isinstance(value, (int, float)) and not isinstance(value, bool)}
    if not numbers:
        raise KitError(f"{path} holds no rule value")
    return numbers


LAYER_ENTRY = re.compile(r"<name>\s*([\w.]+)\s*</name>\s*<source>\s*(\d+)/(\d+)(?:@\d+)?\s*</source>")


def read_layers(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the layer table {path}: {error.strerror}") from None
    layers = {match[1]: (int(match[2]), int(match[3])) for match in LAYER_ENTRY.finditer(text)}
    if not layers:
        raise KitError(f"{path} defines no layers")
    return layers


def read_routing(path):
    """Routing layers of a technology LEF: direction, pitch, offset and width."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read the technology LEF {path}: {error.strerror}") from None
    found = {}
    for match in re.finditer(r"(?ms)^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\b", text):
        body = match[2]
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        values = {}
        for key in ("DIRECTION", "PITCH", "OFFSET", "WIDTH"):
            item = re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M)
            if not item:
                raise KitError(f"{path}: routing layer {match[1]} has no {key}")
            values[key] = item[1]
        try:
            found[match[1]] = RoutingLayer(match[1], values["DIRECTION"].lower(), float(values["PITCH"]),
                                           float(values["OFFSET"]), float(values["WIDTH"]))
        except ValueError:
            raise KitError(f"{path}: routing layer {match[1]} has a value that is no number") from None
    if not found:
        raise KitError(f"{path} has no routing layer")
    return found


def load(name=DEFAULT_KIT):
    root = kit_root(name)
    kit = Kit(name, root, {}, {})
    kit.rules = read_rules(kit.rule_file)
    kit.layers = read_layers(kit.layer_file)
    kit.routing = read_routing(kit.tech_lef)
    kit.grid = kit.rule("grid")
    return kit
