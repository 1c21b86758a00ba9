from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

REFERENCE = 50.0
DESIGN_FREQUENCY = 2.44e9
PASSES = 3

# limits on the lumped fit against the computed two-port
S_LIMIT = 0.05          # largest |S fit - S computed| over the whole sweep, 50 ohm
L_LIMIT = 0.02          # relative inductance error at the design frequency
Q_LIMIT = 0.05          # relative Q error at the design frequency

# two series halves, each with one skin branch, the shunt capacitance of each end and of
# the middle node, the bridge, and the scale of the substrate path
NAMES = ("La", "Ra", "L1", "R1", "Lb", "L2", "R2", "Cm", "C1", "C2", "Cb", "ksub")
SHUNTS = ("C1", "C2", "Cm")


def _entries(v, omega, substrate, metal_scale=1.0):
    """y11, y12 and y22 of the lumped circuit; every value may be an array over fits."""
    jw = 1j * omega

    def skin(l, r):
        return jw * l * r / (r + jw * l)

    z_a = jw * v["La"] + metal_scale * v["Ra"] + skin(v["L1"], metal_scale * v["R1"])
    z_b = jw * v["Lb"] + metal_scale * v["Ra"] + skin(v["L2"], metal_scale * v["R2"])

    shunt = {}
    for name, (c, r_sub, c_sub) in _branches(v, substrate).items():
        z = 1 / (jw * c)
        if r_sub is not None:
            z = z + r_sub / (1 + jw * c_sub * r_sub)
        shunt[name] = z

    z_c = shunt["Cm"]
    d = z_a * z_b + z_b * z_c + z_c * z_a
    y_bridge = jw * v["Cb"]
    y11 = (z_c + z_b) / d + 1 / shunt["C1"] + y_bridge
    y22 = (z_c + z_a) / d + 1 / shunt["C2"] + y_bridge
    y12 = -z_c / d - y_bridge
    return y11, y12, y22


def _branches(v, substrate):
    """Capacitance, substrate resistance and substrate capacitance of each shunt branch.

    The substrate under each branch takes the share of the coil's own substrate path
    that its capacitance takes of the total, so its time constant stays that of the silicon.
    """
    total = v["C1"] + v["C2"] + v["Cm"]
    branches = {}
    for name in SHUNTS:
        c = v[name]
        if substrate is None:
            branches[name] = (c, None, None)
        else:
            r_sub, c_sub = substrate
            share = c / total
            branches[name] = (c, r_sub * v["ksub"] / share, c_sub * share / v["ksub"])
    return branches


@dataclass
class Lumped:
    values: dict
    substrate: tuple | None   # resistance and capacitance of the whole coil's substrate path

    def shunt_branches(self):
        return _branches(self.values, self.substrate)

    def admittance(self, frequency, metal_scale=1.0):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        y11, y12, y22 = _entries(self.values, omega, self.substrate, metal_scale)
        y = np.empty((len(omega), 2, 2), dtype=complex)
        y[:, 0, 0], y[:, 1, 1] = y11, y22
        y[:, 0, 1] = y[:, 1, 0] = y12
        return y


def _s_entries(y11, y12, y22, reference=REFERENCE):
    y11, y12, y22 = y11 * reference, y12 * reference, y22 * reference
    delta = (1 + y11) * (1 + y22) - y12 * y12
    s11 = ((1 - y11) * (1 + y22) + y12 * y12) / delta
    s22 = ((1 + y11) * (1 - y22) + y12 * y12) / delta
    s21 = -2 * y12 / delta
    return s11, s21, s22


def y_to_s(y, reference=REFERENCE):
    """S-parameters of a batch of reciprocal two-ports."""
    s11, s21, s22 = _s_entries(y[:, 0, 0], y[:, 0, 1], y[:, 1, 1], reference)
    s = np.empty_like(y)
    s[:, 0, 0], s[:, 1, 1] = s11, s22
    s[:, 0, 1] = s[:, 1, 0] = s21
    return s


def single_ended(y, frequency):
    """Inductance, resistance and Q seen into P1 with P2 grounded."""
    z = 1 / y[..., 0, 0]
    omega = 2 * np.pi * np.asarray(frequency)
    return z.imag / omega, z.real, z.imag / z.real


