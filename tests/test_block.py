import importlib.util
import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("stream", ROOT / "block" / "stream.py")
stream = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stream)

BUILD = ROOT / "build"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5040 ) ;
COMPONENTS 2 ;
    - inverter skb_inv_1 + PLACED ( 0 0 ) N ;
    - nand skb_nand2_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture
def inputs(tmp_path):
    lefs = [TECH_LEF, BUILD / "lef/skbias_site.lef", BUILD / "lef/skb_inv_1.lef", BUILD / "lef/skb_nand2_1.lef"]
    for path in lefs + [BUILD / "gds/skb_inv_1.gds", BUILD / "gds/skb_nand2_1.gds"]:
        if not path.exists():
            pytest.fail(f"{path} is missing: run make views first")
    def_file = tmp_path / "tiny.def"
    def_file.write_text(DEF)
    return def_file, [str(path) for path in lefs]


def test_stream_takes_the_cells_layouts(inputs, tmp_path):
    def_file, lefs = inputs
    out = tmp_path / "tiny.gds"
    gds = [str(BUILD / "gds/skb_inv_1.gds"), str(BUILD / "gds/skb_nand2_1.gds")]
    assert stream.stream(str(def_file), lefs, gds, str(out)) == "tiny"

    layout = db.Layout()
    layout.read(str(out))
    drawn = db.Layout()
    drawn.read(gds[0])
    inverter = layout.cell("skb_inv_1")
    metal1 = layout.layer(8, 0)
    assert inverter is not None and not inverter.is_empty()
    assert (db.Region(inverter.begin_shapes_rec(metal1)).area()
            == db.Region(drawn.cell("skb_inv_1").begin_shapes_rec(drawn.layer(8, 0))).area())
    assert layout.cell("skb_nand2_1") is not None


def test_stream_refuses_a_cell_without_layout(inputs, tmp_path):
    def_file, lefs = inputs
    with pytest.raises(SystemExit, match="no layout for skb_nand2_1"):
        stream.stream(str(def_file), lefs, [str(BUILD / "gds/skb_inv_1.gds")], str(tmp_path / "tiny.gds"))


def test_stream_refuses_a_missing_cell_named_like_a_via(inputs, tmp_path):
    def_file, lefs = inputs
    def_file.write_text(DEF.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;").replace(
        "END COMPONENTS", "    - odd VIA_odd + PLACED ( 3360 0 ) N ;\nEND COMPONENTS"))
    gds = [str(BUILD / "gds/skb_inv_1.gds"), str(BUILD / "gds/skb_nand2_1.gds")]
    with pytest.raises(SystemExit, match="no layout for VIA_odd"):
        stream.stream(str(def_file), lefs, gds, str(tmp_path / "tiny.gds"))


def test_stream_needs_cell_gds(tmp_path):
    with pytest.raises(SystemExit, match="no cell GDS"):
        stream.main([str(tmp_path / "tiny.def"), "--lef", str(TECH_LEF), "--gds", str(tmp_path),
                     "--out", str(tmp_path / "tiny.gds")])
