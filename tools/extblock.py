#!/usr/bin/env python3
"""Add EXTBlock (111/0) over every poly resistor of a GDS, which Magic leaves out for rppd."""

import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)

# as the kit's own Magic output rule would: the resistor's whole poly grown by 0.18 um, gaps under 0.31 um closed
GROW, CLOSE = 0.18, 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    grow, close = round(GROW / layout.dbu), round(CLOSE / layout.dbu)
    poly_index = layout.find_layer(*GATPOLY)
    marker_index = layout.find_layer(*POLYRES)
    added = 0
    if poly_index is not None and marker_index is not None:
        target = layout.layer(*EXTBLOCK)
        for cell in layout.each_cell():
            # cells read back from a built GDS have theirs already
            if not cell.shapes(target).is_empty():
                continue
            poly = db.Region(cell.shapes(poly_index))
            marker = db.Region(cell.shapes(marker_index))
            if marker.is_empty():
                continue
            # Magic writes the body on PolyRes alone and only the heads on GatPoly, so both are taken
            block = (marker + poly.interacting(marker)).merged().sized(grow).sized(close).sized(-close).merged()
            cell.shapes(target).insert(block)
            added += block.count()
    layout.write(path)
    return added


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    print(f"extblock: {add_extblock(sys.argv[1])} EXTBlock shapes added to {sys.argv[1]}")