def _initial(pi):
    frequency = pi.frequency
    low = pi.inductance[0]
    resistance = pi.resistance[0]
    capacitance = pi.capacitance[:, 0]

    # the drop of the series inductance high in the band sets the middle capacitance
    top = int(0.6 * (len(frequency) - 1))
    omega = 2 * np.pi * frequency[top]
    drop = max(1 - pi.inductance[top] / low, 0.01)
    middle = min(4 * drop / (omega**2 * low), capacitance.sum())

    skin_l = 0.02 * low
    skin_r = 2 * np.pi * 10e9 * skin_l
    return {
        "La": 0.5 * low, "Ra": 0.5 * resistance, "L1": skin_l, "R1": skin_r,
        "Lb": 0.5 * low, "L2": skin_l, "R2": skin_r,
        "Cm": middle, "C1": max(capacitance[0] - middle / 2, 0.1 * capacitance[0]),
        "C2": max(capacitance[1] - middle / 2, 0.1 * capacitance[1]),
        "Cb": 1e-3 * capacitance.sum(), "ksub": 1.0,
    }


def fit(spiral, pi):
    """Least-squares fit of the lumped subcircuit to the computed two-port.

    The residual holds the S-parameter error over the whole sweep and the relative error
    of the input impedance below self-resonance, weighted up below 5 GHz so that L and Q
    in the amplifier's band follow the computed model closely.
    """
    frequency = pi.frequency
    omega = 2 * np.pi * frequency
    substrate = spiral.substrate()
    target = pi.admittance()
    s_target = _s_entries(target[:, 0, 0], target[:, 0, 1], target[:, 1, 1])
    z_target = 1 / target[:, 0, 0]

    below = z_target.imag > 0
    if not below.all():
        below[np.argmin(below):] = False
    weight = np.where(below, 1.0, 0.0) + np.where(frequency < 5e9, 10.0, 0.0)

    guess = _initial(pi)
    names = [n for n in NAMES if substrate is not None or n != "ksub"]
    scale = np.array([guess[n] for n in names])
    lower = np.full(len(names), 1e-4)
    upper = np.full(len(names), 1e3)
    if "ksub" in names:
        k = names.index("ksub")
        lower[k], upper[k] = 0.2, 5.0

    def values(x):
        v = {n: x[..., k, None] * scale[k] for k, n in enumerate(names)}
        v.setdefault("ksub", 1.0)
        return v

    s_weight = np.ones(len(frequency))

    def residual(x):
        y11, y12, y22 = _entries(values(x), omega, substrate)
        parts = [s_weight * (s - t) for s, t in zip(_s_entries(y11, y12, y22), s_target)]
        z = 1 / y11
        parts.append(weight * (z.real - z_target.real) / np.abs(z_target.real))
        parts.append(weight * (z.imag - z_target.imag) / np.abs(z_target) * 1j)
        stacked = np.concatenate(parts, axis=-1)
        return np.concatenate([stacked.real, stacked.imag], axis=-1)

    def jacobian(x):
        # all parameter steps in one batch, so a Jacobian costs about one residual
        step = 1e-6 * np.maximum(np.abs(x), 1e-3)
        batch = x + np.diag(step)
        return ((residual(batch) - residual(x)) / step[:, None]).T

    design = np.array([DESIGN_FREQUENCY])
    design_target = single_ended(spiral.pi_model(design).admittance(), design)

    def score(x):
        """Worst of the three fit errors, each as a fraction of its limit."""
        y11, y12, y22 = _entries(values(x), omega, substrate)
        error = np.max([np.abs(s - t) for s, t in zip(_s_entries(y11, y12, y22), s_target)], axis=0)
        z = 1 / _entries(values(x), 2 * np.pi * design, substrate)[0][0]
        inductance, quality = z.imag / (2 * np.pi * design[0]), z.imag / z.real
        return max(error.max() / S_LIMIT,
                   abs(inductance / design_target[0][0] - 1) / L_LIMIT,
                   abs(quality / design_target[2][0] - 1) / Q_LIMIT), error

    # later passes weight up the frequencies with the largest S error, because the limit
    # is on the worst frequency; the pass that is furthest inside the limits is kept
    x = np.ones(len(names))
    best = None
    for _ in range(PASSES):
        result = least_squares(residual, x, jac=jacobian, bounds=(lower, upper), method="trf",
                               ftol=1e-5, xtol=1e-5, max_nfev=100 * len(names))
        x = result.x
        worst, error = score(x)
        if best is None or worst < best[0]:
            best = (worst, x)
        if worst < 0.5:
            break
        s_weight = s_weight * (1 + 2 * error / error.max())

    fitted = {n: float(v) for n, v in zip(names, best[1] * scale)}
    return Lumped(fitted, substrate), best[0]
