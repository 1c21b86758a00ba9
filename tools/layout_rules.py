#!/usr/bin/env python3
"""Two of the kit's layout rules, measured on a GDS and printed as figures.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie.
Wide-line space: the space beside a wide line over a long run, on Metal1 to Metal5 and TopMetal2.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

try:
    import klayout.db as db
except ImportError:
    db = None

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# (layers, wider than, run above, space), um
WIDE_SPACE = [
    (("Metal1",), 0.3, 1.0, 0.22),
    (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    (("TopMetal2",), 5.0, 50.0, 5.0),
]
TIE_REACH = 20.0
SAMPLE_STEP = 0.25


class RuleError(Exception):
    pass


def read_layout(path, cell_name):
    if db is None:
        raise RuleError("the klayout Python module is not installed")
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boundary_segments(shapes, dbu):
    segments = [((edge.p1.x * dbu, edge.p1.y * dbu), (edge.p2.x * dbu, edge.p2.y * dbu)) for edge in shapes.edges()]
    return np.array(segments, dtype=float).reshape(-1, 2, 2)


def sample_points(shapes, dbu, step=SAMPLE_STEP):
    """Vertices, points along the edges and a grid inside every polygon, in um."""
    points = []
    for polygon in shapes.each():
        hull = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
        for first, second in zip(hull, hull[1:] + hull[:1]):
            count = max(1, math.ceil(math.dist(first, second) / step))
            for k in range(count):
                points.append((first[0] + (second[0] - first[0]) * k / count, first[1] + (second[1] - first[1]) * k / count))
        box = polygon.bbox()
        xs = np.arange(box.left * dbu, box.right * dbu, step)
        ys = np.arange(box.bottom * dbu, box.top * dbu, step)
        for x in xs:
            for y in ys:
                if polygon.inside(db.Point(round(x / dbu), round(y / dbu))):
                    points.append((x, y))
    return np.array(points, dtype=float).reshape(-1, 2)


def distance_to_segments(points, segments):
    """Shortest distance from each point to any of the segments, in um."""
    best = np.full(len(points), np.inf)
    for start in range(0, len(segments), 256):
        chunk = segments[start:start + 256]
        a, b = chunk[:, 0], chunk[:, 1]
        direction = b - a
        length = np.maximum((direction ** 2).sum(axis=1), 1e-18)
        offset = points[:, None, :] - a[None, :, :]
        t = np.clip((offset * direction[None]).sum(axis=2) / length[None], 0, 1)
        nearest = a[None] + t[..., None] * direction[None]
        best = np.minimum(best, np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1))
    return best


def tie_distance(layout, cell):
    """Largest distance from any part of N+ Activ outside NWell to a contacted P+ tie outside NWell (um)."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, cell, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, 0
    dbu = layout.dbu
    points = sample_points(nplus, dbu)
    distances = distance_to_segments(points, boundary_segments(ties, dbu))
    return float(distances.max()), len(points)


def wide_space_violations(layout, cell):
    """Pairs of facing edges closer than the wide-line space, per rule, with the smallest space found."""
    dbu = layout.dbu
    found = []
    for layers, width, run, space in WIDE_SPACE:
        for name in layers:
            metal = region(layout, cell, METALS[name])
            if metal.is_empty():
                continue
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal
            wide = wide.merged()
            if wide.is_empty():
                continue
            pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                                      round(run / dbu), None)
            hits = [pair for pair in pairs.each()
                    if not db.Region(pair.polygon(0)).sized(2).interacting(wide).is_empty()]
            spaces = [pair.distance() * dbu for pair in hits]
            found.append({"layer": name, "width": width, "run": run, "space": space,
                          "count": len(hits), "smallest": min(spaces) if spaces else None})
    return found


def measure(path, cell_name):
    layout, cell = read_layout(path, cell_name)
    reach, points = tie_distance(layout, cell)
    spaces = wide_space_violations(layout, cell)
    return {"lu_b_um": reach, "lu_b_points": points, "wide_space": spaces}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_rules", description="LU.b and the wide-line space, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 1
    if math.isinf(figures["lu_b_um"]):
        print("layout_rules: error: N+ Activ outside a well has no substrate tie at all", file=sys.stderr)
        return 1
    errors = sum(entry["count"] for entry in figures["wide_space"])
    print(f"lu_b_um = {figures['lu_b_um']:.3f}")
    print(f"lu_b_margin_um = {TIE_REACH - figures['lu_b_um']:.3f}")
    for entry in figures["wide_space"]:
        if entry["count"]:
            print(f"# {entry['layer']} wider than {entry['width']:g} um over {entry['run']:g} um: "
                  f"{entry['count']} spaces under {entry['space']:g} um, smallest {entry['smallest']:.3f} um")
    print(f"wide_space_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
