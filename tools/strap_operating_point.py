#!/usr/bin/env python3
"""M1's current in the LNA fixture with and without the resistance of ensil_amp's supply straps.

Runs as a command bench of layout/strap_operating_point.toml, on the schematic cells.
"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
from rfmeas import MeasureError  # noqa: E402
from spicerun import BIAS_CHECK, printed, run  # noqa: E402

import supply_straps  # noqa: E402

GDS = ROOT / "build" / "gds" / "ensil_amp.gds"
FIXTURE = ROOT / "benches" / "lna_fixture.spice"
REFERENCE_LAYOUT = ROOT / "layout" / "ensil_iref.tcl"

# ensil_amp as the other benches simulate it, bias-line loads included
PLAIN_AMPLIFIER = ROOT / "benches" / "ensil_amp_lines.spice"
LINE_LOADS = "xwibc IBC VSS cparasitic c=15f\nxwibo IBO VSS cparasitic c=15f\n"

# a split cell must match the plain one this closely when its straps are shorted
FAITHFUL = 1e-4

MIRROR_KINDS = {"a": "XMPA", "b": "XMPB", "c": "XMPC", "o": "XMPO", "r": "XMPR"}
PAIR_ROWS = 2


class SplitError(Exception):
    pass


# netlist text

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def write_subcircuit(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


def instance_kind(name):
    return re.sub(r"\[\d+\]$", "", name).upper()


# group assignments

def mirror_rows(path=REFERENCE_LAYOUT):
    """The PMOS rows of ensil_iref, bottom first, as ensil_iref's layout script places them."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    match = re.search(r"^set mirror_rows \{(.*?)\}", path.read_text(), re.M | re.S)
    if not match:
        raise SplitError(f"{path}: no mirror_rows")
    rows = match.group(1).split()
    if not rows or any(set(row) - set(MIRROR_KINDS) - {"x"} for row in rows):
        raise SplitError(f"{path}: mirror_rows holds a unit that is no PMOS kind")
    return rows


def row_of_each(instances, counts):
    """Row of each instance, in netlist order, filling the rows as counts gives them."""
    if len(instances) != sum(counts):
        raise SplitError(f"{len(instances)} instances against {sum(counts)} places in the rows")
    rows = [row for row, count in enumerate(counts) for _ in range(count)]
    return dict(zip(instances, rows))


def rename(words, positions, old, new, name):
    for position in positions:
        if words[position] != old:
            raise SplitError(f"{name}: terminal {position} is {words[position]}, not {old}")
        words[position] = new


