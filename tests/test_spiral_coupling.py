import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import ngspice
from spiral import stack
from spiral.coil import load
from spiral.combined import Coupled, couple
from spiral.mutuals import Pair, line_gmd, segment_mutuals
from spiral.grover import strip_gmd
from spiral.placement import Placed, load_placement

NAME = "ensil_coils"
PORTS = ("RFIN", "GIN", "SRC", "VSSRF", "VSS", "VDD", "DRN")

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "coils"
PLACEMENT = ROOT / "coils" / "placement.toml"
UM = 1e-6
CHECK_FREQUENCIES = [0.5e9, 2.44e9, 5e9, 10e9, 15e9, 20e9]


@pytest.fixture(scope="module")
def coupled():
    return couple(PLACEMENT)


@pytest.fixture(scope="module")
def coils():
    return {name: load(ROOT / "coils" / f"{name}.toml") for name in ("coil_lg", "coil_ld")}


def square(side, centre=(0.0, 0.0), width=0.1 * UM):
    """One closed counterclockwise square of filaments (m)."""
    x, y = centre
    h = side / 2
    corners = np.array([[x - h, y - h], [x + h, y - h], [x + h, y + h], [x - h, y + h]])
    start, end = corners, np.roll(corners, -1, axis=0)
    return start, end, np.array([0, 1, 0, 1]), width


def neumann(first, second, pieces=400):
    """Midpoint sum of mu0 / 4 pi * dl . dl' / r over two filament paths (H)."""
    def points(start, end):
        t = (np.arange(pieces) + 0.5) / pieces
        p = start[:, None, :] + (end - start)[:, None, :] * t[None, :, None]
        dl = np.repeat(((end - start) / pieces)[:, None, :], pieces, axis=1)
        return p.reshape(-1, 2), dl.reshape(-1, 2)

    pa, da = points(*first[:2])
    pb, db = points(*second[:2])
    r = np.linalg.norm(pa[:, None, :] - pb[None, :, :], axis=2)
    return 1e-7 * float(((da @ db.T) / r).sum())


def placed(coil, x, y, rotation=0, winding="clockwise"):
    return Placed(coil, x, y, rotation, winding, "", "")


# known answers

def test_parallel_filaments():
    # Grover's equal parallel filaments, 1000 um long and 100 um apart:
    # M = 2 l (asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l) nH with l in cm, typed to five digits
    start = np.array([[0.0, 0.0]])
    end = np.array([[1000 * UM, 0.0]])
    first = (start, end, np.array([0]), 0.1 * UM)
    second = (start + [0, 100 * UM], end + [0, 100 * UM], np.array([0]), 0.1 * UM)
    mutual = segment_mutuals(first, second).sum()
    assert mutual == pytest.approx(0.41865e-9, rel=2e-5)

    # the same filaments from the other end give the opposite sign
    reverse = (second[1], second[0], second[2], second[3])
    assert segment_mutuals(first, reverse).sum() == pytest.approx(-mutual, rel=1e-12)


def test_coaxial_squares():
    # Grover's two equal coaxial squares, side a and distance d:
    # M = 0.008 (a ln((a + D) D / (d (a + E))) + E - 2 D + d) uH with D = sqrt(a^2 + d^2),
    # E = sqrt(2 a^2 + d^2), lengths in cm; a = 100 um and d = 50 um give 32.228 pH
    loop = square(100 * UM)
    mutual = segment_mutuals(loop, loop, separation=50 * UM).sum()
    assert mutual == pytest.approx(32.228e-12, rel=2e-5)


def test_coplanar_squares_against_neumann_integral():
    # side by side in one plane, as the coils are; the midpoint sum with 400 pieces a side and
    # strips of 0.1 um against filaments each hold to better than 0.1%, so 0.3% is allowed
    first = square(100 * UM)
    second = square(100 * UM, centre=(150 * UM, 0.0))
    mutual = segment_mutuals(first, second).sum()
    assert mutual < 0
    assert mutual == pytest.approx(neumann(first, second), rel=3e-3)


def test_strip_gmd_agrees_with_the_coil_series():
    width = 10 * UM
    for offset in (15, 20, 40, 100):
        assert line_gmd(width, width, offset * UM) == pytest.approx(
            strip_gmd(width, offset * UM), rel=1e-4)
    # a strip with itself: Grover's self-GMD of a thin strip, w exp(-3/2)
    assert line_gmd(width, width, 0.0) == pytest.approx(0.22313 * width, rel=1e-4)
    assert line_gmd(16 * UM, 10 * UM, 40 * UM) == pytest.approx(line_gmd(10 * UM, 16 * UM, 40 * UM))


