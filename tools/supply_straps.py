#!/usr/bin/env python3
"""Narrowest cut of each supply net between its pin and the device groups that it feeds, as a current,
and the net's resistance from the pin to each group.

The net's own metal is cut into tiles along its outline and every layer carries its DC
current-density limit, so the largest current that a max-flow can push from the pin to a group
is what the narrowest cut of the wiring allows. A group holds when that is twice its current.
The same tiles, with each layer's sheet resistance and each cut's resistance, give the
resistance from the pin to the group's contacts shorted together.
"""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import breadth_first_order, maximum_flow
from scipy.sparse.linalg import splu

try:
    import klayout.db as db
except ImportError:
    db = None

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_rules import RuleError, read_layout  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GROUPS = ROOT / "layout" / "supply_groups.toml"
TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
CUTS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133)]
DRAWING, PIN, TEXT = 0, 2, 25
ACTIV, GATPOLY, CONT, PSD, NWELL, POLYRES = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (128, 0)

# The tech LEF's resistances are the process specification's maxima at 27 C. It gives no
# temperature coefficient, so the first-order ones (per K) are typed in from the SG13G2 Process
# Specification, section 2.13. Section 2.14 gives none for vias, so a cut keeps its LEF figure.
LEF_TEMPERATURE = 27.0
TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
       "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
HOT = 125.0

# shortest side of a tile, um; only slivers of the decomposition are cut this fine
FLOOR = 0.1
NANOAMPERE_PER_MA = 1e6
UNBOUNDED = 2 ** 30

GROUP_KEYS = {"name", "net", "box", "boxes", "current_ma", "run"}
CELL_KEYS = {"group", "parts"}


class StrapError(Exception):
    pass


@dataclass
class Group:
    name: str
    net: str
    boxes: list
    current_ma: float


@dataclass
class Check:
    cell: str
    net: str
    group: str
    cut_ma: float
    current_ma: float
    layer: str
    resistance_ohm: float = math.nan
    resistive_layer: str = "-"

    @property
    def ratio(self):
        return self.cut_ma / self.current_ma

    @property
    def holds(self):
        return self.cut_ma >= 2.0 * self.current_ma * (1 - 1e-6)


@dataclass
class Network:
    """A net reduced to its pin and its groups: branches (first, second, ohm), the pin named "pin"."""
    cell: str
    net: str
    groups: list
    branches: list


# limits from the tech LEF

def default_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrapError("PDK_ROOT is not set, so the kit's tech LEF cannot be found (or give --lef)")
    return Path(root) / TECH_LEF


