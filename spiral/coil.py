import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import stack


class CoilError(Exception):
    pass


@dataclass
class Metal:
    thickness: float      # m
    sheet: float          # ohm per square at the nominal corner and temperature
    tc1: float            # 1/K, or 0 for a plain metal
    parameter: str | None  # SPICE parameter that carries the sheet resistance


@dataclass
class Coil:
    name: str
    outer: float          # m
    width: float
    spacing: float
    turns: float
    height: float         # coil above the ground plane, m
    layer: str
    process: str
    metals: list = field(default_factory=list)
    conductor_thickness: float = 0.0   # m, bottom of the lowest metal to top of the highest
    line_height: float = 0.0           # m, dielectric under the lowest metal
    permittivity: float = 1.0
    resistivity: float | None = None   # ohm m, None on an insulating substrate
    shunt: bool = False

    @property
    def sheets(self):
        return [metal.sheet for metal in self.metals]

    @property
    def pitch(self):
        return self.width + self.spacing


TOP_KEYS = {"outer", "width", "spacing", "turns", "layer", "height", "stack"}
STACK_KEYS = {
    "sg13g2": {"process": True, "shunt": False, "resistivity": False},
    "dielectric": {"process": True, "permittivity": True, "thickness": True, "conductivity": True},
}


def _number(table, key, where, positive=True):
    if key not in table:
        raise CoilError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CoilError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and not value > 0:
        raise CoilError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def _check_keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise CoilError(f"{where}: unknown key '{unknown[0]}'")


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CoilError(f"{path.name}: no such file") from None
    except IsADirectoryError:
        raise CoilError(f"{path.name}: a folder, not a TOML file") from None
    except tomllib.TOMLDecodeError as error:
        raise CoilError(f"{path.name}: {error}") from None


def load(path):
    path = Path(path)
    data = read_toml(path)
    if "subcircuit" in data or "block" in data:
        raise CoilError(f"{path.name}: this is a placement file, which 'spiral couple' reads, not a coil")
    return parse(data, path.stem, path.name)


def parse(data, name, where=None):
    where = where or name
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise CoilError(f"{where}: '{name}' is not a usable subcircuit name")
    _check_keys(data, TOP_KEYS, where)

    outer = _number(data, "outer", where)
    width = _number(data, "width", where)
    spacing = _number(data, "spacing", where)
    turns = _number(data, "turns", where)
    height = _number(data, "height", where)
    if "layer" not in data:
        raise CoilError(f"{where}: missing key 'layer'")
    layer = data["layer"]
    if "stack" not in data:
        raise CoilError(f"{where}: missing table [stack]")
    table = data["stack"]
    if not isinstance(table, dict):
        raise CoilError(f"{where}: 'stack' must be a table")
    process = table.get("process")
    if process not in STACK_KEYS:
        raise CoilError(f"{where}: unknown stack process {process!r} (sg13g2 or dielectric)")
    _check_keys(table, STACK_KEYS[process], f"{where} [stack]")

    if abs(turns * 4 - round(turns * 4)) > 1e-9:
        raise CoilError(f"{where}: turns must be a multiple of 0.25, not {turns}")
    if turns < 1:
        raise CoilError(f"{where}: a coil needs at least one turn, not {turns}")

    coil = Coil(name=name, outer=outer * 1e-6, width=width * 1e-6, spacing=spacing * 1e-6,
                turns=turns, height=height * 1e-6, layer=layer, process=process)
    if process == "sg13g2":
        _sg13g2(coil, table, where)
    else:
        _dielectric(coil, table, where)

    _check_fit(coil, where)
    return coil


def _sg13g2(coil, table, where):
    if coil.layer not in stack.LAYERS:
        raise CoilError(f"{where}: unknown layer {coil.layer!r} for sg13g2 "
                        f"({', '.join(stack.LAYERS)})")
    shunt = table.get("shunt", False)
    if not isinstance(shunt, bool):
        raise CoilError(f"{where} [stack]: 'shunt' must be true or false")
    if shunt and coil.layer != "TopMetal2":
        raise CoilError(f"{where}: a TopMetal1 shunt needs the coil on TopMetal2")
    coil.shunt = shunt

    layers = [coil.layer] + (["TopMetal1"] if shunt else [])
    for name in layers:
        rules = stack.LAYERS[name]
        if coil.width * 1e6 < rules["min_width"] - 1e-9:
            raise CoilError(f"{where}: width {coil.width * 1e6:g} um is below the "
                            f"{name} minimum of {rules['min_width']} um")
        if coil.spacing * 1e6 < rules["min_spacing"] - 1e-9:
            raise CoilError(f"{where}: spacing {coil.spacing * 1e6:g} um is below the "
                            f"{name} minimum of {rules['min_spacing']} um")
        coil.metals.append(Metal(rules["thickness"] * 1e-6, rules["sheet"], rules["tc1"],
                                 rules["parameter"]))

    top = stack.LAYERS[coil.layer]
    bottom = stack.LAYERS[layers[-1]]["bottom"]
    coil.conductor_thickness = (top["bottom"] + top["thickness"] - bottom) * 1e-6
    coil.line_height = bottom * 1e-6
    coil.permittivity = stack.OXIDE_PERMITTIVITY
    resistivity = table.get("resistivity", stack.SUBSTRATE_RESISTIVITY * 100)
    if isinstance(resistivity, bool) or not isinstance(resistivity, (int, float)) or resistivity <= 0:
        raise CoilError(f"{where} [stack]: 'resistivity' must be a positive number of ohm cm")
    coil.resistivity = resistivity / 100
    if coil.height * 1e6 <= top["bottom"] + top["thickness"]:
        raise CoilError(f"{where}: height {coil.height * 1e6:g} um puts the ground plane "
                        f"above the silicon surface")


def _dielectric(coil, table, where):
    if coil.layer != "metal":
        raise CoilError(f"{where}: unknown layer {coil.layer!r} for a dielectric stack (metal)")
    where_stack = f"{where} [stack]"
    permittivity = _number(table, "permittivity", where_stack)
    thickness = _number(table, "thickness", where_stack) * 1e-6
    conductivity = _number(table, "conductivity", where_stack)
    if permittivity < 1:
        raise CoilError(f"{where_stack}: 'permittivity' must be at least 1, not {permittivity}")
    coil.metals.append(Metal(thickness, 1 / (conductivity * thickness), 0.0, None))
    coil.conductor_thickness = thickness
    coil.line_height = coil.height
    coil.permittivity = permittivity


def _check_fit(coil, where):
    count = int(round(4 * coil.turns))
    pitch = coil.pitch
    innermost = coil.outer - coil.width - ((count - 2) // 2) * pitch
    if innermost - coil.width < pitch - 1e-12:
        raise CoilError(f"{where}: {coil.turns:g} turns of {coil.width * 1e6:g} um width and "
                        f"{coil.spacing * 1e6:g} um spacing do not fit an outer size of "
                        f"{coil.outer * 1e6:g} um")
