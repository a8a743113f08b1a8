"""Stream a routed block from its DEF, with the library's own cell layouts in place of the LEF macros."""

import argparse
import glob
import os
import sys

import klayout.db as db


def stream(def_file, lef_files, cell_gds, out):
    cells = db.Layout()
    for path in cell_gds:
        cells.read(path)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in lef_files]
    config.read_lef_with_def = False
    config.map_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map")
    config.macro_resolution_mode = 2
    config.macro_layouts = [cells]
    config.dbu = cells.dbu

    layout = db.Layout()
    layout.read(def_file, options)

    # every placed macro must come from a cell layout, never from LEF or an empty box; the DEF's vias
    # come in as cells of their own, which always hold shapes
    top = layout.top_cell()
    missing = []
    for index in top.each_child_cell():
        child = layout.cell(index)
        if child.name.startswith("VIA_") and not child.is_empty():
            continue
        if child.is_empty() or cells.cell(child.name) is None:
            missing.append(child.name)
    missing.sort()
    if missing:
        raise SystemExit(f"stream: no layout for {', '.join(missing)}")

    layout.write(out)
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the cells'")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    cell_gds = sorted(glob.glob(os.path.join(args.gds, "*.gds")))
    if not cell_gds:
        raise SystemExit(f"stream: no cell GDS in {args.gds}")
    name = stream(args.def_file, args.lef, cell_gds, args.out)
    print(f"stream: {name} written to {args.out}")


if __name__ == "__main__":
    sys.exit(main())
