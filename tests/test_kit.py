import json
import re
import shutil
import xml.etree.ElementTree as ElementTree

import pytest

from skbias import kit as kits
from skbias import template as templates



def lef_pitches(path):
    pitches = {}
    layer = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["END"]:
            layer = None
        elif layer and words[:1] == ["PITCH"]:
            pitches[layer] = float(words[1])
    return pitches


def lyp_source(path, name):
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        if entry.findtext("name", "").strip() == name:
            source = entry.findtext("source").strip().split("@")[0]
            layer, datatype = source.split("/")
            return int(layer), int(datatype)
    raise LookupError(name)


# Installed kit

@pytest.mark.parametrize("name", ["Cnt.a", "Gat.a", "nmosi.b"])
def test_rule_matches_rule_table(kit, name):
    table = json.loads(kit.rule_file.read_text())["drc_rules"]
    assert kit.rule(name) == table[name.replace(".", "_")]


@pytest.mark.parametrize("name", ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.pin", "nBuLay.drawing"])
def test_layer_matches_layer_table(kit, name):
    assert kit.layer(name) == lyp_source(kit.layer_file, name)


@pytest.mark.parametrize("name", ["Metal1", "Metal2"])
def test_routing_pitch_matches_tech_lef(kit, name):
    assert kit.routing[name].pitch == lef_pitches(kit.tech_lef)[name]


def test_routing_directions(kit):
    assert kit.routing["Metal1"].direction == "horizontal"
    assert kit.routing["Metal2"].direction == "vertical"


def test_kit_not_installed():
    with pytest.raises(kits.KitError, match="nokit is not installed"):
        kits.load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        kits.load()


# Damaged copies of the kit files

@pytest.fixture
def copied(kit, tmp_path, monkeypatch):
    """A kit folder under tmp_path holding only the three files the reader opens, with PDK_ROOT pointed at it."""
    root = tmp_path / kit.name
    for source in (kit.rule_file, kit.layer_file, kit.tech_lef):
        target = root / source.relative_to(kit.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return kits.Kit(kit.name, root, {}, {})


def load_fails(path, *words):
    with pytest.raises(kits.KitError) as caught:
        kits.load()
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message


def test_copy_loads(copied, kit):
    loaded = kits.load()
    assert loaded.root == copied.root
    assert loaded.rules == kit.rules


def test_missing_rule_file(copied):
    copied.rule_file.unlink()
    load_fails(copied.rule_file)


def test_garbled_rule_file(copied):
    text = copied.rule_file.read_text()
    copied.rule_file.write_text(text[: len(text) // 2])
    load_fails(copied.rule_file)


def test_layer_file_without_layers(copied):
    copied.layer_file.write_text('<?xml version="1.0" encoding="utf-8"?>\n<layer-properties>\n</layer-properties>\n')
    load_fails(copied.layer_file)


def test_tech_lef_without_routing_layer(copied):
    text = copied.tech_lef.read_text()
    copied.tech_lef.write_text(re.sub(r"TYPE\s+ROUTING", "TYPE MASTERSLICE", text))
    load_fails(copied.tech_lef, "no routing layer")


def test_routing_layer_without_pitch(copied):
    text = copied.tech_lef.read_text()
    edited, count = re.subn(r"(?ms)(^LAYER Metal2\s*$.*?)^\s*PITCH\b[^\n]*\n", r"\1", text, count=1)
    assert count == 1
    copied.tech_lef.write_text(edited)
    load_fails(copied.tech_lef, "Metal2", "PITCH")


# Library template

def edited_template(tmp_path, section, key, value):
    """A copy of the library template with one value replaced."""
    lines = templates.TEMPLATE.read_text().splitlines()
    current, done = None, False
    for index, line in enumerate(lines):
        header = re.match(r"\s*\[(\w+)\]", line)
        if header:
            current = header[1]
        elif current == section and re.match(rf"\s*{key}\s*=", line):
            lines[index] = f"{key} = {value}"
            done = True
    assert done, f"{section}.{key} is not in the template"
    path = tmp_path / "skbias.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_template_loads(kit):
    template = templates.load(kit)
    assert template.height == pytest.approx(template["site.tracks"] * kit.routing["Metal1"].pitch)


def rails_limit(kit):
    return kit.rule("M1.e.w")


def bias_limit(kit):
    return kit.rule("V1.a") + 2 * kit.rule("V1.c")


@pytest.mark.parametrize("section, key, value, reason", [
    ("rails", "width", lambda kit: rails_limit(kit) + 0.02, "wider than the M1.e width"),
    ("bias", "width", lambda kit: bias_limit(kit) - 0.01, "must take a Via1"),
    ("wells", "psd_y", lambda kit: 2.523, "off the"),
], ids=["rails over M1.e", "bias under a Via1", "off grid"])
def test_template_out_of_limit(kit, tmp_path, section, key, value, reason):
    path = edited_template(tmp_path, section, key, round(value(kit), 3))
    with pytest.raises(templates.TemplateError) as caught:
        templates.load(kit, path)
    assert str(path) in str(caught.value)
    assert reason in str(caught.value)


@pytest.mark.parametrize("section, key, value", [
    ("rails", "width", rails_limit),
    ("bias", "width", bias_limit),
], ids=["rails at M1.e", "bias at a Via1"])
def test_template_at_limit(kit, tmp_path, section, key, value):
    width = round(value(kit), 3)
    template = templates.load(kit, edited_template(tmp_path, section, key, width))
    assert template[f"{section}.{key}"] == width


def test_garbled_template(kit, tmp_path):
    path = tmp_path / "skbias.toml"
    path.write_text(templates.TEMPLATE.read_text().replace("[rails]", "[rails"))
    with pytest.raises(templates.TemplateError) as caught:
        templates.load(kit, path)
    assert str(path) in str(caught.value)