def split_reference(ports, body, rows):
    """ensil_iref with each MNA row, RB's foot and each PMOS row on a supply node of its own."""
    names = [line.split()[0] for line in body if line.split() and line.split()[0][0] in "xX"]
    mna = [name for name in names if instance_kind(name) == "XMNA"]
    if len(mna) % PAIR_ROWS:
        raise SplitError(f"{len(mna)} MNA units do not share equally over {PAIR_ROWS} rows")
    assigned = {name: f"VSS_MNA_ROW{row}"
                for name, row in row_of_each(mna, [len(mna) // PAIR_ROWS] * PAIR_ROWS).items()}
    for letter, kind in MIRROR_KINDS.items():
        units = [name for name in names if instance_kind(name) == kind]
        counts = [row.count(letter) for row in rows]
        try:
            places = row_of_each(units, counts)
        except SplitError as error:
            raise SplitError(f"{kind}: {error}") from None
        assigned.update({name: f"VDD_PMOS_ROW{row}" for name, row in places.items()})

    out, moved = [], set()
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            out.append(line)
            continue
        name, kind = words[0], instance_kind(words[0])
        if name in assigned:
            # source and bulk
            rename(words, [3, 4], "VSS" if kind == "XMNA" else "VDD", assigned[name], name)
            moved.add(name)
        elif kind == "XRB":
            rename(words, [2, 3], "VSS", "VSS_RB", name)
            moved.add(name)
        out.append(" ".join(words))
    if set(assigned) - moved or not any(instance_kind(name) == "XRB" for name in moved):
        raise SplitError("ensil_iref lacks a unit that its groups name")
    nodes = sorted({*assigned.values(), "VSS_RB"})
    return ports + nodes, out


def split_rf(ports, body, cells):
    """ensil_rf with the output stage's VSS and VDD and the bias block's VSS on nodes of their own."""
    wanted = {"ensil_out": {"VSS": "VSS_OUTPUT", "VDD": "VDD_RL"}, "ensil_bias": {"VSS": "VSS_BIAS"}}
    out, seen = [], set()
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in wanted:
            child = words[-1]
            child_ports = cells[child][0]
            for port, node in wanted[child].items():
                rename(words, [1 + child_ports.index(port)], port, node, words[0])
            seen.add(child)
            line = " ".join(words)
        out.append(line)
    if seen != set(wanted):
        raise SplitError("ensil_rf does not place " + " and ".join(sorted(set(wanted) - seen)) +
                         " (an extracted cell cannot be split; run the schematic)")
    return ports + ["VSS_OUTPUT", "VSS_BIAS", "VDD_RL"], out


def split_cells(netlist_text, rows):
    """ensil_iref_split and ensil_rf_split, and the supply nodes that each adds to its ports."""
    cells = subcircuits(netlist_text)
    for name in ("ensil_iref", "ensil_rf", "ensil_out", "ensil_bias"):
        if name not in cells:
            raise SplitError(f"the netlist has no subcircuit {name} (an extracted cell cannot be split)")
    reference_ports, reference = split_reference(*cells["ensil_iref"], rows)
    rf_ports, rf = split_rf(*cells["ensil_rf"], cells)
    added = {"ensil_iref": reference_ports[len(cells["ensil_iref"][0]):],
             "ensil_rf": rf_ports[len(cells["ensil_rf"][0]):]}
    text = write_subcircuit("ensil_iref_split", reference_ports, reference) + \
        write_subcircuit("ensil_rf_split", rf_ports, rf)
    return text, added


def group_node(group):
    """The node inside ensil_amp that a group of ensil_amp's supply straps feeds."""
    cell, _, name = group.partition(".")
    nodes = {"ensil_iref": {"rb": "VSS_RB"}, "ensil_rf": {"output": "VSS_OUTPUT", "bias": "VSS_BIAS", "rl": "VDD_RL"}}
    row = re.fullmatch(r"(mna|pmos)_row(\d+)", name)
    if cell == "ensil_iref" and row:
        return ("VSS_" if row[1] == "mna" else "VDD_") + name.upper()
    if name in nodes.get(cell, {}):
        return nodes[cell][name]
    raise SplitError(f"group {group} has no node in the split cells")


def amplifier(networks, added, short=False, kept=None):
    """ensil_amp on the split cells, each net's reduced straps between its pin and its groups.

    short joins every group to its pin through 0 V instead, to compare the split cells with
    the plain ones. kept names the groups whose straps stay; the others are held at their pin,
    so a branch from a kept group to one of them runs to the pin.
    """
    lines = [".subckt ensil_amp VDD VSS VSSRF GIN SRC DRN OUT",
             f"xiref VDD VSS IBC IBO {' '.join(added['ensil_iref'])} ensil_iref_split",
             f"xrf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT {' '.join(added['ensil_rf'])} ensil_rf_split",
             LINE_LOADS.rstrip()]
    fed, held = {}, set()
    for network in networks:
        for number, (first, second, ohm) in enumerate(network.branches):
            ends = []
            for name in (first, second):
                if name == "pin":
                    ends.append(network.net)
                    continue
                fed[group_node(name)] = network.net
                if short or (kept is not None and name not in kept):
                    held.add(group_node(name))
                    ends.append(network.net)
                else:
                    ends.append(group_node(name))
            if ends[0] != ends[1]:
                lines.append(f"r{network.net.lower()}_{number} {ends[0]} {ends[1]} {ohm:.6g}")
    lines += [f"vhold_{node.lower()} {node} {fed[node]} 0" for node in sorted(held)]

    nodes = {*added["ensil_iref"], *added["ensil_rf"]}
    if nodes != set(fed):
        problems = [f"no strap feeds {node}" for node in sorted(nodes - set(fed))]
        problems += [f"a strap feeds {node}, which no split cell has" for node in sorted(set(fed) - nodes)]
        raise SplitError("; ".join(problems))
    lines.append(".ends ensil_amp")
    return "\n".join(lines) + "\n"


# runs

def deck(title, header, cells, amplifier_text, probes, bias_check=True):
    """The LNA fixture around one ensil_amp, its operating point and the bias cross-check."""
    lets = []
    for figure, (pin, node) in probes.items():
        difference = f"v(xamp.{node}) - v(vss)" if pin == "VSS" else f"v(vdd) - v(xamp.{node})"
        lets.append(f"let {figure} = ({difference}) * 1e3")
    prints = [f"print {figure}" for figure in probes]
    return "\n".join([
        f"* {title}", header, f".include {cells}", amplifier_text, f".include {FIXTURE}",
        "rsource RFIN_BOARD 0 50", ".control", "op", "let id_m1_ma = i(vm1) * 1e3", "print id_m1_ma",
        "set id_op_ma = $&id_m1_ma", *lets, *prints, ".endc",
        f".include {BIAS_CHECK}" if bias_check else "", ".end", ""])


def short_name(group):
    return group.replace("ensil_", "").replace(".", "_")


def probe_name(net, group):
    return f"{'vss_rise' if net == 'VSS' else 'vdd_drop'}_{short_name(group)}_mv"


def probes_of(networks):
    """Figure name: (pin, node) for the die's VSS rise and VDD drop at each group, in mV."""
    return {probe_name(network.net, group): (network.net, group_node(group).lower())
            for network in networks for group in network.groups}


def parts(networks):
    """Groups of each part whose straps alone are tried: each cell, and each net."""
    found = {}
    for network in networks:
        for group in network.groups:
            found.setdefault(group.split(".")[0].replace("ensil_", ""), set()).add(group)
            found.setdefault(network.net.lower(), set()).add(group)
    return found


def group_currents(networks, figures):
    """Each group's current in mA, from the rises and drops (mV) across the reduced straps."""
    currents = {}
    for network in networks:
        level = {group: figures[probe_name(network.net, group)] for group in network.groups}
        level["pin"] = 0.0
        currents.update({group: 0.0 for group in network.groups})
        for first, second, ohm in network.branches:
            flowing = (level[second] - level[first]) / ohm
            if first != "pin":
                currents[first] -= flowing
            currents[second] += flowing
    return currents


def move_pct(plain, strapped):
    if not (math.isfinite(plain) and math.isfinite(strapped)) or plain <= 0:
        raise MeasureError(f"M1's current {plain} mA without the straps is no current")
    return (strapped / plain - 1) * 100


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError, OSError) as error:
        print(f"strap_operating_point: error: not run as a signoff command bench ({error})")
        return 1

    try:
        _, networks = supply_straps.survey(GDS, "ensil_amp", temperature=temperature)
        if sorted(network.net for network in networks) != ["VDD", "VSS"]:
            raise SplitError("ensil_amp's straps do not reduce to a VDD and a VSS network")
        split, added = split_cells(netlist.read_text(), mirror_rows())
        (folder / "split.spice").write_text(netlist.read_text() + split)
        probes = probes_of(networks)
        for network in networks:
            for first, second, ohm in network.branches:
                print(f"strap {network.net} {first} {second} {ohm:.4f} ohm at {temperature:g} C")

        plain = run(folder, "plain", deck("ensil_amp without its straps", header, netlist,
                                          PLAIN_AMPLIFIER.read_text(), {}))
        shorted = run(folder, "shorted", deck("ensil_amp split, straps shorted", header, folder / "split.spice",
                                              amplifier(networks, added, short=True), probes))
        strapped = run(folder, "strapped", deck("ensil_amp split, with its straps", header, folder / "split.spice",
                                                amplifier(networks, added), probes))
        id_plain, id_shorted, id_strapped = (printed(text, "id_m1_ma") for text in (plain, shorted, strapped))
        if abs(move_pct(id_plain, id_shorted)) > FAITHFUL * 100:
            raise SplitError(f"the split cells draw {id_shorted:.6g} mA in M1 with their straps shorted, "
                             f"the plain cells {id_plain:.6g} mA")
        figures = {figure: printed(strapped, figure) for figure in probes}
        move = move_pct(id_plain, id_strapped)

        # each part's straps alone, operating point only
        moves = {}
        for part, kept in parts(networks).items():
            text = run(folder, f"only_{part}", deck(f"ensil_amp split, with the straps of {part} alone", header,
                                                    folder / "split.spice", amplifier(networks, added, kept=kept),
                                                    {}, bias_check=False))
            moves[part] = move_pct(id_plain, printed(text, "id_m1_ma"))
    except (supply_straps.StrapError, SplitError, MeasureError, OSError) as error:
        print(f"strap_operating_point: error: {error}")
        return 1

    print(f"id_m1_plain_ma = {id_plain:.6g}")
    print(f"id_m1_straps_ma = {id_strapped:.6g}")
    print(f"id_m1_move_pct = {move:.4g}")
    for part, value in moves.items():
        print(f"id_m1_move_{part}_only_pct = {value:.4g}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")
    for group, current in group_currents(networks, figures).items():
        print(f"current_{short_name(group)}_ma = {current:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
