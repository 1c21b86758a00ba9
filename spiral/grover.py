import numpy as np

MU0_OVER_4PI = 1e-7


def filament_mutual(length, distance):
    """Grover's mutual inductance of two equal, aligned parallel filaments (H, lengths in m)."""
    ratio = length / distance
    return 2 * MU0_OVER_4PI * length * (
        np.arcsinh(ratio) - np.sqrt(1 + 1 / ratio**2) + 1 / ratio)


def self_gmd(width, thickness):
    return 0.2235 * (width + thickness)


def strip_gmd(width, distance):
    """Geometric mean distance of two parallel thin strips of equal width, centre distance given."""
    ratio = (np.asarray(distance, dtype=float) / width) ** 2
    series = (1 / (12 * ratio) + 1 / (60 * ratio**2) + 1 / (168 * ratio**3)
              + 1 / (360 * ratio**4) + 1 / (660 * ratio**5))
    return distance * np.exp(-series)


def _second_integral(u, distance):
    return u * np.arcsinh(u / distance) - np.sqrt(u**2 + distance**2)


def parallel_mutual(a1, a2, b1, b2, distance):
    """Neumann integral of two parallel filaments at [a1, a2] and [b1, b2] along a common axis.

    Reduces to Greenhouse's signed combination of Grover's formula. Positive when both
    intervals are traversed in the same sense (a1 < a2 and b1 < b2).
    """
    g = _second_integral
    return MU0_OVER_4PI * (g(a2 - b1, distance) - g(a1 - b1, distance)
                           - g(a2 - b2, distance) + g(a1 - b2, distance))