def read_lef(path):
    """Each LAYER block's figures, and the smallest cut of each layer in the LEF's via definitions."""
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path}: no such file")
    text = re.sub(r"#.*", "", path.read_text())

    def number(pattern, body):
        match = re.search(pattern, body, re.M)
        return float(match.group(1)) if match else None

    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        body = match.group(2)
        layers[match.group(1)] = {
            "density": number(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;", body),
            "width": number(r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;", body),
            "sheet": number(r"^\s*RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;", body),
            "cut": number(r"^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;", body),
        }

    # cut sizes of the via definitions, for cut layers that give no WIDTH
    cut_sizes = {}
    for match in re.finditer(r"^\s*VIA\s+(\S+).*?$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        for layer, *corners in re.findall(r"LAYER\s+(\S+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;",
                                          match.group(2)):
            x1, y1, x2, y2 = map(float, corners)
            size = min(abs(x2 - x1), abs(y2 - y1))
            cut_sizes[layer] = min(size, cut_sizes.get(layer, size))
    return layers, cut_sizes


def cut_size(path, layers, cut_sizes, name):
    size = layers.get(name, {}).get("width") or cut_sizes.get(name)
    if not size:
        raise StrapError(f"{path}: no cut size for layer {name}")
    return size


def read_limits(path):
    """Each metal's limit in mA per um of width and each cut layer's in mA per um2 of cut."""
    layers, cut_sizes = read_lef(path)
    limits = {}
    for name, _ in METALS:
        density = layers.get(name, {}).get("density")
        if density is None:
            raise StrapError(f"{path}: no DCCURRENTDENSITY for layer {name}")
        limits[name] = density
    # The kit's LEF gives a cut layer's figure per cut, as its process specification lists them
    # (mA per via), so it is spread over the area of one cut of the kit's size.
    for name, _ in CUTS:
        density = layers.get(name, {}).get("density")
        if density is None:
            raise StrapError(f"{path}: no DCCURRENTDENSITY for layer {name}")
        limits[name] = density / cut_size(path, layers, cut_sizes, name) ** 2
    return limits


def read_resistances(path, temperature=HOT):
    """Each metal's sheet resistance in ohm at the temperature, and each cut layer's in ohm um2."""
    if not math.isfinite(temperature):
        raise StrapError(f"temperature {temperature} is not a number")
    layers, cut_sizes = read_lef(path)
    resistances = {}
    for name, _ in METALS:
        sheet = layers.get(name, {}).get("sheet")
        if sheet is None or sheet <= 0:
            raise StrapError(f"{path}: no RESISTANCE RPERSQ for layer {name}")
        resistances[name] = sheet * (1 + TC1[name] * (temperature - LEF_TEMPERATURE))
    # one cut of the kit's size has the LEF's figure; a larger cut has less in proportion
    for name, _ in CUTS:
        cut = layers.get(name, {}).get("cut")
        if cut is None or cut <= 0:
            raise StrapError(f"{path}: no RESISTANCE for cut layer {name}")
        resistances[name] = cut * cut_size(path, layers, cut_sizes, name) ** 2
    return resistances


# group table

def parse_box(value, where):
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)):
        raise StrapError(f"{where}: a box is four numbers, x1 y1 x2 y2 in um")
    x1, y1, x2, y2 = map(float, value)
    if x2 <= x1 or y2 <= y1:
        raise StrapError(f"{where}: box {value} is empty")
    return (x1, y1, x2, y2)


def read_groups(path):
    path = Path(path)
    if not path.is_file():
        raise StrapError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StrapError(f"{path}: {error}") from None

    cells = {}
    for cell, entry in table.items():
        where = f"{path}: [{cell}]"
        if not isinstance(entry, dict):
            raise StrapError(f"{where}: not a table")
        unknown = set(entry) - CELL_KEYS
        if unknown:
            raise StrapError(f"{where}: unknown key {sorted(unknown)[0]}")
        parts = entry.get("parts", [])
        if not isinstance(parts, list) or not all(isinstance(p, str) for p in parts):
            raise StrapError(f"{where}: parts is a list of cell names")
        groups = []
        for number, raw in enumerate(entry.get("group", [])):
            here = f"{where} group {number + 1}"
            if not isinstance(raw, dict):
                raise StrapError(f"{here}: not a table")
            unknown = set(raw) - GROUP_KEYS
            if unknown:
                raise StrapError(f"{here}: unknown key {sorted(unknown)[0]}")
            for key in ("name", "net", "current_ma", "run"):
                if key not in raw:
                    raise StrapError(f"{here}: no {key}")
            if not isinstance(raw["name"], str) or not raw["name"]:
                raise StrapError(f"{here}: name is not a string")
            if not isinstance(raw["net"], str) or not raw["net"]:
                raise StrapError(f"{here}: net is not a string")
            if not isinstance(raw["run"], str) or not raw["run"].strip():
                raise StrapError(f"{here}: run must name the run that gave the current")
            current = raw["current_ma"]
            if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) \
                    or current <= 0:
                raise StrapError(f"{here}: current_ma must be a positive number")
            if ("box" in raw) == ("boxes" in raw):
                raise StrapError(f"{here}: give either box or boxes")
            raw_boxes = [raw["box"]] if "box" in raw else raw["boxes"]
            if not isinstance(raw_boxes, list) or not raw_boxes:
                raise StrapError(f"{here}: boxes is a list of boxes")
            boxes = [parse_box(value, here) for value in raw_boxes]
            if any(group.name == raw["name"] for group in groups):
                raise StrapError(f"{here}: group {raw['name']} is given twice")
            groups.append(Group(raw["name"], raw["net"], boxes, float(current)))
        cells[cell] = {"groups": groups, "parts": parts}

    for cell, entry in cells.items():
        for part in entry["parts"]:
            if part not in cells or part == cell:
                raise StrapError(f"{path}: [{cell}] part {part} has no table of its own")
    return cells


