#!/usr/bin/env python3
import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
VERSION = "xschem version=3.4.7 file_version=1.2"

SPICE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# ngspice ties gnd to its global ground, whatever subcircuit it sits in
RESERVED_NETS = {"gnd"}

TABLE_KEYS = {"name", "ports", "device"}
DEVICE_KEYS = {"name", "symbol", "pins", "params", "count", "why"}
MAX_COUNT = 64
ROW_LENGTH = 6
BLOCKS_PER_COLUMN = 5


@dataclass(frozen=True)
class Symbol:
    path: str
    pins: dict
    required: tuple
    defaults: dict
    integers: tuple = ()
    multiplier: bool = True
    plain_numbers: bool = False

    def attributes(self, name, pins, params):
        values = {**self.defaults, **params}
        if self.plain_numbers:
            values = {key: plain(value) for key, value in values.items()}
        model = Path(self.path).stem
        lines = [f"name={name}"]
        lines += [f"{key}={values[key]}" for key in (*self.required, *self.defaults)]
        if "body" in pins:
            lines.append(f"body={pins['body']}")
        if self.multiplier:
            lines.append("m=1")
        lines += [f"model={model}", "spiceprefix=X"]
        return lines


MOS_PINS = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
PMOS_PINS = {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}
TWO_PINS = {"P": (0, -30), "M": (0, 30)}

