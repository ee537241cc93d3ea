"""Stream a routed block out to GDS: python3 -m pilot.block.stream DEF GDS_DIR OUT.gds --lef LEF ...

The DEF gives the wires, the pins and the placement; every cell instance is
taken from the cell's own GDS in GDS_DIR, never from its LEF abstract.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..atomic import replacing
from ..layout import tech
from . import blockreport

# DEF layer and purpose to GDS, as the kit maps them
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"


class StreamError(ValueError):
    pass


def masters(def_path):
    """Cells that the DEF places."""
    try:
        _, _, components = blockreport.design(Path(def_path).read_text())
    except blockreport.ReportError as error:
        raise StreamError(f"{def_path}: {error}")
    return {master for _, master in components}


def merge(def_path, gds_dir, lef_paths, out):
    def_path = Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"there is no DEF {def_path}")
    for path in lef_paths:
        if not Path(path).is_file():
            raise StreamError(f"there is no LEF {path}")
    layer_map = tech.pdk_root() / LAYER_MAP
    if not layer_map.is_file():
        raise StreamError(f"the kit's layer map {layer_map} is missing")

    placed = masters(def_path)
    cells = []
    for name in sorted(placed):
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"the DEF places {name}, and there is no layout {path}")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(name) or layout.cell(name).is_empty():
            raise StreamError(f"{path} holds no cell {name}, or an empty one")
        cells.append(layout)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = cells
    block = db.Layout()
    block.read(str(def_path), options)

    tops = block.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path} gives {len(tops)} top cells, not one")
    top = tops[0]
    for name in placed:
        cell = block.cell(name)
        if cell is None or cell.is_empty():
            raise StreamError(f"{name} came out empty; its layout was not taken from {gds_dir}")

    with replacing(out) as partial:
        block.write(partial)
    return top.name, sorted(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.block.stream")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("gds_dir", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--lef", action="append", required=True, type=Path)
    args = parser.parse_args(argv)
    try:
        top, names = merge(args.def_path, args.gds_dir, args.lef, args.out)
    except (StreamError, RuntimeError) as error:
        raise SystemExit(f"pilot.block.stream: {error}")
    print(f"{args.out}: {top} with {', '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
