"""Worked example of Krafesik and Dawson for their inductor B.

Figures are typed in from "A closed-form expression for representing the distributed
nature of the spiral inductor", section "Some example calculations", and Table 1.
"""
from pathlib import Path

import numpy as np
import pytest

from spiral.coil import load
from spiral.grover import filament_mutual, parallel_mutual, self_gmd, strip_gmd
from spiral.model import Spiral

UM = 1e-6
NH = 1e-9
INDUCTOR_B = Path(__file__).parent / "cases" / "coils" / "inductor_b.toml"

# segment 1 and segment 5 of inductor B, as the example states them
LENGTH_1 = 705 * UM
LENGTH_5 = 655 * UM
WIDTH = 20 * UM
PITCH = 40 * UM
PAPER_GMD = 38.90 * UM


@pytest.fixture(scope="module")
def inductor_b():
    return Spiral(load(INDUCTOR_B))


def test_self_gmd():
    # equation 3 is plain arithmetic on 20 um and 1 um, so only rounding is allowed
    assert self_gmd(20 * UM, 1 * UM) == pytest.approx(4.6935 * UM, abs=0.00005 * UM)


SELF_COMPUTED = filament_mutual(LENGTH_1, 4.6935 * UM)


@pytest.mark.xfail(strict=True, reason=(
    f"equation 1 gives {SELF_COMPUTED / NH:.3f} nH for 705 um and 4.6935 um, "
    "the published 0.8063 nH does not follow from it"))
def test_segment_self_inductance():
    print(f"segment 1 self-inductance from equation 1: {SELF_COMPUTED / NH:.4f} nH")
    # four printed digits
    assert SELF_COMPUTED == pytest.approx(0.8063 * NH, rel=1e-3)


def test_strip_gmd():
    # the series of equation 2 gives 39.13 um for 20 um strips 40 um apart, not the
    # published 38.90 um, so the two are compared within 1%
    computed = strip_gmd(WIDTH, PITCH)
    print(f"GMD from equation 2: {computed / UM:.2f} um")
    assert computed == pytest.approx(PAPER_GMD, rel=0.01)


def test_partial_mutuals():
    # both partial values use the published GMD, so they agree to the printed digits
    m1 = filament_mutual((LENGTH_1 + LENGTH_5) / 2, PAPER_GMD)
    m2 = filament_mutual((LENGTH_1 - LENGTH_5) / 2, PAPER_GMD)
    assert m1 == pytest.approx(0.3550 * NH, rel=1e-3)
    assert m2 == pytest.approx(0.00156 * NH, rel=5e-3)
    assert m1 - m2 == pytest.approx(0.3535 * NH, rel=1e-3)


def test_greenhouse_mutual_of_centred_segments():
    # the Neumann form of the signed sum must reproduce the example for segment 5
    # centred on segment 1, the placement the example assumes
    overhang = (LENGTH_1 - LENGTH_5) / 2
    mutual = parallel_mutual(0.0, LENGTH_1, overhang, overhang + LENGTH_5, PAPER_GMD)
    assert mutual == pytest.approx(0.3535 * NH, rel=1e-3)


def test_opposite_segments_are_negative():
    mutual = parallel_mutual(0.0, LENGTH_1, LENGTH_5 + 25 * UM, 25 * UM, PAPER_GMD)
    assert mutual == pytest.approx(-0.3535 * NH, rel=1e-3)


# The paper names the lengths of segments 1 and 5 only and uses 1 um metal in its example
# while its Figure 4 gives 1.3 um, so the segment list of the tool (with 1.3 um) is held to
# the published sums within 1%.
TOTAL_TOLERANCE = 0.01


def test_total_without_plane(inductor_b):
    total = inductor_b.topside.sum()
    print(f"inductor B without the plane: {total / NH:.2f} nH")
    assert total == pytest.approx(25.38 * NH, rel=TOTAL_TOLERANCE)


def test_total_with_plane(inductor_b):
    total = inductor_b.low_frequency_inductance()
    print(f"inductor B with the plane: {total / NH:.2f} nH")
    assert total == pytest.approx(23.52 * NH, rel=TOTAL_TOLERANCE)


def test_partial_sums(inductor_b):
    topside, image = inductor_b.topside, inductor_b.image
    own = np.trace(topside)
    positive = topside[topside > 0].sum() - own
    negative = -topside[topside < 0].sum()
    assert own == pytest.approx(10.93 * NH, rel=TOTAL_TOLERANCE)
    assert positive == pytest.approx(22.18 * NH, rel=TOTAL_TOLERANCE)
    assert negative == pytest.approx(7.73 * NH, rel=TOTAL_TOLERANCE)
    # the image carries the opposite current, so its same-sense mutuals lower the total
    assert image[image > 0].sum() == pytest.approx(7.27 * NH, rel=TOTAL_TOLERANCE)
    assert -image[image < 0].sum() == pytest.approx(5.42 * NH, rel=TOTAL_TOLERANCE)


def test_segment_and_pair_counts(inductor_b):
    topside = inductor_b.topside
    off = ~np.eye(inductor_b.segments.count, dtype=bool)
    assert inductor_b.segments.count == 28
    assert (topside[off] > 0).sum() // 2 == 84
    assert (topside[off] < 0).sum() == 196
    assert inductor_b.segments.length[0] == pytest.approx(LENGTH_1)
    assert inductor_b.segments.length[4] == pytest.approx(LENGTH_5)


@pytest.mark.parametrize("frequency, published", [(0.25e9, 23.58), (2.0e9, 22.29), (3.0e9, 20.75)])
def test_phase_weighted_inductance(inductor_b, frequency, published):
    # the paper does not give the effective permittivity behind its phase lags, and its own
    # calculation agrees with measurement within 5% up to self-resonance, so 5%
    computed = inductor_b.pi_model(np.array([frequency])).inductance[0]
    print(f"inductor B at {frequency / 1e9:g} GHz: {computed / NH:.2f} nH, Table 1 {published} nH")
    assert computed == pytest.approx(published * NH, rel=0.05)
