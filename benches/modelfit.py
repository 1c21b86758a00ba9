"""Parameters of the Verilog-A model of ensil_rf, fitted to the port runs of its extracted cell."""

import math

import numpy as np
from scipy.optimize import brentq, least_squares

PORTS = ["GIN", "SRC", "DRN", "OUT"]
INNER = ["vg", "flt", "mid", "g3", "ld"]
NODES = PORTS + INNER

# name, kind; the kind sets the search bounds and the unit
LINEAR = [
    ("c_gin", "c"), ("c_in", "c"), ("r_g", "r"), ("c_f", "c"), ("r_f", "r"), ("c_gv", "c"),
    ("c_gs", "c"), ("c_src", "c"), ("gm1", "g"), ("gmb1", "g"), ("gds1", "g"), ("tau_cas", "t"), ("c_gm", "c"), ("c_gd", "c"),
    ("c_tank", "c"), ("g_tank", "g"), ("c_c", "c"), ("c_g3", "c"), ("r_b", "r"),
    ("gm3", "g"), ("c_gd3", "c"), ("g_ld", "g"), ("c_ld", "c"), ("c_o", "c"), ("c_out", "c"),
]
BOUNDS = {"c": (1e-17, 1e-10), "r": (1e-2, 1e8), "g": (1e-7, 10.0), "t": (1e-15, 1e-9)}

# the input side is seen with DRN and OUT held, the output side with GIN and SRC held
INPUT_SIDE = ["c_gin", "c_in", "r_g", "c_f", "r_f", "c_gv", "c_gs", "c_src", "gm1", "gmb1", "gds1", "tau_cas", "c_gm"]
OUTPUT_SIDE = ["c_gd", "c_tank", "g_tank", "c_c", "c_g3", "r_b", "gm3", "c_gd3", "g_ld", "c_ld", "c_o", "c_out"]


class FitError(Exception):
    pass


def node_matrix(parameters, frequencies, load=None):
    """Nodal admittance matrices (one for each frequency) of the model's linear part, with VDD and
    VSS at ground. load maps a port to an admittance placed from it to ground (the mixer input on
    OUT, say)."""
    p = parameters
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    index = {name: place for place, name in enumerate(NODES)}
    matrix = np.zeros((len(s), len(NODES), len(NODES)), dtype=complex)

    def branch(a, b, admittance):
        admittance = np.broadcast_to(admittance, s.shape)
        matrix[:, index[a], index[a]] += admittance
        if b is not None:
            matrix[:, index[b], index[b]] += admittance
            matrix[:, index[a], index[b]] -= admittance
            matrix[:, index[b], index[a]] -= admittance

    def source(out_of, into, gain, plus, minus=None):
        # current gain * (v(plus) - v(minus)) leaves node out_of and enters node into
        for node, sign in ((out_of, 1), (into, -1)):
            if node is None:
                continue
            matrix[:, index[node], index[plus]] += sign * gain
            if minus is not None:
                matrix[:, index[node], index[minus]] -= sign * gain

    branch("GIN", None, s * p["c_gin"])
    branch("SRC", None, s * p["c_src"])
    branch("OUT", None, s * p["c_out"])

    branch("GIN", "vg", s * p["c_in"])
    branch("vg", "flt", 1 / p["r_g"])
    branch("flt", None, s * p["c_f"] + 1 / p["r_f"])
    branch("vg", None, s * p["c_gv"])
    branch("vg", "SRC", s * p["c_gs"])
    branch("vg", "DRN", s * p["c_gd"])
    branch("vg", "mid", s * p["c_gm"])

    source("mid", "SRC", p["gm1"], "vg", "SRC")
    source("mid", "SRC", -p["gmb1"], "SRC")
    branch("mid", "SRC", p["gds1"])
    source("DRN", "mid", -p["gm1"], "mid")
    branch("mid", None, s * p["gm1"] * p["tau_cas"])

    branch("DRN", None, s * p["c_tank"] + p["g_tank"])
    branch("DRN", "g3", s * p["c_c"])
    branch("g3", None, s * p["c_g3"] + 1 / p["r_b"])

    source("ld", None, p["gm3"], "g3")
    branch("g3", "ld", s * p["c_gd3"])
    branch("ld", None, p["g_ld"] + s * p["c_ld"])
    branch("ld", "OUT", s * p["c_o"])

    for port, admittance in (load or {}).items():
        branch(port, None, admittance)
    return matrix