# symmetry, sign and distance

def test_mutual_is_symmetric(coupled):
    coils = coupled.placement.coils
    for coupling in coupled.couplings:
        spirals = {name: coupled.results[name].spiral for name in coils}
        forward = Pair(coils[coupling.first], coils[coupling.second], spirals)
        backward = Pair(coils[coupling.second], coils[coupling.first], spirals)
        assert backward.mutual() == pytest.approx(forward.mutual(), rel=1e-12, abs=1e-18)
        assert np.allclose(backward.halves(), forward.halves().T, rtol=1e-12, atol=1e-18)


def test_reversed_winding_flips_the_sign(coils):
    # mirroring coil_ld also moves its open outer end and its half turn, so only the sign is
    # exact; with coil_ld turned by 90 degrees the magnitude moves by 2%, and 5% is allowed
    lg, ld = coils["coil_lg"], coils["coil_ld"]
    x = (lg.outer + ld.outer) / 2 / UM + 30
    first = placed(lg, 0, 0)
    same = Pair(first, placed(ld, x, 0, 90, "clockwise")).mutual()
    opposite = Pair(first, placed(ld, x, 0, 90, "counterclockwise")).mutual()
    print(f"coil_lg and coil_ld 30 um apart: {same * 1e12:.1f} pH wound alike, "
          f"{opposite * 1e12:.1f} pH wound opposite")
    assert same < 0 < opposite
    assert -opposite == pytest.approx(same, rel=0.05)


def test_mutual_falls_with_distance(coils):
    # the path of an open spiral runs from a corner to its centre, and that displacement
    # couples too, falling more slowly than the loop term; with coil_ld turned by 90 degrees
    # both have the same sign (at rotation 0 they cancel near 500 um)
    lg, ld = coils["coil_lg"], coils["coil_ld"]
    first = placed(lg, 0, 0)
    mutuals = []
    for gap in (30, 60, 120, 240, 480, 960, 1920):
        x = (lg.outer + ld.outer) / 2 / UM + gap
        mutuals.append(Pair(first, placed(ld, x, 0, 90)).mutual())
    print("coil_lg and coil_ld side by side, pH:", ", ".join(f"{m * 1e12:.2f}" for m in mutuals))
    assert all(m < 0 for m in mutuals)
    assert all(abs(b) < abs(a) for a, b in zip(mutuals, mutuals[1:]))


# combined model

def test_couplings_of_the_placement(coupled):
    assert [(c.first, c.second) for c in coupled.couplings] == [
        ("coil_lg", "coil_ls"), ("coil_lg", "coil_ld"), ("coil_ls", "coil_ld")]
    for coupling in coupled.couplings:
        assert coupling.halves.sum() == pytest.approx(coupling.mutual, rel=1e-12)
        assert abs(coupling.k) < 0.02
        # the arm capacitances raise the terminal mutual as they raise each coil's own L at
        # 2.44 GHz (coil_lg by 4%), so 5% or 0.1 pH is allowed
        assert coupling.model == pytest.approx(coupling.mutual, rel=0.05, abs=0.1e-12)


def test_combined_model_is_passive(coupled):
    assert coupled.passive() is None
    frequency = np.geomspace(1e6, 20e9, 400)
    y = coupled.admittance(frequency)
    eigenvalues = np.linalg.eigvalsh((y + np.conj(np.swapaxes(y, 1, 2))) / 2)
    assert eigenvalues.min() >= -1e-9 * np.abs(y).max()


