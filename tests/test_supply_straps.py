import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import strap_operating_point as operating  # noqa: E402
import supply_straps  # noqa: E402
from conftest import ngspice  # noqa: E402

TOOL = ROOT / "tools" / "supply_straps.py"

METAL1, METAL2, VIA1 = 8, 10, 19
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


class Sketch:
    """A cell drawn from boxes in um, written to GDS."""

    def __init__(self, name="strap"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def metal(self, number, x1, y1, x2, y2):
        self.box((number, 0), x1, y1, x2, y2)

    def pin(self, number, net, x1, y1, x2, y2):
        self.box((number, 0), x1, y1, x2, y2)
        self.box((number, 2), x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def nmos_terminal(self, x, y):
        """N+ diffusion with one contact under Metal1, as a MOS source or drain."""
        self.box(ACTIV, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.contact(x, y)
        self.metal(METAL1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def write(self, folder):
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def group_table(folder, groups, cell="strap"):
    lines = [f"[{cell}]"]
    for name, net, box, current in groups:
        lines += [f"[[{cell}.group]]", f'name = "{name}"', f'net = "{net}"',
                  f"box = [{', '.join(str(v) for v in box)}]", f"current_ma = {current}",
                  'run = "typed in for the test"']
    path = folder / "groups.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def checks_of(sketch, folder, groups):
    return {check.group: check for check in
            supply_straps.measure(sketch.write(folder), sketch.name, group_table(folder, groups))}


# known answers, at the kit's own limits (Metal1 1 mA/um, Metal2 2 mA/um, 0.4 mA a Via1 cut)

def test_kit_limits_read_from_the_tech_lef():
    limits = supply_straps.read_limits(supply_straps.default_lef())
    assert limits["Metal1"] == pytest.approx(1.0)
    assert limits["Metal2"] == pytest.approx(2.0)
    assert limits["TopMetal2"] == pytest.approx(16.0)
    assert limits["Via1"] * 0.19 ** 2 == pytest.approx(0.4)
    assert limits["TopVia2"] * 0.9 ** 2 == pytest.approx(10.0)


def strap_with_neck(neck_low, neck_high, length=2.0):
    sketch = Sketch()
    sketch.pin(METAL1, "VSS", 0, 0, 1, 1)
    sketch.metal(METAL1, 0, 0, 9, 1)
    sketch.metal(METAL1, 9, neck_low, 9 + length, neck_high)
    sketch.metal(METAL1, 9 + length, 0, 20, 1)
    sketch.nmos_terminal(19, 0.5)
    return sketch


@pytest.mark.parametrize("neck_low, neck_high, length", [
    (0.25, 0.75, 2.0), (0.375, 0.625, 2.0), (0.135, 0.64, 2.0), (0.25, 0.75, 0.05)])
def test_neck_sets_the_cut(tmp_path, neck_low, neck_high, length):
    checks = checks_of(strap_with_neck(neck_low, neck_high, length), tmp_path,
                       [("end", "VSS", [17, -1, 21, 2], 0.2)])
    assert checks["end"].cut_ma == pytest.approx(neck_high - neck_low, rel=1e-3)
    assert checks["end"].layer == "Metal1"


def test_halved_neck_misses(tmp_path):
    wide = checks_of(strap_with_neck(0.25, 0.75), tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)])["end"]
    narrow = checks_of(strap_with_neck(0.375, 0.625), tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)])["end"]
    assert wide.holds and wide.ratio == pytest.approx(2.5, rel=1e-3)
    assert not narrow.holds and narrow.ratio == pytest.approx(1.25, rel=1e-3)


def through_vias(tmp_path, count):
    sketch = Sketch()
    sketch.pin(METAL2, "VDD", 0, 0, 2, 2)
    sketch.metal(METAL2, 0, 0, 12, 2)
    sketch.metal(METAL1, 9, 0, 20, 2)
    for k in range(count):
        x = 10.0 + 0.5 * k
        sketch.box((VIA1, 0), x - 0.095, 0.905, x + 0.095, 1.095)
    sketch.nmos_terminal(19, 1.0)
    return checks_of(sketch, tmp_path, [("end", "VDD", [17, -1, 21, 3], 0.1)])["end"]