def port_admittance(parameters, frequencies):
    """Y-parameters at GIN, SRC, DRN and OUT, every other port held at its DC level."""
    count = len(PORTS)
    matrix = node_matrix(parameters, frequencies)
    outer, inner = matrix[:, :count, :count], matrix[:, :count, count:]
    return outer - inner @ np.linalg.solve(matrix[:, count:, count:], matrix[:, count:, :count])


def node_voltages(parameters, frequency, driven, held, injected=None, load=None):
    """Node voltages with the driven ports at the given voltages, the held ports at zero and
    currents injected at inner nodes (dict node: current into it)."""
    matrix = node_matrix(parameters, frequency, load)[0]
    index = {name: place for place, name in enumerate(NODES)}
    fixed = dict(driven)
    fixed.update({port: 0.0 for port in held})
    free = [name for name in NODES if name not in fixed]
    rows = [index[name] for name in free]
    right = np.zeros(len(free), dtype=complex)
    for place, name in enumerate(free):
        right[place] = (injected or {}).get(name, 0.0)
        for known, value in fixed.items():
            right[place] -= matrix[index[name], index[known]] * value
    solved = np.linalg.solve(matrix[np.ix_(rows, rows)], right)
    voltages = dict(fixed)
    voltages.update(zip(free, solved))
    currents = {port: sum(matrix[index[port], index[name]] * voltages[name] for name in NODES)
                - (injected or {}).get(port, 0.0) for port in fixed}
    return voltages, currents


# VDD's own branches to VSS: the decoupling, plain and damped, and a conductance
SUPPLY = [("c_dd", "c"), ("c_dr", "c"), ("r_dr", "r"), ("g_dd", "g")]


def supply_branches(parameters, frequencies):
    p = parameters
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    return s * p["c_dd"] + s * p["c_dr"] / (1 + s * p["c_dr"] * p["r_dr"]) + p["g_dd"]


def supply_through_ports(parameters, frequencies):
    """What the tank and the output load add to VDD's admittance with every port held: VDD driven at
    1 V pushes g_ld into ld and the tank's current into the held DRN."""
    found = []
    for frequency in np.atleast_1d(frequencies):
        voltages, _ = node_voltages(parameters, frequency, {}, PORTS, injected={"ld": parameters["g_ld"]})
        s = 2j * math.pi * frequency
        found.append(s * parameters["c_tank"] + parameters["g_tank"] + parameters["g_ld"] * (1 - voltages["ld"]))
    return np.array(found)


