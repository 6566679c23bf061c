#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG for the documents, with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 800, 600


def render(gds, png):
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"layout_png: no layer properties at {layers}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: layout_png.py CELL.gds CELL.png")
    gds, png = Path(arguments[0]), Path(arguments[1])
    if not gds.is_file():
        raise SystemExit(f"layout_png: no layout at {gds}")
    render(gds, png)
    if not png.is_file() or png.stat().st_size == 0:
        raise SystemExit(f"layout_png: nothing written to {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