def test_single_via_gives_the_via_limit(tmp_path):
    one = through_vias(tmp_path, 1)
    assert one.cut_ma == pytest.approx(0.4, rel=1e-3)
    assert one.layer == "Via1"
    assert through_vias(tmp_path, 2).cut_ma == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("well", [False, True], ids=["substrate_tie", "well_tie"])
def test_group_behind_a_tie_strip_counts_the_strip(tmp_path, well):
    # The wide strap lies over the first 5 um of the tie, so a tie taken for a device would be
    # reached through 2 um of metal, not through the strip.
    sketch = Sketch()
    net = "VDD" if well else "VSS"
    sketch.pin(METAL1, net, 0, 0, 2, 2)
    sketch.metal(METAL1, 0, 0, 10, 2)
    sketch.metal(METAL1, 5, 0.85, 30, 1.15)
    sketch.box(ACTIV, 5, 0.85, 30, 1.15)
    if well:
        sketch.box(NWELL, -1, -1, 34, 3)
    else:
        sketch.box(PSD, 4.9, 0.75, 30.1, 1.25)
    for k in range(48):
        sketch.contact(5.5 + 0.5 * k, 1.0)
    sketch.metal(METAL1, 30, 0, 32, 2)
    sketch.box(ACTIV, 30.5, 0.5, 31.5, 1.5)
    if well:
        sketch.box(PSD, 30.4, 0.4, 31.6, 1.6)
    sketch.contact(31, 1.0)
    check = checks_of(sketch, tmp_path, [("behind", net, [-1, -1, 33, 3], 0.1)])["behind"]
    assert check.cut_ma == pytest.approx(0.3, rel=1e-3)
    assert check.layer == "Metal1"


def two_branches(trunk):
    sketch = Sketch()
    sketch.pin(METAL1, "VSS", 0, 0, 1, 2)
    sketch.metal(METAL1, 0, 0, 1, 2)
    sketch.metal(METAL1, 1, 1 - trunk / 2, 10, 1 + trunk / 2)
    sketch.metal(METAL1, 10, -5, 11, 7)
    sketch.metal(METAL1, 11, 5.5, 20, 6)
    sketch.metal(METAL1, 11, -4, 20, -3.5)
    sketch.nmos_terminal(19, 5.75)
    sketch.nmos_terminal(19, -3.75)
    return sketch


@pytest.mark.parametrize("trunk, together", [(0.6, False), (1.0, True)])
def test_groups_together_share_the_trunk(tmp_path, trunk, together):
    groups = [("upper", "VSS", [17, 4, 21, 7], 0.2), ("lower", "VSS", [17, -5, 21, -2], 0.2)]
    checks = checks_of(two_branches(trunk), tmp_path, groups)
    assert checks["upper"].cut_ma == pytest.approx(0.5, rel=1e-3) and checks["upper"].holds
    assert checks["lower"].cut_ma == pytest.approx(0.5, rel=1e-3) and checks["lower"].holds
    assert checks["all groups"].cut_ma == pytest.approx(min(trunk, 0.8), rel=1e-3)
    assert checks["all groups"].holds == together


@pytest.mark.parametrize("metal2, metal1, cut, layer", [(0.4, 1.0, 0.8, "Metal2"), (1.0, 0.5, 0.5, "Metal1")])
def test_narrowest_layer_in_both_orders(tmp_path, metal2, metal1, cut, layer):
    sketch = Sketch()
    sketch.pin(METAL2, "VDD", 0, 0, 1, 1)
    sketch.metal(METAL2, 0, 0, 1, 1)
    sketch.metal(METAL2, 1, 0.5 - metal2 / 2, 10, 0.5 + metal2 / 2)
    sketch.metal(METAL2, 10, -2, 13, 3)
    sketch.metal(METAL1, 10, -2, 13, 3)
    for i in range(6):
        for j in range(10):
            sketch.box((VIA1, 0), 10.2 + 0.41 * i, -1.8 + 0.41 * j, 10.39 + 0.41 * i, -1.61 + 0.41 * j)
    sketch.metal(METAL1, 13, 0.5 - metal1 / 2, 20, 0.5 + metal1 / 2)
    sketch.nmos_terminal(19.5, 0.5)
    check = checks_of(sketch, tmp_path, [("end", "VDD", [18, -1, 21, 2], 0.1)])["end"]
    assert check.cut_ma == pytest.approx(cut, rel=1e-3)
    assert check.layer == layer


