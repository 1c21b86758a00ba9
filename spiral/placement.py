import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .coil import CoilError, _check_keys, load, read_toml
from .coil import _number as _any_number

CLEARANCE = 30.0          # um, coil to coil and coil to block, edge to edge
ROTATIONS = (0, 90, 180, 270)
WINDINGS = ("clockwise", "counterclockwise")

BLOCK_KEYS = {"x", "y", "width", "height"}
SUBCIRCUIT_KEYS = {"name", "ports", "ground"}
COIL_KEYS = {"file", "x", "y", "rotation", "winding", "p1", "p2"}
COIL_FILE_KEYS = {"stack", "turns", "outer", "layer"}
SPICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def gap(self, other):
        """Edge-to-edge distance, negative when the two overlap."""
        dx = max(other.left - self.right, self.left - other.right)
        dy = max(other.bottom - self.top, self.bottom - other.top)
        if dx < 0 and dy < 0:
            return max(dx, dy)
        return float(np.hypot(max(dx, 0.0), max(dy, 0.0)))


@dataclass
class Placed:
    coil: object
    x: float              # centre, um
    y: float
    rotation: int
    winding: str
    p1: str
    p2: str

    @property
    def box(self):
        half = self.coil.outer * 1e6 / 2
        return Box(self.x - half, self.y - half, self.x + half, self.y + half)


@dataclass
class Placement:
    name: str             # the combined subcircuit
    ports: tuple
    ground: str           # the port that carries the substrate
    block: Box
    coils: dict           # name to Placed, in the file's order


def _number(table, key, where):
    return _any_number(table, key, where, positive=False)


def load_placement(path):
    path = Path(path)
    name = path.name
    data = read_toml(path)
    if COIL_FILE_KEYS & set(data):
        raise CoilError(f"{name}: this is a coil file, which 'spiral build' reads, not a placement")

    for table in ("subcircuit", "block"):
        if table not in data:
            raise CoilError(f"{name}: missing table [{table}]")
    for key, table in data.items():
        if not isinstance(table, dict):
            raise CoilError(f"{name}: unknown key '{key}'")
    subcircuit, ports, ground = _subcircuit(data["subcircuit"], f"{name} [subcircuit]")

    table = data["block"]
    where = f"{name} [block]"
    _check_keys(table, BLOCK_KEYS, where)
    x, y = _number(table, "x", where), _number(table, "y", where)
    width, height = _number(table, "width", where), _number(table, "height", where)
    if width <= 0 or height <= 0:
        raise CoilError(f"{where}: the block needs a positive width and height")
    block = Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    coils = {}
    for coil_name, table in data.items():
        if coil_name in ("subcircuit", "block"):
            continue
        where = f"{name} [{coil_name}]"
        _check_keys(table, COIL_KEYS, where)
        for key in ("file", "p1", "p2"):
            if key not in table:
                raise CoilError(f"{where}: missing key '{key}'")
        for key in ("p1", "p2"):
            if table[key] not in ports:
                raise CoilError(f"{where}: {key} '{table[key]}' is not a port of {subcircuit}")
        if table["p1"] == table["p2"]:
            raise CoilError(f"{where}: p1 and p2 are both {table['p1']}")
        source = path.parent / table["file"]
        coil = load(source)
        if coil.name != coil_name:
            raise CoilError(f"{where}: file {table['file']} holds {coil.name}, not {coil_name}")
        rotation = table.get("rotation")
        if rotation not in ROTATIONS or isinstance(rotation, bool):
            raise CoilError(f"{where}: rotation must be one of 0, 90, 180 or 270, not {rotation!r}")
        winding = table.get("winding")
        if winding not in WINDINGS:
            raise CoilError(f"{where}: winding must be clockwise or counterclockwise, "
                            f"not {winding!r}")
        coils[coil_name] = Placed(coil, _number(table, "x", where), _number(table, "y", where),
                                  rotation, winding, table["p1"], table["p2"])

    if not coils:
        raise CoilError(f"{name}: no coil is placed")
    used = {net for placed in coils.values() for net in (placed.p1, placed.p2)}
    for port in ports:
        if port != ground and port not in used:
            raise CoilError(f"{name}: port {port} of {subcircuit} is on no coil")
    _check_clearance(name, block, coils)
    return Placement(subcircuit, ports, ground, block, coils)


def _subcircuit(table, where):
    _check_keys(table, SUBCIRCUIT_KEYS, where)
    for key in SUBCIRCUIT_KEYS:
        if key not in table:
            raise CoilError(f"{where}: missing key '{key}'")
    name, ports, ground = table["name"], table["ports"], table["ground"]
    if not isinstance(name, str) or not SPICE_NAME.fullmatch(name):
        raise CoilError(f"{where}: '{name}' is not a usable subcircuit name")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and SPICE_NAME.fullmatch(port) for port in ports):
        raise CoilError(f"{where}: ports must be a list of net names")
    if len({port.lower() for port in ports}) != len(ports):
        raise CoilError(f"{where}: a port is named twice")
    if ground not in ports:
        raise CoilError(f"{where}: ground '{ground}' is not one of the ports")
    return name, tuple(ports), ground


def _check_clearance(name, block, coils):
    names = list(coils)
    for k, first in enumerate(names):
        gap = coils[first].box.gap(block)
        if gap < CLEARANCE - 1e-9:
            what = "overlaps" if gap < 0 else f"is {gap:.1f} um from"
            raise CoilError(f"{name}: {first} {what} the block (at least {CLEARANCE:g} um)")
        for second in names[k + 1:]:
            gap = coils[first].box.gap(coils[second].box)
            if gap < CLEARANCE - 1e-9:
                what = "overlaps" if gap < 0 else f"is {gap:.1f} um from"
                raise CoilError(f"{name}: {first} {what} {second} (at least {CLEARANCE:g} um)")