SYMBOLS = {
    "sg13_lv_nmos": Symbol("sg13g2_pr/sg13_lv_nmos.sym", MOS_PINS, ("w", "l"), {"ng": 1}, ("ng",)),
    "sg13_lv_pmos": Symbol("sg13g2_pr/sg13_lv_pmos.sym", PMOS_PINS, ("w", "l"), {"ng": 1}, ("ng",)),
    "rppd": Symbol("sg13g2_pr/rppd.sym", {**TWO_PINS, "body": None}, ("w", "l"), {"b": 0}, ("b",)),
    "cap_cmim": Symbol("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}, ("w", "l"), {}),
    # the kit's tap symbols evaluate R from w and l in Tcl, which reads no SPICE suffixes
    "ptap1": Symbol("sg13g2_pr/ptap1.sym", TWO_PINS, ("w", "l"), {}, multiplier=False, plain_numbers=True),
    "ntap1": Symbol("sg13g2_pr/ntap1.sym", TWO_PINS, ("w", "l"), {}, multiplier=False, plain_numbers=True),
}


class TableError(Exception):
    pass


@dataclass
class Device:
    name: str
    symbol: Symbol
    pins: dict
    params: dict
    count: int
    why: str

    def instances(self):
        if self.count == 1:
            return [self.name]
        return [f"{self.name}_{index}" for index in range(1, self.count + 1)]


@dataclass
class Cell:
    name: str
    source: str
    ports: list
    devices: list

    def direction(self, port):
        if port.upper().startswith(("VDD", "VSS")):
            return "inout"
        terminals = [(device, pin) for device in self.devices for pin, net in device.pins.items() if net == port]
        if any(pin in ("B", "body") for _, pin in terminals):
            return "inout"
        if any(pin == "G" for _, pin in terminals):
            return "in"
        if any(pin == "D" for _, pin in terminals):
            return "out"
        return "inout"


def plain(value):
    if isinstance(value, str):
        match = SPICE_NUMBER.fullmatch(value)
        value = float(match[1] + (match[2] or "")) * SCALES[(match[3] or "").lower()]
    return f"{value:.6g}"


def check_name(what, value):
    if not isinstance(value, str) or not SPICE_NAME.fullmatch(value):
        raise TableError(f"{what} {value!r} is not a legal SPICE name")
    if value.lower() in RESERVED_NETS:
        raise TableError(f"{what} {value!r} is reserved by ngspice")
    return value


def check_keys(what, table, allowed, required):
    if not isinstance(table, dict):
        raise TableError(f"{what} must be a table")
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise TableError(f"{what} has unknown key {unknown[0]!r}")
    missing = [key for key in sorted(required) if key not in table]
    if missing:
        raise TableError(f"{what} lacks key {missing[0]!r}")


def check_param(what, key, value, integer):
    if isinstance(value, bool):
        raise TableError(f"{what} param {key} must be a number")
    if integer:
        if not isinstance(value, int) or value < 0 or key == "ng" and value < 1:
            raise TableError(f"{what} param {key} must be a {'positive' if key == 'ng' else 'non-negative'} integer")
        return value
    if isinstance(value, (int, float)):
        if value <= 0:
            raise TableError(f"{what} param {key} must be positive")
        return value
    if not isinstance(value, str) or not SPICE_NUMBER.fullmatch(value) or value.startswith(("-", "+")):
        raise TableError(f"{what} param {key} {value!r} is not a positive SPICE number")
    if float(plain(value)) <= 0:
        raise TableError(f"{what} param {key} must be positive")
    return value


def read_device(index, entry):
    given = entry.get("name") if isinstance(entry, dict) else None
    what = f"device {given}" if isinstance(given, str) else f"device {index + 1}"
    check_keys(what, entry, DEVICE_KEYS, {"name", "symbol", "pins", "params"})
    name = check_name(f"{what} name", entry["name"])
    what = f"device {name}"

    symbol_name = entry["symbol"]
    if not isinstance(symbol_name, str) or symbol_name not in SYMBOLS:
        raise TableError(f"{what} has unknown symbol {symbol_name!r} (known: {', '.join(SYMBOLS)})")
    symbol = SYMBOLS[symbol_name]

    pins = entry["pins"]
    check_keys(f"{what} pins", pins, set(symbol.pins), set(symbol.pins))
    pins = {pin: check_name(f"{what} pin {pin} net", pins[pin]) for pin in symbol.pins}

    params = entry["params"]
    check_keys(f"{what} params", params, {*symbol.required, *symbol.defaults}, set(symbol.required))
    params = {key: check_param(what, key, params[key], key in symbol.integers) for key in (*symbol.required, *symbol.defaults) if key in params}

    count = entry.get("count", 1)
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MAX_COUNT:
        raise TableError(f"{what} count must be an integer from 1 to {MAX_COUNT}")

    why = entry.get("why", "")
    if not isinstance(why, str) or "\n" in why:
        raise TableError(f"{what} why must be a one-line string")

    return Device(name, symbol, pins, params, count, why.strip())


def read_table(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise TableError(error.strerror.lower()) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"not TOML: {error}") from None

    check_keys("table", table, TABLE_KEYS, TABLE_KEYS)
    name = check_name("cell name", table["name"])
    if name != path.stem:
        raise TableError(f"cell name {name!r} differs from the file name {path.stem!r}")

    ports = table["ports"]
    if not isinstance(ports, list) or not ports:
        raise TableError("ports must be a non-empty list")
    ports = [check_name("port", port) for port in ports]

    entries = table["device"]
    if not isinstance(entries, list) or not entries:
        raise TableError("device must be a non-empty array of tables")
    devices = [read_device(index, entry) for index, entry in enumerate(entries)]

    # ngspice folds case, so names that differ in case only would merge
    seen = set()
    for device in devices:
        for instance in device.instances():
            if instance.lower() in seen:
                raise TableError(f"instance name {instance!r} is used twice")
            seen.add(instance.lower())
    spellings = {}
    for net in [*ports, *(net for device in devices for net in device.pins.values())]:
        other = spellings.setdefault(net.lower(), net)
        if other != net:
            raise TableError(f"nets {other!r} and {net!r} differ in case only")
    if len({port.lower() for port in ports}) != len(ports):
        raise TableError("a port is listed twice")
    # a port may stay open, so that every cell of a level keeps one port list
    used = {net for device in devices for net in device.pins.values()}
    for port in ports:
        if port not in used:
            print(f"draw.py: {path}: note: port {port!r} is on no device", file=sys.stderr)

    try:
        source = path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        source = path.name
    return Cell(name, source, ports, devices)


def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def note(cell):
    return f"Generated by xschem/draw.py from {cell.source}. Edit the table and rerun draw.py."


def label(x, y, net, flip, index):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}"


