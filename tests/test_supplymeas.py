import math

import numpy as np
import pytest

import supplymeas
from rfmeas import MeasureError

KICK = 1e-9


def write(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def impedance_file(path, frequency, vdd, vss):
    rows = [[f, a.real, a.imag, b.real, b.imag] for f, a, b in zip(frequency, vdd, vss)]
    return write(path, ["frequency", "v(vdd)", "v(vdd)", "v(vss)", "v(vss)"], rows)


def resonance(frequency, peak, centre, q=3.0):
    """A parallel resonance of the given peak impedance, as a complex voltage per ampere."""
    detune = q * (frequency / centre - centre / frequency)
    return peak / (1 + 1j * detune)


FREQUENCY = np.logspace(6, math.log10(20e9), 216)


def test_peak_impedance_and_its_frequency(tmp_path):
    vdd = resonance(FREQUENCY, 13.0, FREQUENCY[100])
    figures = supplymeas.impedance_figures(impedance_file(tmp_path / "z.txt", FREQUENCY, vdd, 0 * vdd))
    assert figures["z_max_ohm"] == pytest.approx(13.0, rel=1e-9)
    assert figures["z_max_ghz"] == pytest.approx(FREQUENCY[100] / 1e9, rel=1e-9)


@pytest.mark.parametrize("higher_first", [True, False])
def test_the_larger_of_two_peaks_is_taken_in_either_order(tmp_path, higher_first):
    low, high = (FREQUENCY[80], FREQUENCY[170])
    heights = (18.0, 6.0) if higher_first else (6.0, 18.0)
    vdd = resonance(FREQUENCY, heights[0], low, q=20) + resonance(FREQUENCY, heights[1], high, q=20)
    figures = supplymeas.impedance_figures(impedance_file(tmp_path / "z.txt", FREQUENCY, vdd, 0 * vdd))
    assert figures["z_max_ohm"] == pytest.approx(18.0, rel=0.01)
    assert figures["z_max_ghz"] == pytest.approx((low if higher_first else high) / 1e9, rel=1e-9)


def test_impedance_is_vdd_less_vss(tmp_path):
    # VSS moves by half of what VDD does, in antiphase: 10 ohm across the die, not 5
    across = resonance(FREQUENCY, 10.0, FREQUENCY[100])
    figures = supplymeas.impedance_figures(impedance_file(tmp_path / "z.txt", FREQUENCY, across * 2 / 3, -across / 3))
    assert figures["z_max_ohm"] == pytest.approx(10.0, rel=1e-9)
    assert figures["z_2g44_ohm"] == pytest.approx(abs(resonance(2.44e9, 10.0, FREQUENCY[100])), rel=1e-3)


def test_sweep_that_stops_below_2g44_fails(tmp_path):
    frequency = FREQUENCY[FREQUENCY < 2e9]
    vdd = resonance(frequency, 10.0, 0.3e9)
    with pytest.raises(MeasureError):
        supplymeas.impedance_figures(impedance_file(tmp_path / "z.txt", frequency, vdd, 0 * vdd))


def ring(time, amplitude, rate, frequency=2.5e9):
    """A ring from the kick on, growing for a positive rate (per second)."""
    after = np.clip(time - KICK, 0, None)
    return amplitude * np.exp(rate * after) * np.sin(2 * math.pi * frequency * after)


def first_peak(amplitude, rate, frequency=2.5e9):
    fine = np.linspace(0, supplymeas.FIRST_WINDOW, 200001)
    return np.max(np.abs(amplitude * np.exp(rate * fine) * np.sin(2 * math.pi * frequency * fine)))


def expected_db(amplitude, rate, frequency=2.5e9):
    ringing = amplitude * math.exp(rate * supplymeas.RING_DELAY)
    return 20 * math.log10(ringing / first_peak(amplitude, rate, frequency))


def kick_file(path, time, out, vss):
    return write(path, ["time", "v(out)", "v(vss)"], np.column_stack([time, out, vss]))


TIME = np.arange(0, 25e-9 + 1e-15, 20e-12)


@pytest.mark.parametrize("frequency", [2.5e9, 0.35e9])
def test_decaying_ring_reads_its_known_ratio(tmp_path, frequency):
    rate = -math.log(10 ** (30 / 20)) / 20e-9
    out = ring(TIME, 0.15, rate, frequency)
    figures = supplymeas.ring_figures(kick_file(tmp_path / "kick.txt", TIME, out, 0 * out), KICK)
    assert figures["ring_db"] == pytest.approx(expected_db(0.15, rate, frequency), abs=0.2)
    assert figures["ring_db"] == pytest.approx(-30, abs=1.5)


def test_growing_ring_reads_positive(tmp_path):
    rate = math.log(10 ** (10 / 20)) / 20e-9
    out = ring(TIME, 0.01, rate)
    figures = supplymeas.ring_figures(kick_file(tmp_path / "kick.txt", TIME, out, 0 * out), KICK)
    assert figures["ring_db"] == pytest.approx(expected_db(0.01, rate), abs=0.2)
    assert figures["ring_db"] > 9


def test_ring_is_across_the_load(tmp_path):
    # OUT on its bias with the die's VSS bouncing: only OUT less VSS is judged
    rate = -math.log(10 ** (30 / 20)) / 20e-9
    bounce = 0.3 * np.sin(2 * math.pi * 1.1e9 * TIME)
    out = 0.6 + bounce + ring(TIME, 0.15, rate)
    figures = supplymeas.ring_figures(kick_file(tmp_path / "kick.txt", TIME, out, bounce), KICK)
    assert figures["ring_db"] == pytest.approx(expected_db(0.15, rate), abs=0.2)
    assert figures["first_peak_mv"] == pytest.approx(first_peak(0.15, rate) * 1e3, rel=0.002)


def test_run_too_short_fails(tmp_path):
    time = TIME[TIME < 20e-9]
    out = ring(time, 0.1, -1e8)
    with pytest.raises(MeasureError):
        supplymeas.ring_figures(kick_file(tmp_path / "kick.txt", time, out, 0 * out), KICK)


def test_output_that_never_moves_fails(tmp_path):
    out = np.full_like(TIME, 0.5)
    with pytest.raises(MeasureError):
        supplymeas.ring_figures(kick_file(tmp_path / "kick.txt", TIME, out, 0 * out), KICK)


@pytest.mark.parametrize("kind", ["impedance", "ring"])
def test_missing_file_fails(tmp_path, kind):
    assert supplymeas.main([kind, str(tmp_path / "absent.txt"), "--kick", "1e-9"]) == 1


@pytest.mark.parametrize("kind", ["impedance", "ring"])
def test_garbled_file_fails(tmp_path, kind):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(out) v(vss)\n0 0.1 0\n1e-9 nan-ish 0\n")
    assert supplymeas.main([kind, str(path), "--kick", "1e-9"]) == 1


def test_ring_without_kick_time_fails(tmp_path):
    out = ring(TIME, 0.1, -1e8)
    path = kick_file(tmp_path / "kick.txt", TIME, out, 0 * out)
    assert supplymeas.main(["ring", str(path)]) == 1


def test_plot_draws_each_curve(tmp_path):
    vdd = resonance(FREQUENCY, 13.0, FREQUENCY[100])
    path = impedance_file(tmp_path / "z.txt", FREQUENCY, vdd, 0 * vdd)
    png = tmp_path / "z.png"
    assert supplymeas.main(["plot", str(png), f"tt={path}", f"ff_hot={path}"]) == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_missing_file_fails(tmp_path):
    assert supplymeas.main(["plot", str(tmp_path / "z.png"), f"tt={tmp_path / 'absent.txt'}"]) == 1
    assert not (tmp_path / "z.png").exists()
