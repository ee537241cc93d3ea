"""Write the GDS of the library's cells: python3 -m pilot.layout.build [--out DIR] [CELL ...]"""

import argparse
import sys
from pathlib import Path

import gdstk

from . import cells
from ..atomic import replacing


def write(name, out):
    """Write out/NAME.gds; a failed generator leaves no file behind."""
    generator = cells.GENERATORS.get(name)
    if generator is None:
        known = ", ".join(sorted(cells.GENERATORS))
        raise SystemExit(f"pilot.layout.build: unknown cell {name!r}; the library has {known}")
    cell = generator()
    library = gdstk.Library(name="pilot_carry", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    target = out / f"{name}.gds"
    with replacing(target) as partial:
        library.write_gds(partial)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.layout.build")
    parser.add_argument("--out", default="build/gds", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(cells.GENERATORS)
    for name in names:
        try:
            path = write(name, args.out)
        except ValueError as error:
            raise SystemExit(f"pilot.layout.build: {name}: {error}")
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
