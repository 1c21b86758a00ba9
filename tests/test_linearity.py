import math

import numpy as np
import pytest

import linearity
from rfmeas import MeasureError

LOW = linearity.LOW_TONE
HIGH = linearity.HIGH_TONE
LOWER_THIRD = 2 * LOW - HIGH
UPPER_THIRD = 2 * HIGH - LOW


def time_points(stop=200.5e-9, step=5e-12, seed=1):
    # uneven steps, as a transient writes them
    steps = step * (0.6 + 0.8 * np.random.RandomState(seed).rand(int(stop / step) + 10))
    time = np.cumsum(steps)
    return time[time <= stop]


def write_run(path, time, source, out):
    rows = "\n".join(f"{t:.12e} {s:.12e} {o:.12e}" for t, s, o in zip(time, source, out))
    path.write_text("time v(p1) v(out,vss)\n" + rows + "\n")
    return path


def emf_for(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic_runs(directory, levels, gain, cubic, fifth=0.0):
    """Output gain * a + cubic * a^3 + fifth * a^5, with a the available voltage of two equal tones."""
    paths = []
    time = time_points()
    for index, level in enumerate(levels):
        emf = emf_for(level)
        source = emf * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
        available = source / 2
        out = gain * available + cubic * available**3 + fifth * available**5
        paths.append(write_run(directory / f"twotone{index}.txt", time, source, out))
    return paths


def intercept_dbm(gain, cubic):
    amplitude = math.sqrt(4 / 3 * abs(gain / cubic))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def test_tone_amplitudes_of_known_tones():
    time = time_points(stop=150e-9)
    values = 0.3 + 0.5 * np.cos(2 * math.pi * LOW * time + 0.4) + 2e-3 * np.sin(2 * math.pi * LOWER_THIRD * time)
    low, lower_third, high = linearity.tone_amplitudes(time, values, [LOW, LOWER_THIRD, HIGH])
    assert low == pytest.approx(0.5, rel=2e-3)
    assert lower_third == pytest.approx(2e-3, rel=2e-2)
    assert high < 1e-5


@pytest.mark.parametrize("cubic", [-1000.0, 1500.0])
def test_intercept_of_a_cubic_amplifier(tmp_path, cubic):
    gain = 12.0
    figures = linearity.twotone_figures(cubic_runs(tmp_path, [-40, -36, -32], gain, cubic))
    assert figures["iip3_dbm"] == pytest.approx(intercept_dbm(gain, cubic), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.05)
    assert figures["slope_lower"] == pytest.approx(3, abs=0.05)
    assert figures["pin_low_dbm"] == pytest.approx(-40, abs=0.05)


def test_level_order_does_not_matter(tmp_path):
    paths = cubic_runs(tmp_path, [-32, -40, -36], 12.0, -1000.0)
    assert linearity.twotone_figures(paths)["iip3_dbm"] == pytest.approx(intercept_dbm(12.0, -1000.0), abs=0.1)


@pytest.mark.parametrize("worse", ["lower", "upper"])
def test_worse_sideband_sets_the_intercept(tmp_path, worse):
    time = time_points()
    paths = []
    for index, level in enumerate([-40, -36, -32]):
        emf = emf_for(level)
        available = emf / 2
        source = emf * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
        strong, weak = 1000 * available**3, 250 * available**3
        lower, upper = (strong, weak) if worse == "lower" else (weak, strong)
        out = (
            10 * available * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
            + lower * np.cos(2 * math.pi * LOWER_THIRD * time)
            + upper * np.cos(2 * math.pi * UPPER_THIRD * time)
        )
        paths.append(write_run(tmp_path / f"twotone{index}.txt", time, source, out))
    figures = linearity.twotone_figures(paths)

    # IM3 of 1000 a^3 against 10 a meets it where a^2 = 0.01, 6 dB below where 250 a^3 does
    strong_dbm = 10 * math.log10((2 * math.sqrt(0.01)) ** 2 / 400 / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(strong_dbm, abs=0.05)
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(strong_dbm, abs=0.05)
    other = "upper" if worse == "lower" else "lower"
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(strong_dbm + 6.02, abs=0.05)


def test_levels_off_the_slope_three_region_fail(tmp_path):
    paths = cubic_runs(tmp_path, [-20, -16, -12], 12.0, -1000.0, fifth=4e6)
    with pytest.raises(MeasureError, match="slope"):
        linearity.twotone_figures(paths)


def test_two_levels_are_not_enough(tmp_path):
    paths = cubic_runs(tmp_path, [-40, -36], 12.0, -1000.0)
    with pytest.raises(MeasureError, match="three input levels"):
        linearity.twotone_figures(paths)


def test_missing_run_fails(tmp_path):
    paths = cubic_runs(tmp_path, [-40, -36], 12.0, -1000.0) + [tmp_path / "twotone-32.txt"]
    with pytest.raises(MeasureError, match="no such file"):
        linearity.twotone_figures(paths)
    assert linearity.main(["twotone"] + [str(path) for path in paths]) == 1


def test_garbled_run_fails(tmp_path):
    paths = cubic_runs(tmp_path, [-40, -36, -32], 12.0, -1000.0)
    lines = paths[1].read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    paths[1].write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        linearity.twotone_figures(paths)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "twotone.txt"
    path.write_text("time v(out)\n" + "\n".join(f"{index * 1e-12} 0.1" for index in range(100)) + "\n")
    with pytest.raises(MeasureError, match="no column"):
        linearity.twotone_figures([path, path, path])


def test_short_transient_fails():
    time = time_points(stop=60e-9)
    with pytest.raises(MeasureError, match="shorter than one period"):
        linearity.tone_amplitudes(time, np.cos(2 * math.pi * LOW * time), [LOW, HIGH])


def compression_runs(directory, levels, gain, cubic):
    paths = []
    time = time_points(stop=30e-9)
    for level in levels:
        emf = emf_for(level)
        source = emf * np.cos(2 * math.pi * LOW * time)
        available = source / 2
        paths.append(write_run(directory / f"compression{level}.txt", time, source, gain * available + cubic * available**3))
    return paths


def test_compression_point_of_a_cubic_amplifier(tmp_path):
    gain, cubic = 10.0, -1500.0
    figures = linearity.compression_figures(compression_runs(tmp_path, range(-36, -9, 2), gain, cubic))

    # the fundamental is gain a + 3/4 cubic a^3, 1 dB down where a^2 = (1 - 10^-0.05) 4/3 gain/|cubic|
    amplitude = math.sqrt((1 - 10**-0.05) * 4 / 3 * gain / abs(cubic))
    expected = 10 * math.log10((2 * amplitude) ** 2 / 400 / 1e-3)
    assert figures["p1db_dbm"] == pytest.approx(expected, abs=0.15)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["out_p1db_mv"] == pytest.approx(1e3 * gain * amplitude * 10**-0.05, rel=0.03)


def test_compression_beyond_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="ends before 1 dB compression"):
        linearity.compression_figures(compression_runs(tmp_path, range(-36, -25, 2), 10.0, -1500.0))


def test_compression_sweep_starting_compressed_fails(tmp_path):
    with pytest.raises(MeasureError, match="linear region"):
        linearity.compression_figures(compression_runs(tmp_path, range(-22, -11, 2), 10.0, -1500.0))
