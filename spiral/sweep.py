from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .fit import DESIGN_FREQUENCY, L_LIMIT, Q_LIMIT, S_LIMIT, Lumped, fit, single_ended, y_to_s
from .model import PiModel, Spiral

STABILITY_END = 20e9
POINTS = 240
GRID = 10e6


class FitError(Exception):
    pass


@dataclass
class Figures:
    inductance: float
    resistance: float
    quality: float


@dataclass
class Result:
    spiral: Spiral
    pi: PiModel
    lumped: Lumped
    resonance: float | None
    computed: Figures
    fitted: Figures
    s_error: float
    passive: bool

    @property
    def frequency(self):
        return self.pi.frequency


def figures(y):
    inductance, resistance, quality = single_ended(y, [DESIGN_FREQUENCY])
    return Figures(float(inductance[0]), float(resistance[0]), float(quality[0]))


def self_resonance(spiral, limit=300e9):
    """First frequency where the input admittance with P2 grounded turns capacitive."""
    frequency = np.geomspace(0.1e9, limit, 400)
    im = spiral.pi_model(frequency).admittance()[:, 0, 0].imag
    crossing = np.nonzero((im[:-1] < 0) & (im[1:] >= 0))[0]
    if not len(crossing):
        return None
    k = crossing[0]

    def imaginary(f):
        return spiral.pi_model(np.array([f])).admittance()[0, 0, 0].imag

    return brentq(imaginary, frequency[k], frequency[k + 1], xtol=1e3)


def passivity(lumped, end):
    """True when the fitted two-port absorbs power at every frequency up to twice the end."""
    values = np.array(list(lumped.values.values()))
    if np.any(values <= 0):
        return False
    frequency = np.geomspace(1e6, 2 * end, 2000)
    y = lumped.admittance(frequency)
    hermitian = (y + np.conj(np.swapaxes(y, 1, 2))) / 2
    if np.linalg.eigvalsh(hermitian).min() < -1e-12:
        return False
    return bool(np.linalg.svd(y_to_s(y), compute_uv=False).max() <= 1 + 1e-9)


def characterise(coil):
    spiral = Spiral(coil)
    resonance = self_resonance(spiral)
    end = STABILITY_END if resonance is None else max(2 * resonance, STABILITY_END)
    step = np.ceil(end / POINTS / GRID) * GRID
    frequency = step * np.arange(1, POINTS + 1)
    pi = spiral.pi_model(frequency)
    lumped, _ = fit(spiral, pi)

    s_computed = y_to_s(pi.admittance())
    s_fitted = y_to_s(lumped.admittance(frequency))
    s_error = float(np.abs(s_fitted - s_computed).max())

    design = np.array([DESIGN_FREQUENCY])
    computed = figures(spiral.pi_model(design).admittance())
    fitted = figures(lumped.admittance(design))
    return Result(spiral, pi, lumped, resonance, computed, fitted, s_error,
                  passivity(lumped, end))


def check(result):
    """Raise FitError when the fit is not passive or misses one of its limits."""
    name = result.spiral.coil.name
    if not result.passive:
        raise FitError(f"{name}: the fitted subcircuit is not passive")
    if result.s_error > S_LIMIT:
        raise FitError(f"{name}: fit error {result.s_error:.3f} in S exceeds {S_LIMIT} "
                       f"up to {result.frequency[-1] / 1e9:.1f} GHz")
    computed, fitted = result.computed, result.fitted
    l_error = abs(fitted.inductance / computed.inductance - 1)
    q_error = abs(fitted.quality / computed.quality - 1)
    if l_error > L_LIMIT:
        raise FitError(f"{name}: fitted L at 2.44 GHz is {l_error:.1%} off (limit {L_LIMIT:.0%})")
    if q_error > Q_LIMIT:
        raise FitError(f"{name}: fitted Q at 2.44 GHz is {q_error:.1%} off (limit {Q_LIMIT:.0%})")