def test_box_without_a_device_contact_misses(tmp_path):
    check = checks_of(strap_with_neck(0.25, 0.75), tmp_path, [("nowhere", "VSS", [30, 30, 31, 31], 0.1)])["nowhere"]
    assert check.cut_ma == 0 and not check.holds


# inputs that must fail

def run_tool(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)


def test_miss_is_printed_and_fails(tmp_path):
    gds = strap_with_neck(0.375, 0.625).write(tmp_path)
    run = run_tool(gds, "strap", "--groups", group_table(tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 1
    assert "end" in run.stdout and "MISS" in run.stdout
    assert "supply checks miss twice their current" in run.stdout


def test_pass_is_printed(tmp_path):
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    run = run_tool(gds, "strap", "--groups", group_table(tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "every supply check carries twice its current" in run.stdout


def test_missing_gds_fails(tmp_path):
    table = group_table(tmp_path, [("end", "VSS", [0, 0, 1, 1], 0.1)])
    run = run_tool(tmp_path / "absent.gds", "strap", "--groups", table)
    assert run.returncode == 2 and "no such file" in run.stderr


def test_missing_cell_fails(tmp_path):
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    run = run_tool(gds, "other", "--groups", group_table(tmp_path, [("end", "VSS", [0, 0, 1, 1], 0.1)], cell="other"))
    assert run.returncode == 2 and "no cell other" in run.stderr


def test_missing_pin_label_fails(tmp_path):
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    run = run_tool(gds, "strap", "--groups", group_table(tmp_path, [("end", "VDD", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 2 and "no pin label VDD" in run.stderr


def test_label_without_pin_shape_fails(tmp_path):
    sketch = strap_with_neck(0.25, 0.75)
    sketch.cell.shapes(sketch.layout.layer(METAL1, 2)).clear()
    run = run_tool(sketch.write(tmp_path), "strap", "--groups",
                   group_table(tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 2 and "no Metal1 pin shape" in run.stderr


GOOD_GROUP = '[[strap.group]]\nname = "end"\nnet = "VSS"\nbox = [17, -1, 21, 2]\ncurrent_ma = 0.2\nrun = "typed"\n'


@pytest.mark.parametrize("text", [
    "[strap\n" + GOOD_GROUP,
    "[strap]\n" + GOOD_GROUP.replace("current_ma = 0.2", "current_ma = -0.2"),
    "[strap]\n" + GOOD_GROUP.replace("current_ma = 0.2", 'current_ma = "0.2"'),
    "[strap]\n" + GOOD_GROUP.replace("box = [17, -1, 21, 2]", "box = [21, -1, 17, 2]"),
    "[strap]\n" + GOOD_GROUP.replace("box = [17, -1, 21, 2]", "box = [17, -1, 21]"),
    "[strap]\n" + GOOD_GROUP.replace('run = "typed"\n', ""),
    "[strap]\n" + GOOD_GROUP + "wdith = 3\n",
    "[strap]\nparts = [\"nothing\"]\n" + GOOD_GROUP,
    "[strap]\n",
], ids=["syntax", "negative", "string", "empty_box", "short_box", "no_run", "unknown_key", "unknown_part", "no_group"])
def test_garbled_group_table_fails(tmp_path, text):
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    table = tmp_path / "groups.toml"
    table.write_text(text)
    run = run_tool(gds, "strap", "--groups", table)
    assert run.returncode == 2, run.stdout
    assert run.stderr.startswith("supply_straps: error:")


def test_lef_without_a_limit_fails(tmp_path):
    text = supply_straps.default_lef().read_text()
    start = text.index("LAYER Metal3")
    cut = text.index("DCCURRENTDENSITY", start)
    lef = tmp_path / "tech.lef"
    lef.write_text(text[:cut] + text[text.index("\n", cut) + 1:])
    with pytest.raises(supply_straps.StrapError, match="Metal3"):
        supply_straps.read_limits(lef)


def lef_without(tmp_path, layer, key):
    text = supply_straps.default_lef().read_text()
    start = text.index(f"LAYER {layer}\n")
    cut = text.index(key, start)
    lef = tmp_path / "tech.lef"
    lef.write_text(text[:cut] + text[text.index("\n", cut) + 1:])
    return lef


@pytest.mark.parametrize("layer, key", [("Metal3", "RESISTANCE RPERSQ"), ("Via2", "RESISTANCE")])
def test_lef_without_a_resistance_fails(tmp_path, layer, key):
    lef = lef_without(tmp_path, layer, key)
    with pytest.raises(supply_straps.StrapError, match=layer):
        supply_straps.read_resistances(lef)
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    run = run_tool(gds, "strap", "--lef", lef, "--groups", group_table(tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 2 and layer in run.stderr


@pytest.mark.parametrize("temperature", ["nan", "hot"])
def test_garbled_temperature_fails(tmp_path, temperature):
    gds = strap_with_neck(0.25, 0.75).write(tmp_path)
    run = run_tool(gds, "strap", "--temperature", temperature,
                   "--groups", group_table(tmp_path, [("end", "VSS", [17, -1, 21, 2], 0.2)]))
    assert run.returncode == 2 and "temperature" in run.stderr


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(supply_straps.StrapError, match="PDK_ROOT"):
        supply_straps.default_lef()


# resistance, against the kit's sheet resistances at 27 C (Metal1 0.135 ohm, Metal2 0.103, 20 ohm a Via1 cut)

def resistances_of(sketch, folder, groups, temperature=27.0):
    checks = supply_straps.measure(sketch.write(folder), sketch.name, group_table(folder, groups),
                                   temperature=temperature)
    return {check.group: check.resistance_ohm for check in checks}


def strap(width, length):
    """A Metal1 strap whose end tiles' centres are length apart, pin at one end, contact at the other."""
    sketch = Sketch()
    sketch.pin(METAL1, "VSS", 0, 0, width, width)
    sketch.metal(METAL1, 0, 0, length + width, width)
    sketch.nmos_terminal(length + width / 2, width / 2)
    return sketch


def end_group(length, width):
    return [("end", "VSS", [length - 1, -1, length + width + 1, width + 1], 0.1)]


def test_kit_resistances_read_from_the_tech_lef():
    cold = supply_straps.read_resistances(supply_straps.default_lef(), 27.0)
    hot = supply_straps.read_resistances(supply_straps.default_lef(), 125.0)
    assert cold["Metal1"] == pytest.approx(0.135)
    assert cold["TopMetal2"] == pytest.approx(0.0145)
    assert cold["Via1"] / 0.19 ** 2 == pytest.approx(20.0)
    assert cold["TopVia2"] / 0.9 ** 2 == pytest.approx(2.2)
    assert hot["Metal1"] == pytest.approx(0.135 * (1 + 3400e-6 * 98))
    assert hot["Via1"] == pytest.approx(cold["Via1"])


@pytest.mark.parametrize("width, length, squares", [(1.0, 10.0, 10), (1.0, 20.0, 20), (2.0, 10.0, 5)])
def test_strap_gives_its_squares(tmp_path, width, length, squares):
    resistance = resistances_of(strap(width, length), tmp_path, end_group(length, width))["end"]
    assert resistance == pytest.approx(squares * 0.135, rel=1e-6)


def test_strap_is_hotter_at_125_c(tmp_path):
    resistance = resistances_of(strap(1.0, 10.0), tmp_path, end_group(10.0, 1.0), temperature=125.0)["end"]
    assert resistance == pytest.approx(10 * 0.135 * 1.3332, rel=1e-6)


def test_two_straps_in_parallel_give_half(tmp_path):
    one = Sketch()
    two = Sketch()
    for sketch, arms in ((one, [0]), (two, [0, 4])):
        sketch.pin(METAL1, "VSS", 0, 0, 1, 5)
        sketch.metal(METAL1, 0, 0, 1, 5)
        sketch.metal(METAL1, 10, 0, 11, 5)
        for y in arms:
            sketch.metal(METAL1, 1, y, 10, y + 1)
        for k in range(5):
            sketch.nmos_terminal(10.5, k + 0.5)
    group = [("end", "VSS", [9.5, -1, 12, 6], 0.1)]
    single = resistances_of(one, tmp_path, group)["end"]
    double = resistances_of(two, tmp_path, group)["end"]
    assert single == pytest.approx(10 * 0.135, rel=1e-6)
    assert double == pytest.approx(5 * 0.135, rel=1e-6)


def via_path(tmp_path, count):
    sketch = Sketch()
    sketch.pin(METAL2, "VDD", 0, 0, 1, 1)
    sketch.metal(METAL2, 0, 0, 11, 1)
    sketch.nmos_terminal(10.5, 0.5)
    sketch.metal(METAL1, 10, 0, 11, 1)
    for x in ([10.5] if count == 1 else [10.3, 10.7]):
        sketch.box((VIA1, 0), x - 0.095, 0.405, x + 0.095, 0.595)
    return resistances_of(sketch, tmp_path, [("end", "VDD", [9.5, -1, 12, 2], 0.1)])["end"]


def test_a_via_adds_its_resistance(tmp_path):
    assert via_path(tmp_path, 1) == pytest.approx(10 * 0.103 + 20.0, rel=1e-6)
    assert via_path(tmp_path, 2) == pytest.approx(10 * 0.103 + 10.0, rel=1e-6)


@pytest.mark.parametrize("length, layer", [(10, "Via1"), (300, "Metal2")])
def test_layer_that_holds_most_of_the_resistance(tmp_path, length, layer):
    # 10 squares of Metal2 against one Via1 cut of 20 ohm, then 300 squares (30.9 ohm) against it
    sketch = Sketch()
    sketch.pin(METAL2, "VDD", 0, 0, 1, 1)
    sketch.metal(METAL2, 0, 0, length + 1, 1)
    sketch.metal(METAL1, length, 0, length + 1, 1)
    sketch.box((VIA1, 0), length + 0.405, 0.405, length + 0.595, 0.595)
    sketch.nmos_terminal(length + 0.5, 0.5)
    (check,) = [check for check in supply_straps.measure(
        sketch.write(tmp_path), sketch.name,
        group_table(tmp_path, [("end", "VDD", [length - 0.5, -1, length + 2, 2], 0.1)]), temperature=27.0)
        if check.group == "end"]
    assert check.resistance_ohm == pytest.approx(length * 0.103 + 20.0, rel=1e-6)
    assert check.resistive_layer == layer


def tee(tmp_path):
    """A trunk of 10 squares from the pin to a junction, then arms of 10 squares up and 20 down."""
    sketch = Sketch()
    sketch.pin(METAL1, "VSS", 0, 0, 1, 1)
    sketch.metal(METAL1, 0, 0, 11, 1)
    sketch.metal(METAL1, 10, 1, 11, 11)
    sketch.metal(METAL1, 10, -20, 11, 0)
    sketch.nmos_terminal(10.5, 10.5)
    sketch.nmos_terminal(10.5, -19.5)
    groups = [("upper", "VSS", [9.5, 10, 11.5, 11.5], 0.1), ("lower", "VSS", [9.5, -20.5, 11.5, -19], 0.1)]
    return supply_straps.survey(sketch.write(tmp_path), sketch.name, group_table(tmp_path, groups),
                                temperature=27.0)


def test_groups_reduce_to_their_shared_trunk(tmp_path):
    checks, networks = tee(tmp_path)
    resistance = {check.group: check.resistance_ohm for check in checks}
    assert resistance["upper"] == pytest.approx(20 * 0.135, rel=1e-6)
    assert resistance["lower"] == pytest.approx(30 * 0.135, rel=1e-6)
    assert resistance["all groups"] == pytest.approx((10 + 1 / (1 / 10 + 1 / 20)) * 0.135, rel=1e-6)

    # a star of 10, 10 and 20 squares is a triangle of 25, 50 and 50
    (network,) = networks
    branches = {(first, second): ohm for first, second, ohm in network.branches}
    assert branches == pytest.approx({("pin", "upper"): 25 * 0.135, ("pin", "lower"): 50 * 0.135,
                                      ("upper", "lower"): 50 * 0.135}, rel=1e-6)


# the drawn cells; a missing GDS raises, so it fails

def drawn(cell, only=None):
    return supply_straps.measure(ROOT / f"build/gds/{cell}.gds", cell, only=only)


def misses(checks):
    return [line for line, check in zip(supply_straps.report(checks), checks) if not check.holds]


def test_ensil_iref_holds_every_group():
    assert misses(drawn("ensil_iref")) == []


def test_ensil_rf_holds_every_group():
    assert misses(drawn("ensil_rf")) == []


def test_ensil_amp_holds_every_group():
    assert misses(drawn("ensil_amp")) == []


def test_ensil_amp_feeds_the_reference():
    assert misses(drawn("ensil_amp", only="ensil_iref.")) == []


# operating point with the straps: splitting the cells and wiring the reduced networks


REFERENCE = """* a reference cut down to two units of each kind
.subckt ensil_iref VDD VSS IBC IBO
XMNA[1] NARROW_DRAIN PAIR_GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XMNA[0] NARROW_DRAIN PAIR_GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XMNB[0] PAIR_GATE PAIR_GATE WIDE_SOURCE VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRB WIDE_SOURCE VSS VSS rppd w=8u l=2u m=1 b=0
XMPA[1] NARROW_DRAIN MIRROR_GATE VDD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XMPA[0] NARROW_DRAIN MIRROR_GATE VDD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XMPC[1] IBC MIRROR_GATE VDD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XMPC[0] IBC MIRROR_GATE VDD VDD sg13_lv_pmos w=80u l=1u ng=8 m=1
XMSU START VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
.ends
"""

RF = """.subckt ensil_out VDD VSS DRN IBO OUT LOAD
XRL VDD LOAD VSS rppd w=14u l=7u m=1 b=0
.ends
.subckt ensil_bias VDD VSS IBC VG VC REPLICA STACK
XMS GATE GATE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt ensil_rf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT
xbias VDD VSS IBC VG VC REPLICA STACK ensil_bias
xout VDD VSS DRN IBO OUT LOAD ensil_out
.ends ensil_rf
"""


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


def test_reference_rows_take_their_units():
    text, added = operating.split_cells(REFERENCE + RF, ["ac", "cax"])
    assert added["ensil_iref"] == ["VDD_PMOS_ROW0", "VDD_PMOS_ROW1", "VSS_MNA_ROW0", "VSS_MNA_ROW1", "VSS_RB"]
    assert instance(text, "XMNA[1]")[3:5] == ["VSS_MNA_ROW0", "VSS_MNA_ROW0"]
    assert instance(text, "XMNA[0]")[3:5] == ["VSS_MNA_ROW1", "VSS_MNA_ROW1"]
    assert instance(text, "XRB")[1:4] == ["WIDE_SOURCE", "VSS_RB", "VSS_RB"]
    assert instance(text, "XMPA[1]")[3] == "VDD_PMOS_ROW0" and instance(text, "XMPA[0]")[3] == "VDD_PMOS_ROW1"
    assert instance(text, "XMPC[1]")[3] == "VDD_PMOS_ROW0" and instance(text, "XMPC[0]")[3] == "VDD_PMOS_ROW1"
    # devices in no group stay on the pins
    assert instance(text, "XMNB[0]")[3:5] == ["WIDE_SOURCE", "VSS"]
    assert instance(text, "XMSU")[3] == "VDD"


def test_rf_groups_take_their_blocks():
    text, added = operating.split_cells(REFERENCE + RF, ["ac", "cax"])
    assert added["ensil_rf"] == ["VSS_OUTPUT", "VSS_BIAS", "VDD_RL"]
    assert instance(text, "xout")[1:3] == ["VDD_RL", "VSS_OUTPUT"]
    assert instance(text, "xbias")[1:3] == ["VDD", "VSS_BIAS"]


@pytest.mark.parametrize("rows, netlist, message", [
    (["aac", "cax"], REFERENCE + RF, "XMPA: 2 instances against 3 places"),
    (["ac", "cax"], REFERENCE.replace("XMPA[0] NARROW_DRAIN MIRROR_GATE VDD", "XMPA[0] NARROW_DRAIN MIRROR_GATE VSS")
     + RF, "XMPA\\[0\\]: terminal 3 is VSS, not VDD"),
    (["ac", "cax"], REFERENCE.replace("XRB WIDE_SOURCE VSS VSS", "XRB WIDE_SOURCE VDD VSS") + RF, "XRB"),
    (["ac", "cax"], REFERENCE + RF.replace("xout VDD VSS DRN IBO OUT LOAD ensil_out\n", ""), "ensil_out"),
    (["ac", "cax"], REFERENCE, "no subcircuit ensil_rf"),
], ids=["row_count", "pmos_source", "rb_foot", "flat_rf", "no_rf"])
def test_split_refuses_a_netlist_that_does_not_fit(rows, netlist, message):
    with pytest.raises(operating.SplitError, match=message):
        operating.split_cells(netlist, rows)


def test_mirror_rows_of_the_drawn_reference():
    rows = operating.mirror_rows()
    assert len(rows) == 10
    assert [sum(row.count(letter) for row in rows) for letter in "abcor"] == [64, 16, 64, 5, 4]


@pytest.mark.parametrize("text", ["", "set mirror_rows {\n    xcacaz\n}\n"], ids=["none", "unknown_unit"])
def test_garbled_mirror_rows_fail(tmp_path, text):
    path = tmp_path / "ensil_iref.tcl"
    path.write_text(text)
    with pytest.raises(operating.SplitError, match="mirror_rows"):
        operating.mirror_rows(path)


RF_NETWORKS = [
    supply_straps.Network("ensil_amp", "VSS", ["ensil_rf.output", "ensil_rf.bias"],
                          [("pin", "ensil_rf.output", 6.0), ("ensil_rf.output", "ensil_rf.bias", 5.0),
                           ("pin", "ensil_rf.bias", 3.0)]),
    supply_straps.Network("ensil_amp", "VDD", ["ensil_rf.rl"], [("pin", "ensil_rf.rl", 4.0)]),
]
RF_ONLY = {"ensil_iref": [], "ensil_rf": ["VSS_OUTPUT", "VSS_BIAS", "VDD_RL"]}

# each group drawing its own current from its supply node, 2 mA from the output stage's VSS,
# 1 mA from the bias block's, and 1 mA into RL
STAND_INS = """.subckt cparasitic PLUS MINUS c=1f
c1 PLUS MINUS {c}
.ends
.subckt ensil_iref_split VDD VSS IBC IBO
ribc IBC VSS 1k
ribo IBO VSS 1k
.ends
.subckt ensil_rf_split VDD VSS VSSRF IBC IBO GIN SRC DRN OUT VSS_OUTPUT VSS_BIAS VDD_RL
iout 0 VSS_OUTPUT 2m
ibias 0 VSS_BIAS 1m
irl VDD_RL 0 1m
.ends
"""


def test_reduced_straps_give_each_group_its_rise(tmp_path):
    deck = "\n".join([
        "* reduced straps", STAND_INS, operating.amplifier(RF_NETWORKS, RF_ONLY),
        "vdd VDD 0 1.2", "vss VSS 0 0",
        "xamp VDD VSS VSSRF GIN SRC DRN OUT ensil_amp",
        *(f"r{node} {node} 0 1k" for node in ("VSSRF", "GIN", "SRC", "DRN", "OUT")),
        ".control", "op",
        "print v(xamp.vss_output) v(xamp.vss_bias) v(xamp.vdd_rl)", ".endc", ".end", ""])
    text = ngspice(deck, tmp_path)

    # output and bias share 5 ohm between them: rises from the conductance matrix
    conductance = np.array([[1 / 6 + 1 / 5, -1 / 5], [-1 / 5, 1 / 3 + 1 / 5]])
    rise = np.linalg.solve(conductance, [2e-3, 1e-3])
    assert operating.printed(text, "v(xamp.vss_output)") == pytest.approx(rise[0], rel=1e-6)
    assert operating.printed(text, "v(xamp.vss_bias)") == pytest.approx(rise[1], rel=1e-6)
    assert operating.printed(text, "v(xamp.vdd_rl)") == pytest.approx(1.2 - 4e-3, rel=1e-9)


def test_group_currents_from_the_rises():
    conductance = np.array([[1 / 6 + 1 / 5, -1 / 5], [-1 / 5, 1 / 3 + 1 / 5]])
    rise = np.linalg.solve(conductance, [2.0, 1.0])
    figures = {"vss_rise_rf_output_mv": rise[0], "vss_rise_rf_bias_mv": rise[1], "vdd_drop_rf_rl_mv": 4.0}
    currents = operating.group_currents(RF_NETWORKS, figures)
    assert currents == pytest.approx({"ensil_rf.output": 2.0, "ensil_rf.bias": 1.0, "ensil_rf.rl": 1.0}, rel=1e-9)


def test_shorted_straps_join_each_group_to_its_pin():
    text = operating.amplifier(RF_NETWORKS, RF_ONLY, short=True)
    assert "\nr" not in text
    assert {line for line in text.splitlines() if line.startswith("vhold")} == {
        "vhold_vss_output VSS_OUTPUT VSS 0", "vhold_vss_bias VSS_BIAS VSS 0", "vhold_vdd_rl VDD_RL VDD 0"}


def test_a_group_held_at_its_pin_takes_its_branches_there():
    text = operating.amplifier(RF_NETWORKS, RF_ONLY, kept={"ensil_rf.bias", "ensil_rf.rl"})
    lines = set(text.splitlines())
    assert {"rvss_0 VSS VSS_OUTPUT 6"} & lines == set()
    assert {"rvss_1 VSS VSS_BIAS 5", "rvss_2 VSS VSS_BIAS 3", "rvdd_0 VDD VDD_RL 4",
            "vhold_vss_output VSS_OUTPUT VSS 0"} <= lines


def test_parts_of_the_networks():
    assert operating.parts(RF_NETWORKS) == {"rf": {"ensil_rf.output", "ensil_rf.bias", "ensil_rf.rl"},
                                            "vss": {"ensil_rf.output", "ensil_rf.bias"}, "vdd": {"ensil_rf.rl"}}


@pytest.mark.parametrize("networks, message", [
    (RF_NETWORKS[:1], "no strap feeds VDD_RL"),
    (RF_NETWORKS + [supply_straps.Network("ensil_amp", "VSS", ["ensil_rf.core"], [("pin", "ensil_rf.core", 1.0)])],
     "ensil_rf.core has no node"),
    (RF_NETWORKS + [supply_straps.Network("ensil_amp", "VSS", ["ensil_iref.rb"], [("pin", "ensil_iref.rb", 1.0)])],
     "VSS_RB, which no split cell has"),
], ids=["unfed", "unknown_group", "extra_group"])
def test_networks_that_do_not_fit_the_cells_fail(networks, message):
    with pytest.raises(operating.SplitError, match=message):
        operating.amplifier(networks, RF_ONLY)


@pytest.mark.parametrize("plain, strapped, move", [(2.0, 2.04, 2.0), (2.04, 2.0, -1.960784)])
def test_move_has_its_sign(plain, strapped, move):
    assert operating.move_pct(plain, strapped) == pytest.approx(move, rel=1e-6)


@pytest.mark.parametrize("plain", [0.0, float("nan")])
def test_no_plain_current_fails(plain):
    with pytest.raises(operating.MeasureError):
        operating.move_pct(plain, 2.0)


def test_operating_point_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "strap_operating_point.py")],
                         capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode == 1 and "not run as a signoff command bench" in run.stdout
