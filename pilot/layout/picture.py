"""Pictures of cell layouts for the manual: python3 -m pilot.layout.picture GDS_DIR OUT_DIR CELL ..."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

from . import tech
from ..atomic import replacing


def picture(gds, png, width=1400, height=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech.layer_properties_file()))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pilot.layout.picture")
    parser.add_argument("gds_dir", type=Path)
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    args.out_dir.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        gds = args.gds_dir / f"{name}.gds"
        if not gds.is_file():
            raise SystemExit(f"pilot.layout.picture: there is no layout {gds}; run make cells first")
        png = args.out_dir / f"{name}.png"
        with replacing(png) as partial:
            picture(gds, partial)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
