import numpy as np
from scipy.special import ellipk

EPSILON0 = 8.8541878128e-12
LIGHT = 299792458.0


def microstrip(width, height, permittivity):
    """Quasi-static effective permittivity and impedance of a thin microstrip (Hammerstad)."""
    u = width / height
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 / np.sqrt(1 + 12 / u)
    if u <= 1:
        impedance = 60 / np.sqrt(effective) * np.log(8 / u + u / 4)
    else:
        impedance = 120 * np.pi / np.sqrt(effective) / (u + 1.393 + 0.667 * np.log(u + 1.444))
    return effective, impedance


def _elliptic_ratio(k):
    return ellipk(1 - k**2) / ellipk(k**2)


def coupled_capacitances(width, spacing, height, thickness, permittivity):
    """Even- and odd-mode capacitances per length (F/m) of coupled microstrips.

    Garg and Bahl's closed form for a pair of lines, split into its plate, outer-edge,
    inner-edge and gap terms so that a line in the middle of an array (two inner edges)
    and a line at the end of one (an outer and an inner edge) can both be built. The gap
    term gets a parallel-plate sidewall part because the top metals are thicker than
    the turn spacing.
    """
    effective, impedance = microstrip(width, height, permittivity)
    plate = EPSILON0 * permittivity * width / height
    fringe = np.sqrt(effective) / (2 * LIGHT * impedance) - plate / 2

    ratio = spacing / height
    a = np.exp(-0.1 * np.exp(2.33 - 2.53 * width / height))
    inner_fringe = fringe / (1 + a / ratio * np.tanh(8 * ratio)) * (permittivity / effective) ** 0.25

    k = ratio / (ratio + 2 * width / height)
    gap_air = EPSILON0 * _elliptic_ratio(k)
    gap_dielectric = (EPSILON0 * permittivity / np.pi * np.log(1 / np.tanh(np.pi * ratio / 4))
                      + 0.65 * fringe * (0.02 * np.sqrt(permittivity) / ratio + 1 - permittivity**-2))
    gap_dielectric += 2 * EPSILON0 * permittivity * thickness / spacing

    return {
        "plate": plate,
        "fringe": fringe,
        "inner_fringe": inner_fringe,
        "gap": gap_air + gap_dielectric,
        "effective": effective,
    }


def array_capacitances(width, spacing, height, thickness, permittivity):
    """Ground and coupling capacitance per length for middle, end and lone lines (F/m).

    Returns the even-mode ground capacitance of a line with two, one or no neighbours
    and the coupling capacitance across one gap, (Co - Ce) / 2 of a pair.
    """
    parts = coupled_capacitances(width, spacing, height, thickness, permittivity)
    plate, fringe, inner = parts["plate"], parts["fringe"], parts["inner_fringe"]
    ground = {
        2: plate + 2 * inner,
        1: plate + fringe + inner,
        0: plate + 2 * fringe,
    }
    coupling = (parts["gap"] - inner) / 2
    return ground, coupling, parts["effective"]