def schematic(cell):
    lines = [f"v {{{VERSION}", f"* {note(cell)}", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{escape(note(cell))}}} 0 -240 0 0 0.4 0.4 {{}}")

    # ports
    pin_symbols = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, port in enumerate(cell.ports):
        symbol = pin_symbols[cell.direction(port)]
        lines.append(f"C {{{symbol}.sym}} 0 {index * 40} 0 0 {{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}")

    # devices, a block each, in columns
    labels = 0
    left, y, widest = 440, 0, 0
    for number, device in enumerate(cell.devices):
        if number and number % BLOCKS_PER_COLUMN == 0:
            left, y, widest = left + widest + 200, 0, 0
        widest = max(widest, 260 * min(device.count, ROW_LENGTH), 500)
        if device.why:
            wrapped = textwrap.wrap(device.why, 60)
            lines.append(f"T {{{escape(chr(10).join(wrapped))}}} {left - 80} {y - 60 - 20 * len(wrapped)} 0 0 0.3 0.3 {{layer=4}}")
        for index, instance in enumerate(device.instances()):
            x = left + (index % ROW_LENGTH) * 260
            row_y = y + (index // ROW_LENGTH) * 160
            body = "\n".join(device.symbol.attributes(instance, device.pins, device.params))
            lines.append(f"C {{{device.symbol.path}}} {x} {row_y} 0 0 {{{body}\n}}")
            for pin, offset in device.symbol.pins.items():
                if offset is None:
                    continue
                labels += 1
                flip = 1 if offset[0] > 0 else 0
                lines.append(label(x + offset[0], row_y + offset[1], device.pins[pin], flip, labels))
        y += 160 * ((device.count - 1) // ROW_LENGTH + 1) + 60
    return "\n".join(lines) + "\n"


def symbol(cell):
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in cell.ports:
        direction = cell.direction(port)
        if port.upper().startswith("VDD"):
            sides["top"].append(port)
        elif port.upper().startswith("VSS"):
            sides["bottom"].append(port)
        elif direction == "out":
            sides["right"].append(port)
        else:
            sides["left"].append(port)

    half_width = max(80, 20 * max(len(sides["top"]), len(sides["bottom"])) + 20)
    half_height = max(40, 10 * max(len(sides["left"]), len(sides["right"])) + 20)
    places = {}
    for side, names in sides.items():
        for index, port in enumerate(names):
            offset = (index - (len(names) - 1) / 2) * (40 if side in ("top", "bottom") else 20)
            places[port] = {
                "left": (-half_width - 20, offset),
                "right": (half_width + 20, offset),
                "top": (offset, -half_height - 20),
                "bottom": (offset, half_height + 20),
            }[side] + (side,)

    lines = [f"v {{{VERSION}", f"* {note(cell)}", "}", "G {}"]
    lines += ["K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}"]
    lines += ["V {}", "S {}", "E {}"]
    corners = [(-half_width, -half_height), (half_width, -half_height), (half_width, half_height), (-half_width, half_height)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        lines.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    for number, port in enumerate(cell.ports, 1):
        x, y, side = places[port]
        inward = {"left": (1, 0), "right": (-1, 0), "top": (0, 1), "bottom": (0, -1)}[side]
        inner_x, inner_y = x + 20 * inward[0], y + 20 * inward[1]
        lines.append(f"L 4 {fmt(x)} {fmt(y)} {fmt(inner_x)} {fmt(inner_y)} {{}}")
        lines.append(f"B 5 {fmt(x - 2.5)} {fmt(y - 2.5)} {fmt(x + 2.5)} {fmt(y + 2.5)} {{name={port} dir={cell.direction(port)} sim_pinnumber={number}}}")
        text_x, text_y, rotation, flip = {
            "left": (inner_x + 5, inner_y - 6, 0, 0),
            "right": (inner_x - 5, inner_y - 6, 0, 1),
            "top": (inner_x + 6, inner_y + 5, 1, 0),
            "bottom": (inner_x + 6, inner_y - 5, 1, 1),
        }[side]
        lines.append(f"T {{{port}}} {fmt(text_x)} {fmt(text_y)} {rotation} {flip} 0.2 0.2 {{}}")

    lines.append(f"T {{@symname}} {-half_width} {-half_height - 50} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {half_width} {-half_height - 50} 0 1 0.3 0.3 {{}}")
    return "\n".join(lines) + "\n"


def fmt(value):
    return f"{value:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write NAME.sch and NAME.sym for each cell table.")
    parser.add_argument("tables", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the outputs (default: xschem/)")
    options = parser.parse_args(argv)

    cells = []
    for path in options.tables:
        try:
            cells.append(read_table(path))
        except TableError as error:
            print(f"draw.py: {path}: {' '.join(str(error).split())}", file=sys.stderr)
            return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (options.out / f"{cell.name}.sch").write_text(schematic(cell))
        (options.out / f"{cell.name}.sym").write_text(symbol(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
