"""Compile stick diagrams: python -m skbias.stick cells/NAME/NAME.stick ... --out build/gds"""

import argparse
import sys
from pathlib import Path

from .. import kit as kits
from .. import template as templates
from .compile import compile_stick
from .parse import StickError, parse


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skbias.stick")
    parser.add_argument("sticks", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/gds"))
    parser.add_argument("--kit", default=kits.DEFAULT_KIT)
    args = parser.parse_args(argv)
    loaded = templates.load_for_command(args.kit)
    if loaded is None:
        return 2
    kit, template = loaded
    args.out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for path in args.sticks:
        try:
            stick = parse(path)
            if stick.name != path.stem:
                raise StickError(path, 0, f"the cell is named {stick.name}, the file {path.stem}")
            shapes, _ = compile_stick(stick, kit, template)
        except StickError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
            continue
        shapes.write(stick.name, args.out / f"{stick.name}.gds")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
