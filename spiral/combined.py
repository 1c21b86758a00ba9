from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from .fit import DESIGN_FREQUENCY
from .mutuals import Pair
from .netlist import describe, element_lines, elements, metal_scale
from .placement import load_placement
from .sweep import STABILITY_END, FitError, characterise, check

HALVES = ("la", "lb")


@dataclass
class Coupling:
    first: str
    second: str
    mutual: float          # H at 2.44 GHz, phase-weighted, with the image
    k: float               # against each coil's series inductance at 2.44 GHz
    halves: np.ndarray     # 2 by 2, first and second half of each path (H)
    model: float = 0.0     # mutual between the coils' terminals in the combined model (H)


@dataclass
class Coupled:
    placement: object
    results: dict          # coil name to its characterised Result
    couplings: list

    def suffix(self, name):
        return "_" + name.removeprefix("coil_")

    def ports(self, name):
        placed = self.placement.coils[name]
        return {"P1": placed.p1, "P2": placed.p2, "SUB": self.placement.ground}

    def network(self):
        """Conductances, capacitances and inductors on node numbers, the ports other than ground first.

        Returns the node count, the conductance and capacitance lists of ((a, b), value),
        the inductor names, their node pairs and their inductance matrix with the mutuals.
        None stands for the ground port.
        """
        ground = self.placement.ground
        nodes = {p: k for k, p in enumerate(p for p in self.placement.ports if p != ground)}
        conductances, capacitances, names, pairs, values = [], [], [], [], []
        for name, result in self.results.items():
            suffix, renamed = self.suffix(name), self.ports(name)
            for element, a, b, value, _ in elements(result):
                pair = []
                for local in (a, b):
                    net = renamed.get(local, local + suffix)
                    pair.append(None if net == ground else nodes.setdefault(net, len(nodes)))
                pair = tuple(pair)
                if element.startswith("r"):
                    conductances.append((pair, 1 / value))
                elif element.startswith("c"):
                    capacitances.append((pair, value))
                else:
                    names.append(element + suffix)
                    pairs.append(pair)
                    values.append(value)

        matrix = np.diag(values)
        index = {n: k for k, n in enumerate(names)}
        for coupling in self.couplings:
            for x, first in enumerate(HALVES):
                for y, second in enumerate(HALVES):
                    a = index[first + self.suffix(coupling.first)]
                    b = index[second + self.suffix(coupling.second)]
                    matrix[a, b] = matrix[b, a] = coupling.halves[x, y]
        return len(nodes), conductances, capacitances, names, pairs, matrix

    def admittance(self, frequency):
        """Nodal admittance at the ports other than ground, tt and 27 C, shape (f, ports - 1, ports - 1)."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        count, conductances, capacitances, _, pairs, matrix = self.network()
        static = np.zeros((count, count))
        dynamic = np.zeros((count, count))
        for target, items in ((static, conductances), (dynamic, capacitances)):
            for (a, b), value in items:
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i is not None and j is not None:
                        target[i, j] += sign * value
        incidence = np.zeros((count, len(pairs)))
        for k, (a, b) in enumerate(pairs):
            if a is not None:
                incidence[a, k] += 1
            if b is not None:
                incidence[b, k] -= 1
        reluctance = incidence @ np.linalg.inv(matrix) @ incidence.T

        outer = len(self.placement.ports) - 1
        result = np.empty((len(frequency), outer, outer), dtype=complex)
        for k, f in enumerate(frequency):
            omega = 2 * np.pi * f
            y = static + 1j * omega * dynamic + reluctance / (1j * omega)
            inner = np.linalg.solve(y[outer:, outer:], y[outer:, :outer])
            result[k] = y[:outer, :outer] - y[:outer, outer:] @ inner
        return result

    def coil_impedance(self, frequency):
        """Impedance matrix between the P1 and P2 of each coil, shape (f, coils, coils)."""
        ground = self.placement.ground
        ports = [p for p in self.placement.ports if p != ground]
        incidence = np.zeros((len(ports), len(self.results)))
        for k, name in enumerate(self.results):
            placed = self.placement.coils[name]
            for net, sign in ((placed.p1, 1), (placed.p2, -1)):
                if net != ground:
                    incidence[ports.index(net), k] = sign
        z = np.linalg.inv(self.admittance(frequency))
        return incidence.T @ z @ incidence

    def passive(self, end=STABILITY_END):
        """First frequency up to twice the end where the model gives power, or None.

        Returns 0 when the inductance matrix is not positive definite, because the model
        then gives power at some frequency whatever the sweep shows.
        """
        if np.linalg.eigvalsh(self.network()[5]).min() <= 0:
            return 0.0
        frequency = np.geomspace(1e6, 2 * end, 1000)
        y = self.admittance(frequency)
        hermitian = (y + np.conj(np.swapaxes(y, 1, 2))) / 2
        lowest = np.linalg.eigvalsh(hermitian)[:, 0]
        scale = np.abs(y).max(axis=(1, 2))
        failing = np.nonzero(lowest < -1e-9 * scale)[0]
        return float(frequency[failing[0]]) if len(failing) else None


def couple(path):
    placement = load_placement(path)
    results = {}
    for name, placed in placement.coils.items():
        result = characterise(placed.coil)
        check(result)
        results[name] = result

    spirals = {name: result.spiral for name, result in results.items()}
    design = np.array([DESIGN_FREQUENCY])
    series = {name: float(spiral.pi_model(design).inductance[0]) for name, spiral in spirals.items()}
    couplings = []
    for first, second in combinations(placement.coils, 2):
        pair = Pair(placement.coils[first], placement.coils[second], spirals)
        mutual = pair.mutual()
        couplings.append(Coupling(first, second, mutual,
                                  mutual / np.sqrt(series[first] * series[second]), pair.halves()))

    coupled = Coupled(placement, results, couplings)
    failing = coupled.passive()
    if failing == 0:
        raise FitError(f"{placement.name}: the inductance matrix with the mutuals is not positive definite")
    if failing is not None:
        raise FitError(f"{placement.name}: the coupled model is not passive at {failing / 1e9:.3g} GHz")

    z = coupled.coil_impedance([DESIGN_FREQUENCY])[0]
    names = list(results)
    for coupling in couplings:
        a, b = names.index(coupling.first), names.index(coupling.second)
        coupling.model = float(z[a, b].imag / (2 * np.pi * DESIGN_FREQUENCY))
    return coupled


def summary(coupling):
    return (f"{coupling.first}, {coupling.second}: M {coupling.mutual * 1e12:.2f} pH, "
            f"k {coupling.k:.5f} at 2.44 GHz, {coupling.model * 1e12:.2f} pH between the "
            f"terminals of the model")


def subcircuit(coupled, source):
    title = coupled.placement.name
    lines = [
        f"* {title}: {len(coupled.results)} coils with their mutual inductances",
        f"* generated by python3 -m spiral couple from {source}, do not edit",
    ]
    for name, placed in coupled.placement.coils.items():
        lines.append(f"* {name} at ({placed.x:g}, {placed.y:g}) um, rotation {placed.rotation}, "
                     f"{placed.winding}, {placed.p1} (P1) to {placed.p2} (P2)")
    for coupling in coupled.couplings:
        lines.append(f"* {coupling.first} and {coupling.second}: M {coupling.mutual * 1e12:.2f} pH, "
                     f"k {coupling.k:.5f} at 2.44 GHz")
    if any(metal_scale(r.spiral.coil)[0] for r in coupled.results.values()):
        lines.append("* the including deck must define rsh_tm2 and rsh_tm1 (ohm per square) with .param")
    lines.append(f".subckt {title} {' '.join(coupled.placement.ports)}")

    for name, result in coupled.results.items():
        lines += ["", f"* {name}: {describe(result.spiral.coil)}"]
        lines += element_lines(result, coupled.suffix(name), coupled.ports(name))

    lines += ["", "* mutual of the first (a) and second (b) half of each path"]
    for coupling in coupled.couplings:
        first, second = coupled.suffix(coupling.first), coupled.suffix(coupling.second)
        for x, half_a in enumerate(HALVES):
            for y, half_b in enumerate(HALVES):
                l_a = coupled.results[coupling.first].lumped.values[("La", "Lb")[x]]
                l_b = coupled.results[coupling.second].lumped.values[("La", "Lb")[y]]
                k = coupling.halves[x, y] / np.sqrt(l_a * l_b)
                lines.append(f"k{half_a[1]}{half_b[1]}{first}{second} {half_a}{first} "
                             f"{half_b}{second} {k:.6g}")
    lines.append(f".ends {title}")
    return "\n".join(lines) + "\n"


def write(coupled, source, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{coupled.placement.name}.spice"
    path.write_text(subcircuit(coupled, source))
    return path

