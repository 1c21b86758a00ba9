from pathlib import Path

import numpy as np
import pytest

from spiral.coil import load, parse
from spiral.geometry import square_spiral
from spiral.lines import array_capacitances, microstrip
from spiral.model import MU0, Spiral, slab_impedance

ROOT = Path(__file__).parent.parent
UM = 1e-6


@pytest.fixture(scope="module")
def coil_lg():
    return Spiral(load(ROOT / "coils" / "coil_lg.toml"))


def test_spiral_winds_inwards_by_one_pitch_per_turn():
    segments = square_spiral(715, 20, 20, 7)
    assert segments.length[:6] / UM == pytest.approx([705, 695, 695, 655, 655, 615])
    # the fourth segment ends one pitch below the first, where the second turn starts
    assert segments.end[3] / UM == pytest.approx([10, 705 - 40])
    assert segments.start[0] / UM == pytest.approx([0, 705])


def test_skin_effect_limits():
    width, thickness, sheet = 10 * UM, 3 * UM, 0.011
    r, x = slab_impedance(np.array([1e3]), width, thickness, sheet)
    assert r[0] == pytest.approx(sheet / width, rel=1e-6)
    assert x[0] == pytest.approx(0, abs=1e-6 * sheet / width)

    # far above the corner both faces carry the current in one skin depth each
    frequency = 2e12
    r, _ = slab_impedance(np.array([frequency]), width, thickness, sheet)
    resistivity = sheet * thickness
    depth = np.sqrt(resistivity / (np.pi * frequency * MU0))
    assert r[0] == pytest.approx(resistivity / (2 * width * depth), rel=0.01)


def test_air_microstrip_impedance():
    # Hammerstad's formula for a strip as wide as its height in air gives 126.6 ohm
    effective, impedance = microstrip(1.0, 1.0, 1.0)
    assert effective == pytest.approx(1.0)
    assert impedance == pytest.approx(126.6, abs=0.2)


def test_far_neighbours_stop_coupling():
    ground_near, coupling_near, _ = array_capacitances(10 * UM, 2 * UM, 11 * UM, 3 * UM, 4.1)
    _, coupling_far, _ = array_capacitances(10 * UM, 2000 * UM, 11 * UM, 3 * UM, 4.1)
    assert coupling_far < 0.01 * coupling_near
    # a neighbour shields part of the fringe, so the middle line has the least ground capacitance
    assert ground_near[2] < ground_near[1] < ground_near[0]


@pytest.mark.xfail(strict=True, reason=(
    "the inner-fringe term of Garg and Bahl keeps a factor (er/eeff)^(1/4) at wide spacing, "
    "so a middle line far from its neighbours reads 4.4% above a lone line"))
def test_far_neighbours_leave_a_lone_line():
    ground, _, _ = array_capacitances(10 * UM, 2000 * UM, 11 * UM, 3 * UM, 4.1)
    print(f"middle line {ground[2] * 1e12:.2f} pF/m, lone line {ground[0] * 1e12:.2f} pF/m")
    assert ground[2] == pytest.approx(ground[0], rel=0.02)


def test_image_lowers_the_inductance_a_little(coil_lg):
    free = coil_lg.topside.sum()
    with_plane = coil_lg.low_frequency_inductance()
    assert 0 < 1 - with_plane / free < 0.01


def test_image_grows_as_the_plane_comes_closer():
    data = dict(outer=220.0, width=10.0, spacing=2.0, turns=5.75, layer="TopMetal2",
                height=766.0, stack={"process": "sg13g2"})
    far = Spiral(parse(data, "far")).low_frequency_inductance()
    near = Spiral(parse(dict(data, height=50.0), "near")).low_frequency_inductance()
    assert near < 0.9 * far


def test_phase_lag_lowers_the_inductance(coil_lg):
    frequency = np.array([1e6, 5e9, 10e9, 15e9])
    pi = coil_lg.pi_model(frequency)
    assert pi.inductance[0] == pytest.approx(coil_lg.low_frequency_inductance(), rel=1e-4)
    assert np.all(np.diff(pi.inductance) < 0)
    # the odd-mode coupling loads the arms more as the turns fall out of phase
    assert np.all(np.diff(pi.capacitance.sum(axis=0)) > 0)


def test_arms_share_the_ground_capacitance(coil_lg):
    pi = coil_lg.pi_model(np.array([1e6]))
    assert pi.capacitance.sum() == pytest.approx(coil_lg.ground.sum(), rel=1e-6)
    # the outer half carries the longer segments
    assert pi.capacitance[0, 0] > pi.capacitance[1, 0]


def test_shunt_lowers_the_resistance():
    data = dict(outer=220.0, width=10.0, spacing=2.0, turns=5.75, layer="TopMetal2",
                height=766.0, stack={"process": "sg13g2"})
    alone = Spiral(parse(data, "alone")).series_resistance(np.array([1e6]))[0][0]
    shunted = Spiral(parse(dict(data, stack={"process": "sg13g2", "shunt": True}), "shunted"))
    length = shunted.segments.total_length
    expected = length / 10e-6 * 0.011 * 0.018 / (0.011 + 0.018)
    assert shunted.series_resistance(np.array([1e6]))[0][0] == pytest.approx(expected, rel=1e-4)
    assert alone == pytest.approx(length / 10e-6 * 0.011, rel=1e-4)
