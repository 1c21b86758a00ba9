"""Two-tone intercept and compression point, from the transients that the twotone and compression decks write."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from rfmeas import OUTPUT, SOURCE, Z0, MeasureError, print_figures, read_table

LOW_TONE = 2.44e9
HIGH_TONE = 2.45e9
SAMPLES_PER_PERIOD = 32


def tone_amplitudes(time, values, frequencies):
    """Peak amplitude of each tone, over the longest window at the end of the transient that holds whole periods of all."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 20 or len(values) != len(time):
        raise MeasureError("too few time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a time point or value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time points are not rising")
    common = math.gcd(*(int(round(frequency)) for frequency in frequencies))
    if common <= 0:
        raise MeasureError(f"tone frequencies {frequencies} are not positive")
    periods = math.floor((time[-1] - time[0]) * common * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"the transient is shorter than one period of {common:g} Hz")
    span = periods / common

    # the window ends at the last point and holds whole periods of every tone, so each sits on a DFT bin
    count = max(len(time), int(math.ceil(span * max(frequencies) * SAMPLES_PER_PERIOD)))
    start = time[-1] - span
    grid = start + span * np.arange(count) / count
    sampled = np.interp(grid, time, values)
    offset = grid - start
    return [2 / count * abs(np.sum(sampled * np.exp(-2j * math.pi * frequency * offset))) for frequency in frequencies]


def available_dbm(emf):
    """Available power of a source of this open-circuit amplitude behind Z0."""
    if not emf > 0:
        raise MeasureError(f"source amplitude {emf} V is not positive")
    return 10 * math.log10(emf**2 / (8 * Z0) / 1e-3)


def db(value):
    if not value > 0:
        raise MeasureError(f"amplitude {value} V is not positive")
    return 20 * math.log10(value)


def read_run(path):
    table = read_table(path, [SOURCE, OUTPUT])
    return table["scale"], table[SOURCE].real, table[OUTPUT].real


def intercept(levels, fundamental, third):
    """Input level where the fundamental line (slope 1) meets the third-order line (slope 3)."""
    levels = np.asarray(levels)
    fundamental_offset = np.mean(np.asarray(fundamental) - levels)
    third_offset = np.mean(np.asarray(third) - 3 * levels)
    return (fundamental_offset - third_offset) / 2


def twotone_levels(paths):
    levels = []
    for path in paths:
        time, source, out = read_run(path)
        low_emf, high_emf = tone_amplitudes(time, source, [LOW_TONE, HIGH_TONE])
        if abs(db(low_emf) - db(high_emf)) > 0.1:
            raise MeasureError(f"{path}: the two tones differ by {db(low_emf) - db(high_emf):.2f} dB at the source")
        products = tone_amplitudes(time, out, [2 * LOW_TONE - HIGH_TONE, LOW_TONE, HIGH_TONE, 2 * HIGH_TONE - LOW_TONE])
        levels.append(
            {
                "pin_dbm": available_dbm((low_emf + high_emf) / 2),
                "emf": (low_emf + high_emf) / 2,
                "lower_third": db(products[0]),
                "low": db(products[1]),
                "high": db(products[2]),
                "upper_third": db(products[3]),
            }
        )
    levels.sort(key=lambda level: level["pin_dbm"])
    return levels


def twotone_figures(paths, slope_tolerance=0.5):
    if len(paths) < 3:
        raise MeasureError(f"three input levels are needed, {len(paths)} given")
    levels = twotone_levels(paths)
    pin = np.array([level["pin_dbm"] for level in levels])
    if np.min(np.diff(pin)) < 1:
        raise MeasureError("input levels must lie at least 1 dB apart")

    figures = {}
    for side, tone in (("lower", "low"), ("upper", "high")):
        fundamental = np.array([level[tone] for level in levels])
        third = np.array([level[f"{side}_third"] for level in levels])
        figures[f"iip3_{side}_dbm"] = intercept(pin, fundamental, third)
        figures[f"slope_{side}"] = np.polyfit(pin, third, 1)[0]
        figures[f"slope_{tone}_tone"] = np.polyfit(pin, fundamental, 1)[0]

    # the extrapolation only holds on the slope-3 region, below compression
    for name in ("slope_lower", "slope_upper"):
        if abs(figures[name] - 3) > slope_tolerance:
            raise MeasureError(f"third-order slope {figures[name]:.2f} is not near 3, so the levels lie off the slope-3 region")
    for name in ("slope_low_tone", "slope_high_tone"):
        if abs(figures[name] - 1) > slope_tolerance / 3:
            raise MeasureError(f"fundamental slope {figures[name]:.2f} is not near 1")

    figures["iip3_dbm"] = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    lowest = levels[0]
    figures["gain_db"] = (lowest["low"] + lowest["high"]) / 2 - db(lowest["emf"] / 2)
    figures["pin_low_dbm"] = pin[0]
    figures["pin_high_dbm"] = pin[-1]
    return figures


def compression_figures(paths, linear_tolerance=0.2):
    if len(paths) < 3:
        raise MeasureError(f"at least three input levels are needed, {len(paths)} given")
    points = []
    for path in paths:
        time, source, out = read_run(path)
        emf, = tone_amplitudes(time, source, [LOW_TONE])
        amplitude, = tone_amplitudes(time, out, [LOW_TONE])
        points.append((available_dbm(emf), db(amplitude) - db(emf / 2), amplitude))
    points.sort()
    pin = np.array([point[0] for point in points])
    gain = np.array([point[1] for point in points])
    if np.min(np.diff(pin)) < 0.1:
        raise MeasureError("two runs have the same input level")
    if abs(gain[1] - gain[0]) > linear_tolerance:
        raise MeasureError(f"gain moves {gain[1] - gain[0]:+.2f} dB between the two lowest levels, so the sweep starts above the linear region")

    small_signal = gain[0]
    below = np.nonzero(gain <= small_signal - 1)[0]
    if len(below) == 0:
        raise MeasureError(f"gain falls by {small_signal - gain.min():.2f} dB at most, so the sweep ends before 1 dB compression")
    index = below[0]
    fraction = (small_signal - 1 - gain[index - 1]) / (gain[index] - gain[index - 1])
    p1db = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    out_db = np.interp(p1db, pin, [db(point[2]) for point in points])
    return {
        "gain_db": small_signal,
        "p1db_dbm": p1db,
        "out_p1db_mv": 10 ** (out_db / 20) * 1e3,
        "gain_peak_db": gain.max(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="linearity")
    parser.add_argument("kind", choices=["twotone", "compression"])
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.kind == "twotone":
            figures = twotone_figures(args.files)
        else:
            figures = compression_figures(args.files)
    except MeasureError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
