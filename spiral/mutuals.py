import numpy as np

from .fit import DESIGN_FREQUENCY
from .grover import parallel_mutual
from .model import Spiral


def _f(u):
    u = np.asarray(u, dtype=float)
    magnitude = np.abs(u)
    with np.errstate(divide="ignore", invalid="ignore"):
        value = u**2 / 2 * np.log(magnitude) - 0.75 * u**2
    return np.where(magnitude > 0, value, 0.0)


def line_gmd(width_a, width_b, offset):
    """Geometric mean distance of two thin coplanar strips with parallel edges (m).

    Exact for any centre offset, including strips whose widths overlap, such as two
    collinear sides. For equal widths and offsets of a width or more it agrees with
    Grover's series that the coil's own mutuals use.
    """
    offset = np.abs(np.asarray(offset, dtype=float))
    x1, x2 = offset - width_a / 2, offset + width_a / 2
    y1, y2 = -width_b / 2, width_b / 2
    double = _f(x2 - y1) - _f(x2 - y2) - _f(x1 - y1) + _f(x1 - y2)
    return np.exp(double / (width_a * width_b))


def die_segments(placed, segments):
    """Segment ends of a placed coil in die coordinates (m) and the axis of each segment.

    The spiral is built clockwise with P1 entering its top side from the left. A
    counterclockwise coil is its mirror image about the vertical axis, and the rotation
    then turns it counterclockwise about its centre.
    """
    half = placed.coil.outer / 2
    ends = []
    for points in (segments.start, segments.end):
        local = points - half
        if placed.winding == "counterclockwise":
            local = local * np.array([-1.0, 1.0])
        quarter = placed.rotation // 90
        cosine = (1, 0, -1, 0)[quarter]
        sine = (0, 1, 0, -1)[quarter]
        rotated = np.stack([cosine * local[:, 0] - sine * local[:, 1],
                            sine * local[:, 0] + cosine * local[:, 1]], axis=1)
        ends.append(rotated + np.array([placed.x, placed.y]) * 1e-6)
    start, end = ends
    axis = (np.abs(end[:, 1] - start[:, 1]) > np.abs(end[:, 0] - start[:, 0])).astype(int)
    return start, end, axis


def segment_mutuals(first, second, separation=0.0):
    """Signed mutual inductance of every segment of one coil with every segment of another (H).

    Each argument is (start, end, axis, width). Coplanar pairs take the geometric mean
    distance of their strips, and pairs at a vertical separation take the filament
    distance, as the image does in the coil's own sum. Crossed segments do not couple.
    """
    start_a, end_a, axis_a, width_a = first
    start_b, end_b, axis_b, width_b = second
    index_a, index_b = np.arange(len(axis_a)), np.arange(len(axis_b))
    a1 = start_a[index_a, axis_a][:, None]
    a2 = end_a[index_a, axis_a][:, None]
    b1 = start_b[index_b, axis_b][None, :]
    b2 = end_b[index_b, axis_b][None, :]
    across_a = start_a[index_a, 1 - axis_a][:, None]
    across_b = start_b[index_b, 1 - axis_b][None, :]
    offset = np.abs(across_a - across_b)
    parallel = axis_a[:, None] == axis_b[None, :]

    if separation > 0:
        distance = np.sqrt(offset**2 + separation**2)
    else:
        distance = line_gmd(width_a, width_b, offset)
    return np.where(parallel, parallel_mutual(a1, a2, b1, b2, distance), 0.0)


class Pair:
    """Magnetic coupling of two placed coils."""

    def __init__(self, first, second, spirals=None):
        spirals = spirals or {}
        self.placed = (first, second)
        self.spirals = tuple(spirals.get(p.coil.name) or Spiral(p.coil) for p in self.placed)
        sides = []
        for placed, spiral in zip(self.placed, self.spirals):
            start, end, axis = die_segments(placed, spiral.segments)
            sides.append((start, end, axis, placed.coil.width))
        self.topside = segment_mutuals(*sides)
        image_separation = first.coil.height + second.coil.height
        self.image = segment_mutuals(*sides, separation=image_separation)

    def weight(self, frequency):
        # each segment's current lags its own P1 by its path length, as inside one coil
        first, second = self.spirals
        lag_a = first.beta(frequency) * first.segments.centre_path
        lag_b = second.beta(frequency) * second.segments.centre_path
        return np.cos(lag_a[:, None] - lag_b[None, :])

    def matrix(self, frequency=DESIGN_FREQUENCY):
        return self.weight(frequency) * (self.topside - self.image)

    def mutual(self, frequency=DESIGN_FREQUENCY):
        return float(self.matrix(frequency).sum())

    def halves(self, frequency=DESIGN_FREQUENCY):
        """Mutual between the first and second halves of each coil's path, 2 by 2 (H)."""
        shares = []
        for spiral in self.spirals:
            share = spiral.first_half
            shares.append(np.stack([share, 1 - share]))
        return shares[0] @ self.matrix(frequency) @ shares[1].T


def mutual(first, second, frequency=DESIGN_FREQUENCY):
    """Mutual inductance of two placed coils with currents from P1 to P2 (H)."""
    return Pair(first, second).mutual(frequency)
