#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG with the kit's layer colours.

Usage: python3 layout/render.py GDS PNG [WIDTH [CELL]]   (CELL: a cell of the GDS, not its top)
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawn layers shown; markers, text and the kit's recognition layers are hidden
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (49, 0),
         (50, 0)}


def render(gds, png, width=800, cell=None):
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} does not exist: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
    if cell is not None:
        found = view.active_cellview().layout().cell(cell)
        if found is None:
            raise KeyError(f"{gds} has no cell {cell}")
        view.select_cell(found.cell_index(), 0)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(str(png), width, height)
    return width, height


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800,
           sys.argv[4] if len(sys.argv) > 4 else None)
