import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crosscheck", ROOT / "benches" / "crosscheck.py")
crosscheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crosscheck)


def test_source_ramps_are_centred_on_their_times():
    line = crosscheck.source("vd", "D", 0, [(1e-9, 1), (2e-9, 0)], 1.2)
    values = [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-9 - 15e-12, 1e-9 + 15e-12, 2e-9 - 15e-12, 2e-9 + 15e-12])
    assert levels == [0, 0, 1.2, 1.2, 0]


def test_devices_of_the_schematic():
    cards = crosscheck.devices(ROOT / "spice/skb_decpff_1.spice")
    names = {fields[0] for fields in cards}
    assert len(cards) == 40
    assert {"XMp7", "XMn1", "XMn10", "XMpnd1", "XMnnd1a", "XMnd1a"} <= names


def test_header_of_an_unknown_corner_fails():
    with pytest.raises(KeyError):
        crosscheck.header("nocorner")
