import math
import shutil
import subprocess

import numpy as np
import pytest

import rfmeas
from conftest import ROOT

CASES = ROOT / "tests/cases/rfmeas"


def write(path, names, rows):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    path.write_text(text)
    return path


def ac_file(path, frequencies, impedances, output):
    rows = []
    for frequency, impedance, out in zip(frequencies, impedances, output):
        port = 2 * impedance / (impedance + 50)
        rows.append([frequency, 2, 0, port.real, port.imag, out.real, out.imag])
    names = [rfmeas.SOURCE, rfmeas.PORT, rfmeas.OUTPUT]
    return write(path, ["frequency"] + [name for name in names for _ in range(2)], rows)


def test_gain_is_against_the_available_voltage(tmp_path):
    frequencies = np.linspace(2.3e9, 2.6e9, 31)
    path = ac_file(tmp_path / "ac.txt", frequencies, [50 + 0j] * 31, [10 + 0j] * 31)
    assert rfmeas.ac_figures(path)["gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_s11_of_a_known_load(tmp_path):
    frequencies = np.linspace(2.3e9, 2.6e9, 31)
    path = ac_file(tmp_path / "ac.txt", frequencies, [100 + 0j] * 31, [1 + 0j] * 31)
    assert rfmeas.ac_figures(path)["s11_db"] == pytest.approx(20 * math.log10(50 / 150), abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_takes_the_worst_edge_of_the_band(tmp_path, rising):
    frequencies = np.linspace(2.3e9, 2.6e9, 31)
    low, high = (60 + 0j, 150 + 0j) if rising else (150 + 0j, 60 + 0j)
    impedances = np.interp(frequencies, [2.40e9, 2.48e9], [low.real, high.real]) + 0j
    figures = rfmeas.ac_figures(ac_file(tmp_path / "ac.txt", frequencies, impedances, [1 + 0j] * 31))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(100 / 200), abs=1e-3)
    assert figures["s11_worst_ghz"] == pytest.approx(2.48 if rising else 2.40, abs=1e-6)


def test_sweep_that_misses_the_band_fails(tmp_path):
    frequencies = np.linspace(2.42e9, 2.6e9, 19)
    path = ac_file(tmp_path / "ac.txt", frequencies, [50 + 0j] * 19, [1 + 0j] * 19)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.ac_figures(path)


def test_mu_of_a_matched_attenuator():
    loss = 10 ** (-3 / 20)
    assert rfmeas.edwards_sinsky_mu(0j, loss + 0j, loss + 0j, 0j) == pytest.approx(1 / loss**2, rel=1e-9)


def test_mu_below_one_for_an_active_mismatched_device():
    s11, s12, s21, s22 = 0.9 + 0j, 0.2 + 0j, 3 + 0j, 0.5 + 0j
    delta = s11 * s22 - s12 * s21
    expected = (1 - 0.81) / (abs(s22 - delta * s11.conjugate()) + 0.6)
    assert rfmeas.edwards_sinsky_mu(s11, s12, s21, s22) == pytest.approx(expected, rel=1e-12)
    assert expected < 1


@pytest.mark.parametrize("order", [(1.5, 0.8), (0.8, 1.5)])
def test_mu_min_is_the_smallest_in_either_order(tmp_path, order):
    rows = []
    for frequency, loss in zip((1e9, 2e9), order):
        rows.append([frequency, 0, 0, loss, 0, loss, 0, 0, 0])
    path = write(tmp_path / "sp.txt", ["frequency", "s_1_1", "s_1_1", "s_1_2", "s_1_2", "s_2_1", "s_2_1", "s_2_2", "s_2_2"], rows)
    figures = rfmeas.sp_figures(path)
    assert figures["mu_min"] == pytest.approx(1 / 1.5**2, rel=1e-9)
    assert figures["mu_min_ghz"] == pytest.approx(1 if order[0] == 1.5 else 2)


SP_NAMES = ["frequency", "s_1_1", "s_1_1", "s_1_2", "s_1_2", "s_2_1", "s_2_1", "s_2_2", "s_2_2"]


def sp_file(path, points):
    rows = []
    for frequency, s in points:
        rows.append([frequency] + [part for value in s for part in (value.real, value.imag)])
    return write(path, SP_NAMES, rows)


def test_mu_prime_of_an_active_device():
    # worked by hand: delta = -0.2 + 0.15j, S11 - delta conj(S22) = 0.455 - 0.06j
    s11, s12, s21, s22 = 0.5 + 0j, 0.1 + 0j, 2 + 0j, 0.3j
    expected = (1 - 0.3**2) / (math.hypot(0.455, 0.06) + 0.2)
    assert expected == pytest.approx(1.38100, abs=1e-5)
    assert rfmeas.edwards_sinsky_mu_prime(s11, s12, s21, s22) == pytest.approx(expected, rel=1e-12)
    # and mu of the same device, with S22 - delta conj(S11) = 0.1 + 0.225j
    assert rfmeas.edwards_sinsky_mu(s11, s12, s21, s22) == pytest.approx(0.75 / (math.hypot(0.1, 0.225) + 0.2), rel=1e-12)


def test_matched_attenuator_has_no_band_and_fails(tmp_path):
    loss = 10 ** (-3 / 20) + 0j
    path = sp_file(tmp_path / "sp.txt", [(f, (0j, loss, loss, 0j)) for f in (1e9, 2e9, 5e9)])
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.sp_figures(path)
    assert rfmeas.main(["sp", str(path)]) == 1


# mu' is the smaller for the device, and mu once S11 and S22 trade places (1.381 against 1.681)
DEVICE = (0.5 + 0j, 0.1 + 0j, 2 + 0j, 0.3j)
MIRROR = (0.3j, 0.1 + 0j, 2 + 0j, 0.5 + 0j)


@pytest.mark.parametrize("device", [DEVICE, MIRROR])
def test_band_takes_the_smaller_of_mu_and_mu_prime(tmp_path, device):
    figures = rfmeas.sp_figures(sp_file(tmp_path / "sp.txt", [(2.44e9, device)]))
    expected = 0.91 / (math.hypot(0.455, 0.06) + 0.2)
    assert figures["mu_band_min"] == pytest.approx(expected, rel=1e-9)
    assert figures["mu_min"] == pytest.approx(expected if device is MIRROR else 0.75 / (math.hypot(0.1, 0.225) + 0.2), rel=1e-9)


@pytest.mark.parametrize("gains", [(1.5, 3.0), (3.0, 1.5)])
def test_band_minimum_in_either_order(tmp_path, gains):
    # a lossy point at 1 MHz with the lowest mu of all lies outside the band
    points = [(1e6, (0.9 + 0j, 0.05 + 0j, 0.5 + 0j, 0.9 + 0j))]
    points += [(f, (0j, 0.2 + 0j, gain + 0j, 0j)) for f, gain in zip((1e9, 2e9), gains)]
    figures = rfmeas.sp_figures(sp_file(tmp_path / "sp.txt", points))
    assert figures["mu_min_ghz"] == pytest.approx(0.001)
    assert figures["mu_band_min"] == pytest.approx(1 / 0.6, rel=1e-9)
    assert figures["mu_band_min_ghz"] == pytest.approx(2 if gains[1] == 3.0 else 1)


def test_unity_gain_is_not_in_the_band(tmp_path):
    points = [(1e9, (0j, 0.8 + 0j, 1 + 0j, 0j)), (2e9, (0j, 0.5 + 0j, 1.01 + 0j, 0j))]
    figures = rfmeas.sp_figures(sp_file(tmp_path / "sp.txt", points))
    assert figures["mu_band_min"] == pytest.approx(1 / 0.505, rel=1e-9)
    assert figures["mu_band_min_ghz"] == pytest.approx(2)


@pytest.mark.parametrize("text", [
    "",
    " ".join(SP_NAMES) + "\n",
    " ".join(SP_NAMES) + "\n1e9 0 0 0.1 0 2 0 0\n",
    " ".join(SP_NAMES) + "\n1e9 0 0 0.1 0 2 x 0 0\n",
    " ".join(SP_NAMES[:7]) + "\n1e9 0 0 0.1 0 2 0\n",
])
def test_garbled_sp_files_fail(tmp_path, text):
    path = tmp_path / "sp.txt"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.sp_figures(path)


def test_sp_command_prints_both_minima(tmp_path, capsys):
    points = [(1e6, (0.9 + 0j, 0.05 + 0j, 0.5 + 0j, 0.9 + 0j)), (2.44e9, DEVICE)]
    assert rfmeas.main(["sp", str(sp_file(tmp_path / "sp.txt", points))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mu_band_min"]) == pytest.approx(1.3810, abs=1e-4)
    assert float(printed["mu_band_min_ghz"]) == pytest.approx(2.44)
    assert float(printed["mu_min_ghz"]) == pytest.approx(0.001)


def test_noise_figure_of_a_source_alone():
    vn = math.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    assert rfmeas.noise_figure_db(vn) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_matched_3db_pad_at_27c(tmp_path):
    shutil.copy(CASES / "pad3db.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "pad3db.sp"], cwd=tmp_path, check=True, capture_output=True)
    figures = rfmeas.noise_figures(tmp_path / "pad3db.txt")
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1 + 300.15 / 290), abs=0.01)
    assert figures["nf_db"] == pytest.approx(3.09, abs=0.005)


def test_tone_amplitude_with_offset_and_odd_window():
    time = np.sort(np.random.default_rng(7).uniform(4.98e-6, 5.0e-6, 900))
    values = 0.31 + 0.0123 * np.sin(2 * math.pi * 2.44e9 * time + 0.7)
    assert rfmeas.tone_amplitude(time, values, 2.44e9) == pytest.approx(0.0123, rel=1e-6)


def test_tone_gain(tmp_path):
    time = np.linspace(4.98e-6, 5.0e-6, 1000)
    values = 0.1 * np.cos(2 * math.pi * 2.44e9 * time)
    path = write(tmp_path / "tone.txt", ["time", rfmeas.OUTPUT], np.column_stack([time, values]))
    assert rfmeas.tone_figures(path, 0.01)["gain_db"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("pair, expected", [((33.0, 30.0), 10.0), ((30.0, 33.0), -100 * 3 / 33)])
def test_deviation_in_both_orders(pair, expected):
    assert rfmeas.deviation_pct(*pair) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("text", ["", "frequency v(p1)\n", "frequency v(p1) v(p1)\n1e9 2 x\n", "frequency v(out)\n1e9 nan\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.ac_figures(path)


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    assert rfmeas.main(["noise", str(tmp_path / "absent.txt")]) == 1
    assert "error" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [[2.44e9, 1e-9]])
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.noise_figures(path)