def test_passivity_check_catches_an_unphysical_coupling(coupled):
    # a mutual larger than the geometric mean of the two inductances gives power
    broken = [type(c)(c.first, c.second, c.mutual, c.k, c.halves.copy()) for c in coupled.couplings]
    values = coupled.results["coil_lg"].lumped.values, coupled.results["coil_ls"].lumped.values
    broken[0].halves[1, 1] = 1.5 * np.sqrt(values[0]["Lb"] * values[1]["Lb"])
    assert Coupled(coupled.placement, coupled.results, broken).passive() is not None


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("coupled")
    result = subprocess.run([sys.executable, "-m", "spiral", "couple", "coils/placement.toml",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stderr
    return out, result.stdout


def test_couple_prints_each_pair(built):
    _, text = built
    lines = text.strip().splitlines()
    assert len(lines) == 3
    for line, pair in zip(lines, ["coil_lg, coil_ls", "coil_lg, coil_ld", "coil_ls, coil_ld"]):
        assert line.startswith(pair)
        assert re.search(r"M -?[\d.]+ pH, k -?[\d.]+ at 2\.44 GHz", line), line


def test_subcircuit_text(built):
    out, _ = built
    text = (out / f"{NAME}.spice").read_text()
    assert f".subckt {NAME} {' '.join(PORTS)}\n" in text
    assert "generated by python3 -m spiral couple" in text
    assert len(re.findall(r"^k\w+ l[ab]_\w+ l[ab]_\w+ \S+$", text, re.M)) == 12
    assert "m=" not in text
    # every coil ties its substrate to VSS
    for short, p1 in (("lg", "RFIN"), ("ls", "SRC"), ("ld", "VDD")):
        assert re.search(rf"^la_{short} {p1} a1_{short} ", text, re.M)
        assert re.search(rf"^rs1_{short} s1_{short} VSS ", text, re.M)


def test_ngspice_matches_the_coupled_model(built, coupled, tmp_path):
    # six 50 ohm ports to VSS: ngspice must reproduce the nodal admittance computed here,
    # which checks the sign and the dot of every K element, and S must not show gain
    out, _ = built
    tt = stack.CORNERS["tt"]
    ports = [p for p in PORTS if p != "VSS"]
    sources = "\n".join(f"v{k + 1} {p} 0 dc 0 ac 1 portnum {k + 1} z0 50" for k, p in enumerate(ports))
    count = len(ports)
    columns = " ".join(f"s_{i}_{j}" for i in range(1, count + 1) for j in range(1, count + 1))
    sweeps = "\n".join(f"sp lin 1 {f:g} {f:g}\nwrdata sp{k}.txt {columns}"
                       for k, f in enumerate(CHECK_FREQUENCIES))
    deck = f"""{NAME} six-port check
.param rsh_tm2={tt['rsh_tm2']} rsh_tm1={tt['rsh_tm1']}
.include {out / NAME}.spice
{sources}
x1 {' '.join('0' if p == 'VSS' else p for p in PORTS)} {NAME}
.control
set wr_singlescale
{sweeps}
.endc
.end
"""
    ngspice(deck, tmp_path)
    computed = coupled.admittance(CHECK_FREQUENCIES)
    for k, f in enumerate(CHECK_FREQUENCIES):
        row = np.loadtxt(tmp_path / f"sp{k}.txt", ndmin=2)[0]
        assert row[0] == pytest.approx(f)
        s = (row[1::2] + 1j * row[2::2]).reshape(count, count)
        assert np.linalg.svd(s, compute_uv=False).max() <= 1 + 1e-9
        y = np.linalg.solve(np.eye(count) + s, np.eye(count) - s) / 50
        assert np.abs(y - computed[k]).max() <= 1e-4 * np.abs(computed[k]).max()


# refused placements

BAD = {
    "placement_missing_coil": "port VDD of ensil_coils is on no coil",
    "placement_missing_subcircuit": "missing table [subcircuit]",
    "placement_port_not_listed": "[coil_lg]: p2 'GATE' is not a port of ensil_coils",
    "placement_bad_ground": "ground 'SUB' is not one of the ports",
    "placement_overlap": "coil_lg overlaps coil_ls",
    "placement_unknown_key": "[coil_ls]: unknown key 'mirror'",
    "placement_near_block": "coil_ld is 20.0 um from the block (at least 30 um)",
    "placement_bad_rotation": "rotation must be one of 0, 90, 180 or 270, not 45",
    "placement_bad_winding": "winding must be clockwise or counterclockwise, not 'left'",
    "placement_wrong_coil": "holds coil_lg, not coil_ld",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_placement_is_refused(case, tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "spiral", "couple", str(CASES / f"{case}.toml"),
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"spiral: error: {case}.toml")
    assert BAD[case] in lines[0]
    assert not out.exists()


def test_every_bad_placement_has_a_file():
    assert {path.stem for path in CASES.glob("placement_*.toml")} == set(BAD)


def test_placement_file_loads():
    placement = load_placement(PLACEMENT)
    assert list(placement.coils) == ["coil_lg", "coil_ls", "coil_ld"]
    assert [(p.p1, p.p2) for p in placement.coils.values()] == [
        ("RFIN", "GIN"), ("SRC", "VSSRF"), ("VDD", "DRN")]


def test_placement_names_the_subcircuit():
    placement = load_placement(PLACEMENT)
    assert placement.name == NAME and placement.ports == PORTS and placement.ground == "VSS"
