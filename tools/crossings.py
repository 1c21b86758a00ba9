#!/usr/bin/env python3
"""Run the benches at the crossings of the specification's ranges and write doc/crossings.md."""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/ensil.toml"

# slow and fast transistors against the other end of the passives, both temperature ends, both supply ends;
# the coils' metal goes with the passives
LOW_METAL = {"rsh_tm2": 0.0075, "rsh_tm1": 0.015}
HIGH_METAL = {"rsh_tm2": 0.0145, "rsh_tm1": 0.021}
CROSSINGS = [
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "passives": "bcs",
     "about": "slow transistors, best-case passives, 1.08 V, -40 C"},
    {"name": "ss_hot_bcs", "process": "ss", "vdd": 1.08, "temp": 125, "passives": "bcs",
     "about": "slow transistors, best-case passives, 1.08 V, 125 C"},
    {"name": "ff_hot_low_wcs", "process": "ff", "vdd": 1.08, "temp": 125, "passives": "wcs",
     "about": "fast transistors, worst-case passives, 1.08 V, 125 C"},
    {"name": "ff_hot_low_bcs", "process": "ff", "vdd": 1.08, "temp": 125, "passives": "bcs",
     "about": "fast transistors, best-case passives, 1.08 V, 125 C"},
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.32, "temp": -40, "passives": "wcs",
     "about": "slow transistors, worst-case passives, 1.32 V, -40 C"},
]


class CrossingError(Exception):
    pass


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def table_text(header, table):
    lines = [header]
    lines += [f"{key} = {value_text(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def crossing_config(config_path=CONFIG):
    """The sign-off configuration with the crossings in place of its corners, every row at every crossing."""
    config = tomllib.loads(config_path.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = {bench["name"] for bench in config["bench"]}
    rows = [row for row in limits.get("spec", []) + config.get("spec", []) if row["figure"].split(".")[0] in benches]
    if not rows:
        raise CrossingError(f"{config_path.name}: no rows")
    parts = [f'kind = "{limits["kind"]}"\nkit = "{limits["kit"]}"\n']
    parts.append(table_text("[models]", limits["models"]))
    parts.append(table_text("[library]", config["library"]))
    parts.append(table_text("[spice]", config["spice"]))
    for crossing in CROSSINGS:
        passives = crossing["passives"]
        corner = {"name": crossing["name"], "process": crossing["process"], "vdd": crossing["vdd"],
                  "temp": crossing["temp"], "res": passives, "cap": passives, "hbt": passives,
                  "params": LOW_METAL if passives == "bcs" else HIGH_METAL}
        parts.append(table_text("[[corner]]", corner))
    for bench in config["bench"]:
        parts.append(table_text("[[bench]]", bench))
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        kept = {key: value for key, value in row.items() if key not in ("corners", "reason", "samples")}
        parts.append(table_text("[[spec]]", kept))
    return "\n".join(parts), rows


def read_values(path):
    if not path.is_file():
        raise CrossingError(f"{path}: missing, so the run left no figures")
    with open(path, newline="") as handle:
        found = list(csv.DictReader(handle))
    if not found or set(found[0]) < {"row", "where", "value"}:
        raise CrossingError(f"{path}: no rows of figures")
    values = {}
    for entry in found:
        try:
            values[(entry["row"], entry["where"])] = float(entry["value"])
        except ValueError:
            raise CrossingError(f"{path}: unreadable value {entry['value']!r} for {entry['row']}") from None
    return values


def verdict(row, value):
    if value is None:
        return "no value"
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def report(rows, values, date, command, cells=("ensil_iref", "ensil_bias", "ensil_core", "ensil_out"),
           extracted=False):
    names = [crossing["name"] for crossing in CROSSINGS]
    listed = ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else "".join(cells)
    if extracted:
        netlists = f"Every bench ran on the extracted layouts of the cells that signoff/ensil.toml lists ({listed}). "
    else:
        netlists = (f"Every bench ran on the leaf schematics that signoff/ensil.toml lists ({listed}). "
                    "ensil_rf carries no estimated wire loads, because they were taken out when its layout was drawn. ")
    lines = [
        "# Crossings of the specification's ranges",
        "",
        f"Generated by tools/crossings.py (`make crossings`) on {date}, from `{command}`. Do not edit. "
        + netlists
        + "The two bias straps between ensil_iref and ensil_rf keep their estimated 15 fF each. "
        "The corners of the sign-off are not repeated here.",
        "",
        "| Crossing | Transistors, passives, supply, temperature |",
        "|---|---|",
    ]
    lines += [f"| {crossing['name']} | {crossing['about']} |" for crossing in CROSSINGS]
    lines += ["", "| Row | Limit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    misses = []
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        cells = []
        for name in names:
            value = values.get((row["name"], name))
            state = verdict(row, value)
            if state != "met":
                misses.append(f"{row['name']} at {name}: {state}")
            cells.append("no value" if value is None else f"{value:.4g}{'' if state == 'met' else ' (missed)'}")
        lines.append(f"| {row['name']} ({row.get('unit', '')}) | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines.append("")
    if misses:
        lines.append("Misses and runs with no value:")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append("Every row was met at every crossing.")
    lines.append("")
    skipped = [row["name"] for row in rows if row.get("samples") or row.get("stretch")]
    if skipped:
        lines.append("Rows with mismatch samples and stretch rows were not run here: " + ", ".join(skipped) + ".")
        lines.append("")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--out", default=str(ROOT / "doc/crossings.md"))
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args(argv)
    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, rows = crossing_config()
        config = folder / "crossings.toml"
        config.write_text(text)
        benches = sorted({row["figure"].split(".")[0] for row in rows})
        values = {}
        for bench in benches:
            out = folder / bench
            command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--samples", "0",
                       "--out", str(out.relative_to(ROOT)), "-j", str(arguments.jobs)]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
            values.update(read_values(out / "spec/values.csv"))
        shown = "signoff sim build/crossings/crossings.toml BENCH --samples 0"
        library = tomllib.loads(CONFIG.read_text())["library"]
        document, misses = report(rows, values, datetime.date.today().isoformat(), shown, library["cells"],
                                  extracted="layout" in library)
    except (CrossingError, KeyError, OSError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(document)
    print(f"crossings: {len(misses)} misses, table in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
