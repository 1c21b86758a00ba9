from dataclasses import dataclass

import numpy as np

from .geometry import square_spiral
from .inductance import inductance, mutual_matrices
from .lines import EPSILON0, LIGHT, array_capacitances

MU0 = 4e-7 * np.pi
SILICON_PERMITTIVITY = 11.9


@dataclass
class PiModel:
    frequency: np.ndarray
    inductance: np.ndarray   # H, phase-weighted, with the image
    resistance: np.ndarray   # ohm, series, with the skin effect
    capacitance: np.ndarray  # (2, f) F, the lumped line capacitance of each arm
    arms: np.ndarray         # (2, f) S, admittance of each arm to the substrate tie
    skin_reactance: np.ndarray  # ohm, the change of internal reactance with the skin effect

    @property
    def series(self):
        omega = 2 * np.pi * self.frequency
        return self.resistance + 1j * omega * self.inductance

    def admittance(self):
        y_series = 1 / self.series
        y = np.empty((len(self.frequency), 2, 2), dtype=complex)
        y[:, 0, 0] = y_series + self.arms[0]
        y[:, 1, 1] = y_series + self.arms[1]
        y[:, 0, 1] = y[:, 1, 0] = -y_series
        return y


def slab_impedance(frequency, width, thickness, sheet):
    """Internal impedance per length of a strip fed from both faces (ohm/m).

    Returns the resistance and the change of internal reactance from its low-frequency
    value, because the self-GMD already holds the low-frequency internal inductance.
    """
    omega = 2 * np.pi * np.maximum(frequency, 1.0)
    resistivity = sheet * thickness
    depth = np.sqrt(2 * resistivity / (omega * MU0))
    gamma = (1 + 1j) * thickness / (2 * depth)
    z = resistivity * (1 + 1j) / (2 * width * depth) / np.tanh(gamma)
    internal_dc = MU0 * thickness / (12 * width)
    return z.real, z.imag - omega * internal_dc


class Spiral:
    """Closed-form distributed model of one square spiral."""

    def __init__(self, coil):
        self.coil = coil
        self.segments = square_spiral(coil.outer * 1e6, coil.width * 1e6,
                                      coil.spacing * 1e6, coil.turns)
        seg = self.segments
        self.topside, self.image = mutual_matrices(seg, coil.width, coil.conductor_thickness,
                                                   coil.height)
        self.path_distance = np.abs(seg.centre_path[:, None] - seg.centre_path[None, :])

        ground, coupling, effective = array_capacitances(
            coil.width, coil.spacing, coil.line_height, coil.conductor_thickness,
            coil.permittivity)
        self.effective_permittivity = effective
        self._capacitance_terms(ground, coupling)

    def _capacitance_terms(self, ground, coupling):
        seg = self.segments
        n = seg.count
        index = np.arange(n)
        outer_neighbour = index - 4
        inner_neighbour = index + 4
        has_outer = outer_neighbour >= 0
        has_inner = inner_neighbour < n
        neighbours = has_outer.astype(int) + has_inner.astype(int)
        per_length = np.select([neighbours == 2, neighbours == 1], [ground[2], ground[1]], ground[0])
        self.ground = per_length * seg.length

        # coupling to the turn outside (k - 4) and inside (k + 4) over their common run
        axial = seg.axis
        lo = np.minimum(seg.start[index, axial], seg.end[index, axial])
        hi = np.maximum(seg.start[index, axial], seg.end[index, axial])
        self.neighbour_terms = []
        for mask, other in ((has_outer, outer_neighbour), (has_inner, inner_neighbour)):
            k = index[mask]
            j = other[mask]
            overlap = np.clip(np.minimum(hi[k], hi[j]) - np.maximum(lo[k], lo[j]), 0, None)
            lag = seg.centre_path[j] - seg.centre_path[k]
            self.neighbour_terms.append((k, coupling * overlap, lag))

        # share of each segment in the first half of the path
        half = seg.total_length / 2
        begin = seg.centre_path - seg.length / 2
        self.first_half = np.clip((half - begin) / seg.length, 0, 1)

    def beta(self, frequency):
        return 2 * np.pi * frequency * np.sqrt(self.effective_permittivity) / LIGHT

    def line_capacitance(self, frequency):
        beta = self.beta(frequency)
        total = np.broadcast_to(self.ground, (len(frequency), self.segments.count)).astype(complex)
        for k, coupling, lag in self.neighbour_terms:
            contribution = coupling * (1 - np.exp(-1j * np.multiply.outer(beta, lag)))
            np.add.at(total, (slice(None), k), contribution)
        effective = np.abs(total)
        first = effective @ self.first_half
        second = effective @ (1 - self.first_half)
        return np.array([first, second])

    def series_resistance(self, frequency, sheets=None):
        coil = self.coil
        sheets = coil.sheets if sheets is None else sheets
        admittance = 0
        for metal, sheet in zip(coil.metals, sheets):
            r, x = slab_impedance(frequency, coil.width, metal.thickness, sheet)
            admittance = admittance + 1 / (r + 1j * x)
        z = self.segments.total_length / admittance
        return z.real, z.imag

    def substrate(self):
        coil = self.coil
        if coil.resistivity is None:
            return None
        radius = coil.outer / np.sqrt(np.pi)
        resistance = 2 * coil.resistivity / (4 * radius)
        capacitance = SILICON_PERMITTIVITY * EPSILON0 * coil.resistivity / resistance
        return resistance, capacitance

    def pi_model(self, frequency, sheets=None):
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        beta = self.beta(frequency)
        inductance_value = inductance(self.topside, self.image, self.path_distance, beta)
        resistance, reactance = self.series_resistance(frequency, sheets)
        inductance_value = inductance_value + reactance / omega

        capacitance = self.line_capacitance(frequency)
        arms = 1j * omega * capacitance
        substrate = self.substrate()
        if substrate is not None:
            r_sub, c_sub = substrate
            z_sub = 1 / (1 / r_sub + 1j * omega * c_sub)
            arms = 1 / (1 / arms + z_sub)
        return PiModel(frequency, inductance_value, resistance, capacitance, arms, reactance)

    def low_frequency_inductance(self):
        return float((self.topside - self.image).sum())