# layout

def read_cell(path, name):
    try:
        return read_layout(path, name)
    except RuleError as error:
        raise StrapError(str(error)) from None


def placements(layout, cell, name, trans=None):
    trans = trans or db.ICplxTrans()
    found = []
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for step in instance.cell_inst.each_cplx_trans():
            total = trans * step
            if child.name == name:
                found.append(total)
            else:
                found += placements(layout, child, name, total)
    return found


def cell_groups(layout, cell, table, name):
    """The groups of a cell and of the cells it places, in the cell's coordinates (dbu boxes)."""
    if name not in table:
        raise StrapError(f"the group table has no [{name}]")
    dbu = layout.dbu

    def scaled(box):
        return db.Box(*(round(v / dbu) for v in box))

    groups = [Group(group.name, group.net, [scaled(box) for box in group.boxes], group.current_ma)
              for group in table[name]["groups"]]
    for part in table[name]["parts"]:
        found = placements(layout, cell, part)
        if not found:
            raise StrapError(f"{name} places no {part}")
        for count, trans in enumerate(found):
            prefix = part if len(found) == 1 else f"{part}[{count}]"
            for group in cell_groups(layout, layout.cell(part), table, part):
                groups.append(Group(f"{prefix}.{group.name}", group.net,
                                    [trans * box for box in group.boxes], group.current_ma))
    if not groups:
        raise StrapError(f"the group table gives no group for {name}")
    return groups


def pin_labels(layout, cell, net):
    """(metal, point) of every label of the net on the cell's own metal layers."""
    found = []
    for metal, number in METALS:
        for purpose in (TEXT, PIN, DRAWING):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text() and shape.text.string == net:
                    offset = shape.text.trans.disp
                    found.append((metal, db.Point(offset.x, offset.y)))
    return found


def device_contacts(layout, cell):
    """Contacts on a device terminal: MOS source and drain, resistor heads. Never a tie."""
    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    nmos = (activ - psd) - nwell
    pmos = (activ & psd) & nwell
    resistor = region(GATPOLY).interacting(region(POLYRES))
    return region(CONT).inside(nmos + pmos + resistor)


# tiles and graph

def refine(cuts, longest):
    """Cut positions with extra ones, so that no interval is longer than longest (dbu)."""
    out = [cuts[0]]
    for low, high in zip(cuts, cuts[1:]):
        count = max(1, math.ceil((high - low) / longest))
        out += [low + round((high - low) * k / count) for k in range(1, count)] + [high]
    return out


