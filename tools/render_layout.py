#!/usr/bin/env python3
"""PNG picture of a cell of a GDS, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, cell, png, width=900, layers=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"render_layout: {gds} has no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render_layout")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)
    render(arguments.gds, arguments.cell, arguments.png, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
