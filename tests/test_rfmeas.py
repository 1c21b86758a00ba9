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