def fit_supply(parameters, frequencies, measured, starts=8, seed=1):
    """The decoupling's branches, fitted to the admittance into VDD (current into the cell for 1 V
    of ripple) less what the fitted tank and output load already carry."""
    frequencies = np.asarray(frequencies, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if measured.shape != frequencies.shape or len(frequencies) < 8 or not np.all(np.isfinite(measured)):
        raise FitError("the supply admittance is not finite, too short, or not one value a frequency")
    own = measured - supply_through_ports(parameters, frequencies)
    scale = 1 / np.maximum(np.abs(measured), 1e-12)
    names = [name for name, _ in SUPPLY]
    low = np.log([BOUNDS[kind][0] for _, kind in SUPPLY])
    high = np.log([BOUNDS[kind][1] for _, kind in SUPPLY])

    def residual(values):
        error = (supply_branches(dict(zip(names, np.exp(values))), frequencies) - own) * scale
        return np.concatenate([error.real, error.imag])

    rng = np.random.default_rng(seed)
    best = None
    for _ in range(starts):
        done = least_squares(residual, rng.uniform(low, high), bounds=(low, high), method="trf", max_nfev=400)
        if best is None or done.cost < best.cost:
            best = done
    return dict(zip(names, np.exp(best.x)))


def weights(frequencies, measured):
    """Each entry's error is taken relative to the largest entry of its row, at every frequency.
    The band around 2.44 GHz counts four times, and below 100 MHz, where only the bias feeds act,
    an error counts a third."""
    frequencies = np.asarray(frequencies)
    scale = np.max(np.abs(measured), axis=2, keepdims=True)
    floor = np.maximum(np.abs(measured), 0.02 * scale)
    band = np.where((frequencies > 1.8e9) & (frequencies < 3.2e9), 4.0, np.where(frequencies < 1e8, 0.3, 1.0))
    return band[:, None, None] / floor


def _residual(values, names, fixed, frequencies, measured, scale, rows, columns):
    parameters = dict(fixed)
    parameters.update(zip(names, np.exp(values)))
    model = port_admittance(parameters, frequencies)
    error = ((model - measured) * scale)[:, rows][:, :, columns]
    return np.concatenate([error.real.ravel(), error.imag.ravel()])


def _fit(names, fixed, frequencies, measured, rows, columns, starts, rng):
    scale = weights(frequencies, measured)
    kinds = dict(LINEAR)
    low = np.log([BOUNDS[kinds[name]][0] for name in names])
    high = np.log([BOUNDS[kinds[name]][1] for name in names])
    best = None
    for start in range(starts):
        if start == 0 and all(name in fixed for name in names):
            first = np.log([fixed[name] for name in names])
        else:
            first = rng.uniform(low, high)
        done = least_squares(_residual, first, bounds=(low, high), method="trf", x_scale=1.0,
                             args=(names, fixed, frequencies, measured, scale, rows, columns),
                             max_nfev=400)
        if best is None or done.cost < best.cost:
            best = done
    found = dict(fixed)
    found.update(zip(names, np.exp(best.x)))
    return found, best.cost


def fit_linear(frequencies, measured, starts=24, seed=1):
    """Fits the linear parameters to measured Y-parameters (frequencies, 4, 4), first each side of
    the amplifier on its own ports and then all together."""
    frequencies = np.asarray(frequencies, dtype=float)
    measured = np.asarray(measured, dtype=complex)
    if measured.shape != (len(frequencies), 4, 4):
        raise FitError(f"Y-parameters of shape {measured.shape} do not match {len(frequencies)} frequencies")
    if not np.all(np.isfinite(measured)) or len(frequencies) < 8:
        raise FitError("the Y-parameters are not finite or too few")
    rng = np.random.default_rng(seed)
    kinds = dict(LINEAR)
    guess = {name: math.sqrt(BOUNDS[kinds[name]][0] * BOUNDS[kinds[name]][1]) for name in kinds}
    gin, src, drn, out = range(4)

    inputs, _ = _fit(INPUT_SIDE, guess, frequencies, measured, [gin, src, drn], [gin, src], starts, rng)
    outputs, _ = _fit(OUTPUT_SIDE, inputs, frequencies, measured, [gin, src, drn, out], [drn, out], starts, rng)
    names = [name for name, _ in LINEAR]
    found, _ = _fit(names, outputs, frequencies, measured, list(range(4)), list(range(4)), 1, rng)
    return found, fit_error(found, frequencies, measured)


def fit_error(parameters, frequencies, measured, band=(2.2e9, 2.7e9)):
    """Largest error of the significant entries in the band, relative to the largest entry of each row."""
    frequencies = np.asarray(frequencies)
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    model = port_admittance(parameters, frequencies[inside])
    measured = measured[inside]
    scale = np.max(np.abs(measured), axis=2, keepdims=True)
    significant = np.abs(measured) > 0.05 * scale
    return float(np.max((np.abs(model - measured) / scale)[significant]))


# each stage's drive port, held ports, observed port, controlling voltage and the branch of its current
STAGES = {
    "m1": {"drive": "GIN", "held": ["SRC", "DRN", "OUT"], "observed": "DRN", "control": ("vg", "SRC"),
           "current": ("mid", "SRC")},
    "m3": {"drive": "DRN", "held": ["GIN", "SRC", "OUT"], "observed": "OUT", "control": ("g3", None),
           "current": ("ld", None)},
}


def tone_phasors(time, values, tone, periods, harmonics=3, fitted=6):
    """Complex amplitudes X of the tone and its harmonics, values = sum Re(X e^(j k w t)), over the
    given number of whole periods that end the run. They are fitted by least squares to the
    simulator's own time points, with harmonics up to the sixth and an offset, so that no
    interpolation lowers the upper harmonics."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 16 or len(values) != len(time) or np.any(np.diff(time) <= 0):
        raise FitError("too few or unordered time points")
    if not np.all(np.isfinite(values)):
        raise FitError("a value is not finite")
    span = periods / tone
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise FitError(f"the run is shorter than {periods} periods")
    window = time >= time[-1] - span * (1 + 1e-9)
    if window.sum() < 4 * fitted + 2:
        raise FitError(f"too few time points in the last {periods} periods")
    phase = 2 * math.pi * tone * time[window]
    columns = [np.ones_like(phase)]
    for k in range(1, fitted + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    solved, *_ = np.linalg.lstsq(np.column_stack(columns), values[window], rcond=None)
    return [complex(solved[2 * k - 1], -solved[2 * k]) for k in range(1, harmonics + 1)]


def _control(voltages, control):
    plus, minus = control
    return voltages[plus] - (voltages[minus] if minus else 0.0)


def _stage_network(parameters, stage, frequency):
    """What the linear network does around one stage at one frequency: the controlling voltage for
    1 V of drive (the drive's own tone), and the observed port's current and the controlling
    voltage for 1 A of the stage's own current."""
    setup = STAGES[stage]
    plus, minus = setup["current"]
    unit = {plus: -1.0}
    if minus:
        unit[minus] = 1.0
    voltages, _ = node_voltages(parameters, frequency, {setup["drive"]: 1.0}, setup["held"])
    reach = _control(voltages, setup["control"])
    voltages, currents = node_voltages(parameters, frequency, {}, [setup["drive"]] + setup["held"], injected=unit)
    return reach, currents[setup["observed"]], _control(voltages, setup["control"])


def stage_terms(parameters, stage, drives, tone):
    """Second- and third-order coefficients of one stage's current, i = a1 v + a2 v^2 + a3 v^3,
    from a drive at RF on the stage's input port at several levels.

    drives holds, for each level, the drive's voltage phasor and the phasors of the observed port's
    current at the tone and at twice the tone. The fitted linear network carries the drive to the
    controlling voltage v and each current back to the port. a2 comes from the second harmonic at
    the lowest level. a3 comes from the way the tone's own transfer changes with level, because the
    third harmonic, at three times the tone, also carries the device's nonlinear capacitances and
    does not give the term that intermodulation near the tone sees. That change also holds a2
    squared, through the second harmonic and the shift at DC that the network returns to v."""
    if len(drives) < 2:
        raise FitError(f"{stage}: two drive levels at least are needed, {len(drives)} given")
    for drive, current in drives:
        if len(current) < 2 or not all(np.isfinite(value) for value in [drive, *current]):
            raise FitError(f"{stage}: a drive or harmonic is missing or not finite")
        if abs(drive) == 0:
            raise FitError(f"{stage}: a drive is zero")
    drives = sorted(drives, key=lambda level: abs(level[0]))
    if abs(drives[-1][0]) < 1.2 * abs(drives[0][0]):
        raise FitError(f"{stage}: the drive levels lie too close together")

    network = {harmonic: _stage_network(parameters, stage, harmonic * tone) for harmonic in (0, 1, 2)}
    reach = network[1][0]
    returned = {harmonic: found[1:] for harmonic, found in network.items()}

    lowest, current = drives[0]
    first = reach * lowest
    second = 2 * current[1] / (returned[2][0] * first**2)

    # the tone's transfer against the square of the drive level
    level = np.array([abs(drive) ** 2 for drive, _ in drives])
    transfer = np.array([current[0] / drive for drive, current in drives])
    order = min(len(drives) - 1, 2)
    basis = np.column_stack([level**power for power in range(order + 1)])
    slope = np.linalg.lstsq(basis, transfer, rcond=None)[0]
    cubic = slope[1] / (returned[1][0] * reach * abs(reach) ** 2)
    third = 4 / 3 * (cubic - second**2 * (returned[2][1] / 2 + returned[0][1]))
    fifth_share = 100 * abs(slope[2] * level[-1] / slope[1]) if order == 2 else 0.0
    return {"a2": float(second.real), "a3": float(third.real), "control_v": abs(first),
            "fifth_share_pct": fifth_share, "a2_angle_deg": math.degrees(np.angle(second)),
            "a3_angle_deg": math.degrees(np.angle(third))}


STAGE_PARAMETERS = {"m1": ("id1", "gm1", "gm1_2", "gm1_3"), "m3": ("id3", "gm3", "gm3_2", "gm3_3")}
LIMIT_RANGE = (0.2, 20.0)


def stage_current(v, bias, gm, second, third, limit):
    """A stage's drain current as the model writes it: the fitted polynomial of a gate swing that
    is limited, flat to the 13th order, at limit, and held at or above zero."""
    swing = v / (1 + (v / limit) ** 12) ** (1 / 12)
    current = bias + gm * swing + second * swing**2 + third * swing**3
    return 0.5 * (current + np.sqrt(current**2 + bias**2 / 2500))


def stage_limit(parameters, stage, small, large, tone, points=1024):
    """Swing limit of one stage, chosen so that the model's tone at a large drive falls below its
    small-signal value by as much as the transistors' does.

    small and large are (drive phasor, port current phasors) at the lowest level and at a drive
    that compresses the stage. The limit is searched from 0.2 to 20 times 2 id / gm, the overdrive of
    a square-law device at that bias. Returns the limit and whether it lies at an end of the search."""
    bias, gm, second, third = (parameters[name] for name in STAGE_PARAMETERS[stage])
    (small_drive, small_current), (large_drive, large_current) = small, large
    for drive, current in (small, large):
        if abs(drive) == 0 or len(current) < 1 or not np.all(np.isfinite([drive, *current])):
            raise FitError(f"{stage}: a drive or its tone is missing, zero or not finite")
    if abs(large_drive) < 2 * abs(small_drive):
        raise FitError(f"{stage}: the large drive is not twice the small one at least")
    transfer = small_current[0] / small_drive
    measured = abs(large_current[0] / large_drive / transfer)

    reach, back, _ = _stage_network(parameters, stage, tone)
    control = reach * large_drive
    angle = 2 * math.pi * np.arange(points) / points

    def ratio(limit):
        wave = stage_current(abs(control) * np.cos(angle), bias, gm, second, third, limit)
        fundamental = 2 / points * np.sum(wave * np.cos(angle))
        excess = (fundamental - gm * abs(control)) * control / abs(control)
        return abs(1 + back * excess / (transfer * large_drive))

    square_law = 2 * bias / gm
    low, high = (square_law * factor for factor in LIMIT_RANGE)
    if measured <= ratio(low):
        return low, True
    if measured >= ratio(high):
        return high, True
    return brentq(lambda limit: ratio(limit) - measured, low, high, xtol=1e-6 * square_law), False