class Bins:
    """Tiles by the squares of a coarse grid that they touch, to find the tiles under a box."""

    SIZE = 2000

    def __init__(self, tiles):
        self.tiles = tiles
        self.bins = {}
        for index, (x1, y1, x2, y2) in enumerate(tiles):
            for i in range(x1 // self.SIZE, (x2 - 1) // self.SIZE + 1):
                for j in range(y1 // self.SIZE, (y2 - 1) // self.SIZE + 1):
                    self.bins.setdefault((i, j), []).append(index)

    def overlapping(self, x1, y1, x2, y2):
        """(tile, x1, y1, x2, y2) of every tile that shares area with the box, clipped to it."""
        found = set()
        for i in range(x1 // self.SIZE, (x2 - 1) // self.SIZE + 1):
            for j in range(y1 // self.SIZE, (y2 - 1) // self.SIZE + 1):
                found.update(self.bins.get((i, j), ()))
        out = []
        for index in sorted(found):
            tx1, ty1, tx2, ty2 = self.tiles[index]
            left, bottom, right, top = max(x1, tx1), max(y1, ty1), min(x2, tx2), min(y2, ty2)
            if left < right and bottom < top:
                out.append((index, left, bottom, right, top))
        return out


def boxes_of(region):
    boxes = []
    for number, polygon in enumerate(region.merged().each()):
        if not polygon.is_rectilinear():
            raise StrapError(f"a non-Manhattan shape at {polygon.bbox()} is not handled")
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise StrapError(f"a shape at {polygon.bbox()} does not split into rectangles")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top, number))
    return boxes


def walk(first, second):
    """Pairs of intervals from two sorted cut lists that overlap, with the overlap."""
    i = k = 0
    while i < len(first) - 1 and k < len(second) - 1:
        overlap = min(first[i + 1], second[k + 1]) - max(first[i], second[k])
        if overlap > 0:
            yield i, k, overlap
        if first[i + 1] < second[k + 1]:
            i += 1
        else:
            k += 1


class TileLayer:
    """One metal of the net, cut into tiles along its own outline.

    Each polygon is cut into rectangles, each rectangle again wherever a neighbouring one starts
    or ends along its edge, and further so that no tile is longer than its rectangle is wide
    (never below the floor). Neighbouring tiles carry the metal along their common edge.
    """

    def __init__(self, region, floor):
        pieces = boxes_of(region)
        touching = {}
        for index, (x1, y1, x2, y2, polygon) in enumerate(pieces):
            touching.setdefault(("bottom", polygon, y1), []).append(index)
            touching.setdefault(("top", polygon, y2), []).append(index)
            touching.setdefault(("left", polygon, x1), []).append(index)
            touching.setdefault(("right", polygon, x2), []).append(index)

        def neighbours(index, side):
            x1, y1, x2, y2, polygon = pieces[index]
            key = {"top": ("bottom", polygon, y2), "bottom": ("top", polygon, y1),
                   "right": ("left", polygon, x2), "left": ("right", polygon, x1)}[side]
            return touching.get(key, [])

        self.tiles, self.edges = [], []
        grids = []
        for index, (x1, y1, x2, y2, polygon) in enumerate(pieces):
            xs, ys = {x1, x2}, {y1, y2}
            for other in neighbours(index, "top") + neighbours(index, "bottom"):
                xs.update(x for x in pieces[other][0:3:2] if x1 < x < x2)
            for other in neighbours(index, "left") + neighbours(index, "right"):
                ys.update(y for y in pieces[other][1:4:2] if y1 < y < y2)
            xs = refine(sorted(xs), max(y2 - y1, floor))
            ys = refine(sorted(ys), max(x2 - x1, floor))
            first, columns, rows = len(self.tiles), len(xs) - 1, len(ys) - 1
            grids.append((xs, ys, first, columns, rows))
            for j in range(rows):
                for i in range(columns):
                    self.tiles.append((xs[i], ys[j], xs[i + 1], ys[j + 1]))
                    here = first + j * columns + i
                    if i + 1 < columns:
                        self.edges.append((here, here + 1, ys[j + 1] - ys[j]))
                    if j + 1 < rows:
                        self.edges.append((here, here + columns, xs[i + 1] - xs[i]))

        # rectangles side by side, along the overlap of their tiles
        for index in range(len(pieces)):
            xs, ys, first, columns, rows = grids[index]
            for other in neighbours(index, "top"):
                other_xs, _, other_first, _, _ = grids[other]
                for i, k, overlap in walk(xs, other_xs):
                    self.edges.append((first + (rows - 1) * columns + i, other_first + k, overlap))
            for other in neighbours(index, "right"):
                _, other_ys, other_first, other_columns, _ = grids[other]
                for j, k, overlap in walk(ys, other_ys):
                    self.edges.append((first + j * columns + columns - 1, other_first + k * other_columns, overlap))
        self.bins = Bins(self.tiles)


def centre_spacing(tiles, first, second):
    """Distance between the centres of neighbouring tiles, across their common edge (dbu)."""
    a, b = tiles[first], tiles[second]
    side_by_side = (a[:, 2] == b[:, 0]) | (b[:, 2] == a[:, 0])
    across = (a[:, 2] - a[:, 0] + b[:, 2] - b[:, 0]) / 2
    along = (a[:, 3] - a[:, 1] + b[:, 3] - b[:, 1]) / 2
    return np.where(side_by_side, across, along)


class NetGraph:
    def __init__(self, net_shapes, limits, dbu, floor, resistances=None):
        floor = max(1, round(floor / dbu))
        self.layers, self.offsets = {}, {}
        starts, ends, capacities, tags, conductances = [], [], [], [], []
        self.tag_names = []
        offset = 0

        # a tile's resistance runs from its centre to its neighbour's, across their common edge
        for metal, _ in METALS:
            layer = TileLayer(net_shapes[metal], floor)
            self.layers[metal], self.offsets[metal] = layer, offset
            edges = np.array(layer.edges, dtype=np.int64).reshape(-1, 3)
            starts.append(edges[:, 0] + offset)
            ends.append(edges[:, 1] + offset)
            capacities.append(edges[:, 2] * dbu * limits[metal])
            tags.append(np.full(len(edges), len(self.tag_names)))
            if resistances is not None:
                tiles = np.array(layer.tiles, dtype=np.int64).reshape(-1, 4)
                spacing = centre_spacing(tiles, edges[:, 0], edges[:, 1])
                conductances.append(edges[:, 2] / (resistances[metal] * spacing))
            self.tag_names.append(metal)
            offset += len(layer.tiles)

        # a cut joins the tiles above and below it by the area that all three share
        for (cut, _), (lower, _), (upper, _) in zip(CUTS, METALS[:-1], METALS[1:]):
            joins = []
            for x1, y1, x2, y2, _ in boxes_of(net_shapes[cut]):
                for tile, *clipped in self.layers[lower].bins.overlapping(x1, y1, x2, y2):
                    for other, left, bottom, right, top in self.layers[upper].bins.overlapping(*clipped):
                        joins.append((tile + self.offsets[lower], other + self.offsets[upper],
                                      (right - left) * (top - bottom)))
            joins = np.array(joins, dtype=np.int64).reshape(-1, 3)
            starts.append(joins[:, 0])
            ends.append(joins[:, 1])
            capacities.append(joins[:, 2] * dbu * dbu * limits[cut])
            tags.append(np.full(len(joins), len(self.tag_names)))
            if resistances is not None:
                conductances.append(joins[:, 2] * dbu * dbu / resistances[cut])
            self.tag_names.append(cut)

        self.size = offset
        capacity = np.rint(np.concatenate(capacities) * NANOAMPERE_PER_MA).astype(np.int64)
        keep = capacity > 0
        self.start = np.concatenate(starts)[keep]
        self.end = np.concatenate(ends)[keep]
        self.capacity = capacity[keep]
        self.tag = np.concatenate(tags)[keep]
        self.conductance = np.concatenate(conductances)[keep] if resistances is not None else None

    def nodes(self, metal, region):
        layer, found = self.layers[metal], set()
        for x1, y1, x2, y2, _ in boxes_of(region):
            found.update(tile for tile, *_ in layer.bins.overlapping(x1, y1, x2, y2))
        return np.array(sorted(found), dtype=np.int64) + self.offsets[metal]

    def flow(self, sources, sinks, caps=None):
        """Largest current from the sources to the sinks, in mA, and the layer of the narrowest cut.

        sinks is a list of node arrays; with caps, each list's current is held to its cap (mA).
        """
        source, target = self.size, self.size + 1
        extra = len(sinks) if caps is not None else 0
        starts = [self.start, self.end, np.full(sources.size, source)]
        ends = [self.end, self.start, sources]
        capacities = [self.capacity, self.capacity, np.full(sources.size, UNBOUNDED)]
        for number, nodes in enumerate(sinks):
            drain = self.size + 2 + number if caps is not None else target
            starts.append(nodes)
            ends.append(np.full(nodes.size, drain))
            capacities.append(np.full(nodes.size, UNBOUNDED))
            if caps is not None:
                starts.append(np.array([drain]))
                ends.append(np.array([target]))
                capacities.append(np.array([round(caps[number] * NANOAMPERE_PER_MA)]))
        size = self.size + 2 + extra
        graph = coo_matrix((np.concatenate(capacities).astype(np.int32),
                            (np.concatenate(starts), np.concatenate(ends))), shape=(size, size)).tocsr()
        result = maximum_flow(graph, source, target)

        residual = (graph - result.flow).tocsr()
        residual.data[residual.data < 0] = 0
        residual.eliminate_zeros()
        reached = np.zeros(size, bool)
        reached[breadth_first_order(residual, source, directed=True, return_predecessors=False)] = True
        crossing = reached[self.start] & ~reached[self.end]
        crossing_back = reached[self.end] & ~reached[self.start]
        share = np.bincount(np.concatenate([self.tag[crossing], self.tag[crossing_back]]),
                            weights=np.concatenate([self.capacity[crossing], self.capacity[crossing_back]]),
                            minlength=len(self.tag_names))
        layer = self.tag_names[int(np.argmax(share))] if share.sum() > 0 else "-"
        return result.flow_value / NANOAMPERE_PER_MA, layer

    def laplacian(self, merge):
        """The tiles' conductance matrix, each tile numbered as merge gives it.

        A tile numbered -1 is grounded, so its branches add to its neighbours' diagonal only.
        """
        if self.conductance is None:
            raise StrapError("the net was read without resistances")
        first, second = merge[self.start], merge[self.end]
        apart = first != second
        first, second, conductance = first[apart], second[apart], self.conductance[apart]
        both = (first >= 0) & (second >= 0)
        size = int(merge.max()) + 1
        rows = np.concatenate([first[both], second[both], first[first >= 0], second[second >= 0]])
        columns = np.concatenate([second[both], first[both], first[first >= 0], second[second >= 0]])
        values = np.concatenate([-conductance[both], -conductance[both],
                                 conductance[first >= 0], conductance[second >= 0]])
        return coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()

    def reached(self, sources):
        """Tiles joined to the sources."""
        adjacency = coo_matrix((np.ones(self.start.size), (self.start, self.end)), shape=(self.size, self.size))
        adjacency = (adjacency + adjacency.T).tocsr()
        seen = np.zeros(self.size, bool)
        seen[sources] = True
        frontier = np.unique(sources)
        while frontier.size:
            neighbours = np.unique(adjacency[frontier].indices)
            frontier = neighbours[~seen[neighbours]]
            seen[frontier] = True
        return seen

    def ports(self, sources, sinks):
        """Tile numbers with the pin grounded (-1) and each sink list shorted into one port (0, 1, ...).

        Tiles that no current from the pin can reach are dropped (-1 too), and a sink list that
        holds none of the reached tiles fails.
        """
        seen = self.reached(sources)
        pin = np.zeros(self.size, bool)
        pin[sources] = True
        merge = np.full(self.size, -1, np.int64)
        for port, nodes in enumerate(sinks):
            if np.any(pin[nodes]):
                raise StrapError(f"sink {port + 1} lies under the pin shape")
            nodes = nodes[seen[nodes]]
            if nodes.size == 0:
                raise StrapError(f"sink {port + 1} is not joined to the pin")
            if np.any(merge[nodes] >= 0):
                raise StrapError(f"sink {port + 1} shares tiles with another sink")
            merge[nodes] = port
        inner = seen & (merge < 0) & ~pin
        merge[inner] = len(sinks) + np.arange(int(inner.sum()))
        return merge

    def reduce(self, sources, sinks):
        """The ports' conductance matrix in siemens, the pin grounded and each sink list one port."""
        count = len(sinks)
        matrix = self.laplacian(self.ports(sources, sinks))
        ports, rest = matrix[:count, :count].toarray(), matrix[count:, count:]
        if rest.shape[0] == 0:
            return ports
        coupling = matrix[count:, :count].toarray()
        return ports - matrix[:count, count:] @ splu(rest).solve(coupling)

    def resistance(self, sources, sinks):
        """Resistance in ohm from the pin to the sinks shorted together, and the layer that holds
        the largest part of it (by the power that 1 A dissipates in each layer)."""
        merge = self.ports(sources, [sinks])
        matrix = self.laplacian(merge)
        injected = np.zeros(matrix.shape[0])
        injected[0] = 1.0
        potential = splu(matrix).solve(injected)

        tiles = np.where(merge >= 0, potential[np.maximum(merge, 0)], 0.0)
        drop = tiles[self.start] - tiles[self.end]
        share = np.bincount(self.tag, weights=self.conductance * drop * drop, minlength=len(self.tag_names))
        return potential[0], self.tag_names[int(np.argmax(share))]


def net_shapes(layout, cell, metal, point):
    """The shapes of the net under a point of a metal, on every metal and cut layer."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, number in METALS + CUTS:
        regions[name] = extractor.make_layer(layout.layer(number, DRAWING), name)
    for (cut, _), (lower, _), (upper, _) in zip(CUTS, METALS[:-1], METALS[1:]):
        extractor.connect(regions[lower])
        extractor.connect(regions[cut])
        extractor.connect(regions[lower], regions[cut])
        extractor.connect(regions[cut], regions[upper])
    extractor.connect(regions[METALS[-1][0]])
    extractor.extract_netlist()
    net = extractor.probe_net(regions[metal], point)
    if net is None:
        return None
    return {name: extractor.shapes_of_net(net, regions[name], True) for name, _ in METALS + CUTS}


def survey(gds, cell_name, groups_path=DEFAULT_GROUPS, lef=None, floor=FLOOR, only=None, temperature=HOT):
    """Every group's check and each net's check of all its groups together, with their
    resistances at the temperature, and each net reduced to its pin and groups.

    only keeps the groups whose names start with it, for example those of one placed cell.
    """
    lef = lef or default_lef()
    limits = read_limits(lef)
    resistances = read_resistances(lef, temperature)
    table = read_groups(groups_path)
    layout, cell = read_cell(gds, cell_name)
    groups = cell_groups(layout, cell, table, cell_name)
    if only is not None:
        groups = [group for group in groups if group.name.startswith(only)]
        if not groups:
            raise StrapError(f"no group of {cell_name} starts with {only}")
    contacts = device_contacts(layout, cell)

    checks, networks = [], []
    for net in sorted({group.net for group in groups}):
        labels = pin_labels(layout, cell, net)
        if not labels:
            raise StrapError(f"{cell_name} has no pin label {net}")
        metal, point = labels[0]
        pin_index = layout.find_layer(dict(METALS)[metal], PIN)
        pins = db.Region(cell.begin_shapes_rec(pin_index)) if pin_index is not None else db.Region()
        pins = pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if pins.is_empty():
            raise StrapError(f"{cell_name}: label {net} stands on no {metal} pin shape")
        shapes = net_shapes(layout, cell, metal, point)
        if shapes is None:
            raise StrapError(f"{cell_name}: label {net} stands on no {metal}")

        graph = NetGraph(shapes, limits, layout.dbu, floor, resistances)
        sources = graph.nodes(metal, shapes[metal] & pins)
        if sources.size == 0:
            raise StrapError(f"{cell_name}: the pin shape of {net} holds no metal of the net")

        own = [group for group in groups if group.net == net]
        sinks = []
        for group in own:
            area = db.Region()
            for box in group.boxes:
                area.insert(box)
            terminals = contacts.inside(area)
            sinks.append(graph.nodes("Metal1", shapes["Metal1"] & terminals))

        for group, nodes in zip(own, sinks):
            if nodes.size == 0:
                checks.append(Check(cell_name, net, group.name, 0.0, group.current_ma, "no device contact on the net"))
                continue
            cut, layer = graph.flow(sources, [nodes])
            checks.append(Check(cell_name, net, group.name, cut, group.current_ma, layer,
                                *graph.resistance(sources, nodes)))

        total = sum(group.current_ma for group in own)
        carried, layer = graph.flow(sources, sinks, caps=[2.0 * group.current_ma for group in own])
        every = np.unique(np.concatenate(sinks))
        checks.append(Check(cell_name, net, "all groups", carried, total, layer,
                            *(graph.resistance(sources, every) if every.size else (math.nan, "-"))))

        if all(nodes.size for nodes in sinks):
            networks.append(Network(cell_name, net, [group.name for group in own],
                                    branches(graph.reduce(sources, sinks), [group.name for group in own])))
    return checks, networks


def measure(gds, cell_name, groups_path=DEFAULT_GROUPS, lef=None, floor=FLOOR, only=None, temperature=HOT):
    return survey(gds, cell_name, groups_path, lef, floor, only, temperature)[0]


def branches(matrix, names):
    """Resistors (first, second, ohm) that have the ports' conductance matrix, the pin as ground."""
    scale = np.abs(matrix).max()
    found = []
    for k, name in enumerate(names):
        pairs = [("pin", name, matrix[k].sum())]
        pairs += [(name, names[j], -matrix[k, j]) for j in range(k + 1, len(names))]
        for first, second, conductance in pairs:
            if conductance < -1e-9 * scale:
                raise StrapError(f"the reduced net has a negative branch from {first} to {second}")
            if conductance > 1e-9 * scale:
                found.append((first, second, 1.0 / conductance))
    return found


def report(checks):
    lines = []
    for check in checks:
        verdict = "holds" if check.holds else "MISS"
        lines.append(f"{check.cell} {check.net:<4} {check.group:<24} cut {check.cut_ma:8.3f} mA  "
                     f"current {check.current_ma:7.3f} mA  ratio {check.ratio:6.2f}  "
                     f"narrowest {check.layer:<10} {verdict:<5}  "
                     f"resistance {check.resistance_ohm:8.4f} ohm  mostly {check.resistive_layer}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="supply_straps",
        description="Narrowest cut of each supply net from its pin to each device group, as a current")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--groups", default=str(DEFAULT_GROUPS), help="group table (TOML)")
    parser.add_argument("--lef", help="tech LEF with the DC limits (default: the kit's)")
    parser.add_argument("--floor", type=float, default=FLOOR, help="shortest side of a tile, um")
    parser.add_argument("--temperature", type=float, default=HOT,
                        help=f"temperature of the sheet resistances, C (default {HOT:g})")
    arguments = parser.parse_args(argv)
    try:
        checks = measure(arguments.gds, arguments.cell, arguments.groups, arguments.lef, arguments.floor,
                         temperature=arguments.temperature)
    except StrapError as error:
        print(f"supply_straps: error: {error}", file=sys.stderr)
        return 2
    for line in report(checks):
        print(line)
    misses = [check for check in checks if not check.holds]
    if misses:
        print(f"supply_straps: {arguments.cell}: {len(misses)} of {len(checks)} supply checks miss twice their current")
        return 1
    print(f"supply_straps: {arguments.cell}: every supply check carries twice its current")
    return 0


if __name__ == "__main__":
    sys.exit(main())
