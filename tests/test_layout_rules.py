import sys
from pathlib import Path

import pytest

import klayout.db as db  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import layout_rules  # noqa: E402


def write(path, shapes):
    """shapes: (layer, datatype, left, bottom, right, top) in um, in one top cell named top."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, *box in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom):
    # a contacted P+ tap outside any well
    return [(1, 0, left, bottom, left + 1, bottom + 1), (14, 0, left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2),
            (6, 0, left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56)]


def nplus(left, bottom, right, top):
    return [(1, 0, left, bottom, right, top)]


def test_tie_reach_is_the_farthest_corner(tmp_path):
    # the far corner of the N+ area lies 19.5 um right and 2 um up of the tie's upper right corner
    path = write(tmp_path / "near.gds", tie(0, 0) + nplus(10, 0, 20.5, 3))
    reach, _ = layout_rules.tie_distance(*layout_rules.read_layout(path, "top"))
    assert reach == pytest.approx((19.5 ** 2 + 2 ** 2) ** 0.5, abs=0.05)


@pytest.mark.parametrize("right, holds", [(20.8, True), (21.2, False)])
def test_tie_rule_holds_just_inside_and_misses_just_outside(tmp_path, right, holds):
    path = write(tmp_path / "reach.gds", tie(0, 0) + nplus(5, 0, right, 1))
    reach, _ = layout_rules.tie_distance(*layout_rules.read_layout(path, "top"))
    assert (reach <= layout_rules.TIE_REACH) == holds


def test_n_plus_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "well.gds", tie(0, 0) + nplus(50, 0, 60, 5) + [(31, 0, 45, -5, 65, 10)])
    reach, _ = layout_rules.tie_distance(*layout_rules.read_layout(path, "top"))
    assert reach == 0.0


def test_tap_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != 6] + tie(0, 40) + nplus(0, 10, 1, 11)
    path = write(tmp_path / "bare.gds", shapes)
    reach, _ = layout_rules.tie_distance(*layout_rules.read_layout(path, "top"))
    assert reach == pytest.approx(30, abs=0.05)


def lines(layer, width, gap, run, length=None):
    # two parallel lines side by side, the second as long as the run
    length = length or run
    return [(layer, 0, 0, 0, width, length), (layer, 0, width + gap, 0, 2 * width + gap, run)]


@pytest.mark.parametrize("layer, width, gap, run, count", [
    (8, 0.5, 0.21, 2.0, 1),      # Metal1 wide, 10 nm short of 0.22 um
    (8, 0.5, 0.23, 2.0, 0),      # Metal1 wide, 10 nm clear
    (8, 0.25, 0.21, 2.0, 0),     # Metal1 lines not wide
    (8, 0.5, 0.21, 0.9, 0),      # run too short
    (10, 0.5, 0.23, 2.0, 1),     # Metal2 wide, 10 nm short of 0.24 um
    (50, 0.5, 0.25, 2.0, 0),     # Metal4 wide, 10 nm clear
    (30, 12.0, 0.5, 12.0, 1),    # Metal3 over 10 um wide and long, short of 0.6 um
    (30, 12.0, 0.7, 12.0, 0),
    (134, 6.0, 4.9, 60.0, 1),    # TopMetal2 wide and long, short of 5 um
    (134, 6.0, 5.1, 60.0, 0),
    (134, 6.0, 4.9, 40.0, 0),    # TopMetal2 run under 50 um
])
def test_wide_line_space(tmp_path, layer, width, gap, run, count):
    path = write(tmp_path / "lines.gds", lines(layer, width, gap, run))
    found = layout_rules.wide_space_violations(*layout_rules.read_layout(path, "top"))
    assert sum(entry["count"] for entry in found) == count
    if count:
        assert min(entry["smallest"] for entry in found if entry["count"]) == pytest.approx(gap, abs=1e-3)


def test_missing_gds_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds"), "top"]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file")
    assert layout_rules.main([str(path), "top"]) == 1


def test_missing_cell_fails(tmp_path):
    path = write(tmp_path / "cell.gds", tie(0, 0))
    assert layout_rules.main([str(path), "nokit_cell"]) == 1


def test_n_plus_with_no_tie_fails(tmp_path):
    path = write(tmp_path / "untied.gds", nplus(0, 0, 5, 5))
    assert layout_rules.main([str(path), "top"]) == 1


def test_figures_are_printed(tmp_path, capsys):
    path = write(tmp_path / "near.gds", tie(0, 0) + nplus(3, 0, 8, 1) + lines(8, 0.5, 0.21, 2.0))
    assert layout_rules.main([str(path), "top"]) == 0
    printed = capsys.readouterr().out
    assert "lu_b_um = 7.0" in printed and "wide_space_errors = 1" in printed
