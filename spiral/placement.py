from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .coil import CoilError, _check_keys, load, read_toml
from .coil import _number as _any_number

# coil, P1 net and P2 net of the combined subcircuit
CONNECTIONS = {
    "coil_lg": ("RFIN", "GIN"),
    "coil_ls": ("SRC", "VSS"),
    "coil_ld": ("VDD", "DRN"),
}
GROUND = "VSS"
CLEARANCE = 30.0          # um, coil to coil and coil to block, edge to edge
ROTATIONS = (0, 90, 180, 270)
WINDINGS = ("clockwise", "counterclockwise")

BLOCK_KEYS = {"x", "y", "width", "height"}
COIL_KEYS = {"file", "x", "y", "rotation", "winding"}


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
    block: Box
    coils: dict           # name to Placed, in the order of CONNECTIONS


def _number(table, key, where):
    return _any_number(table, key, where, positive=False)


def load_placement(path):
    path = Path(path)
    name = path.name
    data = read_toml(path)

    _check_keys(data, {"block", *CONNECTIONS}, name)
    if "block" not in data:
        raise CoilError(f"{name}: missing table [block]")
    for coil in CONNECTIONS:
        if coil not in data:
            raise CoilError(f"{name}: missing table [{coil}]")

    table = data["block"]
    where = f"{name} [block]"
    _check_keys(table, BLOCK_KEYS, where)
    x, y = _number(table, "x", where), _number(table, "y", where)
    width, height = _number(table, "width", where), _number(table, "height", where)
    if width <= 0 or height <= 0:
        raise CoilError(f"{where}: the block needs a positive width and height")
    block = Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    coils = {}
    for coil_name, (p1, p2) in CONNECTIONS.items():
        table = data[coil_name]
        where = f"{name} [{coil_name}]"
        _check_keys(table, COIL_KEYS, where)
        if "file" not in table:
            raise CoilError(f"{where}: missing key 'file'")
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
                                  rotation, winding, p1, p2)

    _check_clearance(name, block, coils)
    return Placement(block, coils)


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
