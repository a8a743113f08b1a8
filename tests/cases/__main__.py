# Writes the GDS of every case into a folder, to look at one in KLayout

import argparse
import sys
from pathlib import Path

from skbias import kit as kits
from skbias import template as templates

from . import CASES
from .arrays import Cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tests.cases")
    parser.add_argument("--out", type=Path, default=Path("build/cases"))
    parser.add_argument("names", nargs="*", help="cases to write; default all")
    args = parser.parse_args(argv)
    loaded = templates.load_for_command(kits.DEFAULT_KIT)
    if loaded is None:
        return 2
    cells = Cells(*loaded, args.out / "cells")
    makers = {make.__name__: make for make in CASES}
    unknown = sorted(set(args.names) - set(makers))
    if unknown:
        print(f"error: no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in args.names or makers:
        makers[name](cells).write(args.out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
