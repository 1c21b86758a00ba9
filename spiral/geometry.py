from dataclasses import dataclass

import numpy as np


@dataclass
class Segments:
    start: np.ndarray      # (n, 2) centreline start points, m
    end: np.ndarray        # (n, 2) centreline end points, m
    length: np.ndarray     # (n,) m
    axis: np.ndarray       # (n,) 0 for x, 1 for y
    centre_path: np.ndarray  # (n,) path length from P1 to each segment centre, m

    @property
    def count(self):
        return len(self.length)

    @property
    def total_length(self):
        return float(self.length.sum())


def segment_lengths(outer, width, spacing, count):
    """Centreline lengths of a square spiral wound inwards from its outer end.

    The first segment starts at the outer edge, where the lead arrives, and ends at the
    centreline of the next side, so it is width / 2 shorter than the outer size. Every
    later pair of segments is one pitch shorter than the pair before.
    """
    pitch = width + spacing
    index = np.arange(2, count + 1)
    later = outer - width - ((index - 2) // 2) * pitch
    return np.concatenate(([outer - width / 2], later))[:count]


def square_spiral(outer, width, spacing, turns):
    count = int(round(4 * turns))
    lengths = segment_lengths(outer, width, spacing, count)

    # clockwise from the top side: +x, -y, -x, +y
    directions = np.array([[1, 0], [0, -1], [-1, 0], [0, 1]], dtype=float)
    start = np.empty((count, 2))
    end = np.empty((count, 2))
    point = np.array([0.0, outer - width / 2])
    for k in range(count):
        start[k] = point
        point = point + directions[k % 4] * lengths[k]
        end[k] = point

    axis = np.array([0, 1, 0, 1] * (count // 4 + 1))[:count]
    centre_path = np.cumsum(lengths) - lengths / 2
    scale = 1e-6
    return Segments(start * scale, end * scale, lengths * scale, axis, centre_path * scale)
