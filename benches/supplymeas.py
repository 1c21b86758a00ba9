"""Figures of the supply benches: the die's supply impedance, and the ringing after a kick."""

import argparse
import math
import sys

import numpy as np

from rfmeas import MeasureError, print_figures, read_table

# Ringing is judged this long after the kick, against the largest excursion within FIRST_WINDOW of it.
RING_DELAY = 20e-9
FIRST_WINDOW = 2e-9
# Peaks of |v| are looked for this far either side of the judged instant, which holds a full
# period of a ring down to 0.25 GHz.
PEAK_WINDOW = 2e-9


def impedance_figures(path):
    table = read_table(path, ["v(vdd)", "v(vss)"])
    frequency = table["scale"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not rising")
    magnitude = np.abs(table["v(vdd)"] - table["v(vss)"])
    if not frequency[0] <= 2.44e9 <= frequency[-1]:
        raise MeasureError(f"{path}: the sweep does not reach 2.44 GHz")
    worst = int(np.argmax(magnitude))
    return {
        "z_max_ohm": float(magnitude[worst]),
        "z_max_ghz": float(frequency[worst] / 1e9),
        "z_2g44_ohm": float(np.interp(2.44e9, frequency, magnitude)),
    }


def local_peaks(time, size):
    """Peaks of a sampled |v|, each refined by a parabola through it and its two neighbours."""
    inner = np.flatnonzero((size[1:-1] >= size[:-2]) & (size[1:-1] > size[2:])) + 1
    peaks = []
    for index in inner:
        t0, t1, t2 = time[index - 1 : index + 2]
        y0, y1, y2 = size[index - 1 : index + 2]
        # vertex of the parabola through three points on an uneven grid
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
        b = (t2**2 * (y0 - y1) + t1**2 * (y2 - y0) + t0**2 * (y1 - y2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = y1 - a * t1**2 - b * t1
                peaks.append((vertex, a * vertex**2 + b * vertex + c))
                continue
        peaks.append((time[index], y1))
    return peaks


def envelope_at(time, size, instant):
    """|v| of the ring at an instant, interpolated in log between the peaks on either side."""
    near = [(t, y) for t, y in local_peaks(time, size) if abs(t - instant) <= PEAK_WINDOW and y > 0]
    before = [peak for peak in near if peak[0] <= instant]
    after = [peak for peak in near if peak[0] > instant]
    if before and after:
        (t1, y1), (t2, y2) = before[-1], after[0]
        return math.exp(math.log(y1) + (math.log(y2) - math.log(y1)) * (instant - t1) / (t2 - t1))
    inside = (time >= instant - PEAK_WINDOW) & (time <= instant + PEAK_WINDOW)
    return float(size[inside].max())


def ring_figures(path, kick):
    table = read_table(path, ["v(out)", "v(vss)"])
    time = table["scale"]
    if len(time) < 20 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: too few or unordered time points")
    across = table["v(out)"].real - table["v(vss)"].real
    if time[0] >= kick:
        raise MeasureError(f"{path}: no samples before the kick at {kick:g} s")
    if time[-1] < kick + RING_DELAY + PEAK_WINDOW:
        raise MeasureError(f"{path}: the run ends before {kick + RING_DELAY + PEAK_WINDOW:g} s")

    settled = float(np.interp(kick, time, across))
    after = time >= kick
    time, size = time[after], np.abs(across[after] - settled)
    early = time <= kick + FIRST_WINDOW
    refined = [y for t, y in local_peaks(time, size) if t <= kick + FIRST_WINDOW]
    first = max([float(size[early].max())] + refined)
    if not first > 0:
        raise MeasureError(f"{path}: OUT does not move after the kick")
    ring = envelope_at(time, size, kick + RING_DELAY)
    return {
        "ring_db": 20 * math.log10(max(ring, first * 1e-15) / first),
        "first_peak_mv": first * 1e3,
    }


def plot_impedance(curves, png, title):
    """|Z| against frequency for each (label, wrdata file) pair."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for label, path in curves:
        table = read_table(path, ["v(vdd)", "v(vss)"])
        axes.loglog(table["scale"], np.abs(table["v(vdd)"] - table["v(vss)"]), label=label)
    axes.axhline(20, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| between VDD and VSS (ohm)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="supplymeas")
    parser.add_argument("kind", choices=["impedance", "ring", "plot"])
    parser.add_argument("file", nargs="+", help="a wrdata file, or for plot the PNG and then LABEL=FILE pairs")
    parser.add_argument("--kick", type=float, help="time of the kick, seconds")
    parser.add_argument("--title", default="", help="title of the plot")
    args = parser.parse_args(argv)
    try:
        if args.kind == "plot":
            curves = [entry.split("=", 1) for entry in args.file[1:]]
            if not curves or any(len(curve) != 2 for curve in curves):
                raise MeasureError("plot needs the PNG and then LABEL=FILE pairs")
            plot_impedance(curves, args.file[0], args.title)
            return 0
        if len(args.file) != 1:
            raise MeasureError(f"{args.kind} reads one file")
        args.file = args.file[0]
        if args.kind == "impedance":
            figures = impedance_figures(args.file)
        else:
            if args.kick is None:
                raise MeasureError("ring needs --kick")
            figures = ring_figures(args.file, args.kick)
    except MeasureError as error:
        print(f"supplymeas: error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
