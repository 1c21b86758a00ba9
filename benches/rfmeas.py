"""Figures of the RF benches, computed from the data that each deck writes with wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# columns that the RF benches write: the source, the board side of the RFIN wire, and OUT across the
# mixer load on the die's ground
SOURCE = "v(p1)"
PORT = "v(rfin_board)"
OUTPUT = "v(out,vss)"


class MeasureError(Exception):
    pass


def read_table(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, complex where a name repeats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"scale": rows[:, 0]}
    for name in wanted:
        places = [index for index, found in enumerate(names) if found == name.lower()]
        if len(places) == 1:
            columns[name] = rows[:, places[0]]
        elif len(places) == 2:
            columns[name] = rows[:, places[0]] + 1j * rows[:, places[1]]
        else:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the sweep")
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


def s11_from(source, port):
    """Reflection at the port, fed from an ideal source through Z0."""
    impedance = Z0 * port / (source - port)
    return (impedance - Z0) / (impedance + Z0)


def ac_figures(path, frequency=2.44e9, band=(2.40e9, 2.48e9)):
    table = read_table(path, [SOURCE, PORT, OUTPUT])
    scale = table["scale"]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: frequencies are not rising")
    available = at_frequency(scale, table[SOURCE], frequency) / 2
    gain = abs(at_frequency(scale, table[OUTPUT], frequency) / available)
    reflection = np.abs(s11_from(table[SOURCE], table[PORT]))
    inside = (scale >= band[0]) & (scale <= band[1])
    if inside.sum() < 2 or scale[inside][0] > band[0] or scale[inside][-1] < band[1]:
        raise MeasureError(f"{path}: the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    worst = int(np.argmax(reflection[inside]))
    return {
        "gain_db": 20 * math.log10(gain),
        "s11_db": 20 * math.log10(max(reflection[inside][worst], 1e-15)),
        "s11_worst_ghz": scale[inside][worst] / 1e9,
        "s11_best_ghz": scale[int(np.argmin(reflection))] / 1e9,
    }


def edwards_sinsky_mu(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def edwards_sinsky_mu_prime(s11, s12, s21, s22):
    """mu seen from the input port: mu with the two ports swapped."""
    return edwards_sinsky_mu(s22, s21, s12, s11)


def band_stability(frequency, s11, s12, s21, s22):
    """Smallest of mu and mu' where |S21| is above 1, and its frequency."""
    gain = np.abs(s21) > 1
    if not gain.any():
        raise MeasureError("|S21| is above 1 nowhere in the sweep, so there is no band to judge")
    factor = np.minimum(edwards_sinsky_mu(s11, s12, s21, s22), edwards_sinsky_mu_prime(s11, s12, s21, s22))
    inside = np.flatnonzero(gain)
    worst = inside[int(np.argmin(factor[inside]))]
    return float(factor[worst]), float(frequency[worst])


def sp_figures(path):
    table = read_table(path, ["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    s = [table[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")]
    mu = edwards_sinsky_mu(*s)
    worst = int(np.argmin(mu))
    band_min, band_frequency = band_stability(table["scale"], *s)
    return {
        "mu_min": float(mu[worst]),
        "mu_min_ghz": table["scale"][worst] / 1e9,
        "mu_band_min": band_min,
        "mu_band_min_ghz": band_frequency / 1e9,
    }


def noise_figure_db(input_noise, resistance=Z0):
    """F = 1 + vn^2 / (4 k T0 R), with vn the input-referred noise of all but the source resistor."""
    if not input_noise > 0:
        raise MeasureError(f"input noise {input_noise} V/sqrt(Hz) is not positive")
    return 10 * math.log10(1 + input_noise**2 / (4 * BOLTZMANN * T0 * resistance))


def noise_figures(path):
    table = read_table(path, ["inoise_spectrum"])
    if len(table["scale"]) != 1:
        raise MeasureError(f"{path}: expected one frequency, found {len(table['scale'])}")
    return {"nf_db": noise_figure_db(float(table["inoise_spectrum"][0]))}


def tone_amplitude(time, values, frequency):
    """Least-squares amplitude of one tone, with an offset and a slow drift taken out."""
    if len(time) < 20 or np.any(np.diff(time) <= 0):
        raise MeasureError("too few or unordered time points")
    phase = 2 * math.pi * frequency * time
    span = (time - time[0]) / (time[-1] - time[0])
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time), span])
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(fit[0], fit[1])


def tone_figures(path, available, frequency=2.44e9):
    table = read_table(path, [OUTPUT])
    amplitude = tone_amplitude(table["scale"], table[OUTPUT].real, frequency)
    return {"gain_db": 20 * math.log10(amplitude / available), "out_mv": amplitude * 1e3}


def deviation_pct(value, reference):
    if not (value > 0 and reference > 0):
        raise MeasureError(f"transconductances {value} and {reference} must both be positive")
    return 100 * (value / reference - 1)


def print_figures(figures):
    """Figures as the benches' post scripts print them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rfmeas")
    parser.add_argument("kind", choices=["ac", "sp", "noise", "tone"])
    parser.add_argument("file")
    parser.add_argument("--available", type=float, help="available tone amplitude at the source, volts")
    args = parser.parse_args(argv)
    try:
        if args.kind == "ac":
            figures = ac_figures(args.file)
        elif args.kind == "sp":
            figures = sp_figures(args.file)
        elif args.kind == "noise":
            figures = noise_figures(args.file)
        else:
            if not args.available:
                raise MeasureError("tone needs --available")
            figures = tone_figures(args.file, args.available)
    except MeasureError as error:
        print(f"rfmeas: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
