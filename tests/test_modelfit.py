import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelfit  # noqa: E402
from model import gain_error_db, harmonics, level_intercepts  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

# a parameter set of the size the extracted cell gives at tt
KNOWN = {
    "c_gin": 5.3e-14, "c_in": 1.19e-12, "r_g": 2.6e4, "c_f": 2.7e-12, "r_f": 8.8e4, "c_gv": 2e-14,
    "c_gs": 6.1e-13, "c_src": 8.6e-14, "gm1": 0.0456, "gmb1": 0.002, "gds1": 0.0024, "tau_cas": 1.47e-11,
    "c_gm": 2.4e-13, "c_gd": 2.2e-14, "c_tank": 1.1e-12, "g_tank": 0.00253, "c_c": 8.1e-13, "c_g3": 1.5e-13,
    "r_b": 3.6e4, "gm3": 0.0106, "c_gd3": 2.3e-14, "g_ld": 0.00732, "c_ld": 2e-14, "c_o": 1.82e-12,
    "c_out": 6.6e-14,
}
FREQUENCIES = np.logspace(6, 10, 81)


def test_a_known_network_is_recovered_at_its_ports():
    measured = modelfit.port_admittance(KNOWN, FREQUENCIES)
    found, error = modelfit.fit_linear(FREQUENCIES, measured)
    assert error < 0.005
    assert found["gm1"] == pytest.approx(KNOWN["gm1"], rel=0.02)
    assert found["c_o"] == pytest.approx(KNOWN["c_o"], rel=0.05)


@pytest.mark.parametrize("first, second", [(1.10, 1.05), (1.05, 1.10)])
def test_the_fit_error_is_the_larger_of_two_spoiled_entries(first, second):
    measured = modelfit.port_admittance(KNOWN, FREQUENCIES)
    spoiled = measured.copy()
    spoiled[:, 2, 0] *= first
    spoiled[:, 1, 0] *= second
    inside = (FREQUENCIES >= 2.2e9) & (FREQUENCIES <= 2.7e9)
    errors = []
    for (row, column), factor in (((2, 0), first), ((1, 0), second)):
        scale = np.max(np.abs(spoiled[:, row]), axis=1)
        errors.append(np.max(((factor - 1) * np.abs(measured[:, row, column]) / scale)[inside]))
    assert modelfit.fit_error(KNOWN, FREQUENCIES, spoiled) == pytest.approx(max(errors), rel=1e-6)
    assert modelfit.fit_error(KNOWN, FREQUENCIES, spoiled) > min(errors) * 1.2


def test_y_parameters_of_the_wrong_shape_or_not_finite_fail():
    measured = modelfit.port_admittance(KNOWN, FREQUENCIES)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_linear(FREQUENCIES[:-1], measured)
    measured[3, 1, 1] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_linear(FREQUENCIES, measured)


SUPPLY = {"c_dd": 50e-12, "c_dr": 60e-12, "r_dr": 4.0, "g_dd": 2e-5}


def test_a_known_decoupling_is_recovered_at_vdd():
    measured = modelfit.supply_branches(SUPPLY, FREQUENCIES) + modelfit.supply_through_ports(KNOWN, FREQUENCIES)
    found = modelfit.fit_supply(KNOWN, FREQUENCIES, measured)
    for name in ("c_dd", "c_dr", "r_dr"):
        assert found[name] == pytest.approx(SUPPLY[name], rel=0.02)


def test_the_tank_alone_leaves_no_decoupling():
    # the tank and output load's own share at VDD must not be read as decoupling
    measured = modelfit.supply_through_ports(KNOWN, FREQUENCIES) + modelfit.supply_branches(
        {"c_dd": 1e-12, "c_dr": 0, "r_dr": 4.0, "g_dd": 0}, FREQUENCIES)
    found = modelfit.fit_supply(KNOWN, FREQUENCIES, measured)
    assert found["c_dd"] + found["c_dr"] == pytest.approx(1e-12, rel=0.05)


def test_a_supply_admittance_that_is_not_finite_fails():
    measured = modelfit.supply_branches(SUPPLY, FREQUENCIES)
    measured[4] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_supply(KNOWN, FREQUENCIES, measured)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_supply(KNOWN, FREQUENCIES[:-1], modelfit.supply_branches(SUPPLY, FREQUENCIES))


def test_tone_phasors_of_a_known_signal():
    tone = 2.44e9
    time = np.linspace(0, 7 / tone, 7 * 64 + 1)
    values = 0.3 * np.cos(2 * math.pi * tone * time + 0.5) - 0.02 * np.sin(2 * math.pi * 3 * tone * time) + 0.1
    first, second, third = modelfit.tone_phasors(time, values, tone, 5)
    assert abs(first) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(first) == pytest.approx(0.5, abs=1e-6)
    assert abs(second) < 1e-6
    assert third == pytest.approx(0.02j, abs=1e-6)


def test_a_run_shorter_than_its_window_fails():
    tone = 2.44e9
    time = np.linspace(0, 3 / tone, 200)
    with pytest.raises(modelfit.FitError):
        modelfit.tone_phasors(time, np.cos(2 * math.pi * tone * time), tone, 5)


def ideal_stage():
    """A network that puts GIN's drive on M1's gate and M1's current on DRN, almost unchanged."""
    parameters = dict(KNOWN)
    parameters.update(c_in=1e-9, c_gin=0.0, c_gv=1e-18, c_gs=1e-18, c_gm=1e-18, c_gd=1e-18, gmb1=1e-9, gds1=1e-9,
                      tau_cas=1e-16, r_g=1e9, r_f=1e9)
    return parameters


@pytest.mark.parametrize("second, third, fifth", [(0.35, 0.99, 0.0), (0.35, -0.99, 0.0), (-0.2, 2.0, -40.0)])
def test_polynomial_terms_are_recovered_from_the_drive_levels(second, third, fifth):
    parameters = ideal_stage()
    tone = 2.44e9
    time = np.linspace(0, 7 / tone, 7 * 256 + 1)
    drives = []
    for amplitude in (0.015, 0.03, 0.06):
        control = amplitude * np.cos(2 * math.pi * tone * time)
        current = parameters["gm1"] * control + second * control**2 + third * control**3 + fifth * control**5
        drives.append((amplitude + 0j, modelfit.tone_phasors(time, current, tone, 5)))
    found = modelfit.stage_terms(parameters, "m1", drives[::-1], tone)
    assert found["a2"] == pytest.approx(second, rel=0.01)
    assert found["a3"] == pytest.approx(third, rel=0.01)
    assert (found["fifth_share_pct"] > 1) == (fifth != 0)


def test_a_zero_or_missing_drive_fails():
    good = (0.04 + 0j, [2e-3, 4e-5, 1e-7])
    with pytest.raises(modelfit.FitError):
        modelfit.stage_terms(KNOWN, "m1", [(0j, [1e-3, 1e-5, 1e-7]), good], 2.44e9)
    with pytest.raises(modelfit.FitError):
        modelfit.stage_terms(KNOWN, "m1", [(0.02 + 0j, [1e-3]), good], 2.44e9)
    with pytest.raises(modelfit.FitError):
        modelfit.stage_terms(KNOWN, "m3", [good], 2.44e9)
    with pytest.raises(modelfit.FitError):
        modelfit.stage_terms(KNOWN, "m3", [(0.04 + 0j, [2e-3, np.nan]), good], 2.44e9)


def test_the_gain_error_is_the_same_either_way_round():
    assert gain_error_db(21.4, 21.1) == pytest.approx(0.3)
    assert gain_error_db(21.1, 21.4) == pytest.approx(0.3)


def test_a_missing_or_garbled_harmonic_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        harmonics(tmp_path / "gin0.02.txt", "gin", "drn")
    garbled = tmp_path / "gin0.04.txt"
    garbled.write_text("time v(gin) v(drn) i(vgin) i(vsrc) i(vdrn) i(vout)\n0 0 1.2 0 0 x 0\n")
    with pytest.raises(MeasureError):
        harmonics(garbled, "gin", "drn")


@pytest.mark.parametrize("lower_third, upper_third, worst", [(-96.0, -100.0, -6.0), (-100.0, -96.0, -6.0)])
def test_the_intercept_at_a_level_is_the_lower_side(lower_third, upper_third, worst):
    level = {"pin_dbm": -40.0, "low": -28.0, "high": -28.0, "lower_third": lower_third, "upper_third": upper_third}
    (pin, found, lower, upper), = level_intercepts([level])
    assert pin == -40.0
    assert found == pytest.approx(worst)
    assert sorted([lower, upper]) == pytest.approx([-6.0, -4.0])


def large_drive(parameters, limit, amplitude, points=1024):
    """Port currents that the ideal stage gives, with the model's own limit, at one drive level."""
    angle = 2 * math.pi * np.arange(points) / points
    wave = modelfit.stage_current(amplitude * np.cos(angle), parameters["id1"], parameters["gm1"],
                                  parameters["gm1_2"], parameters["gm1_3"], limit)
    return amplitude + 0j, [2 / points * np.sum(wave * np.cos(angle)) + 0j]


@pytest.mark.parametrize("factor", [0.6, 0.8, 1.5])
def test_a_known_swing_limit_is_recovered(factor):
    parameters = ideal_stage()
    parameters.update(id1=2.6e-3, gm1_2=0.35, gm1_3=0.3)
    limit = factor * 2 * parameters["id1"] / parameters["gm1"]
    small = large_drive(parameters, limit, 0.005)
    found, at_end = modelfit.stage_limit(parameters, "m1", small, large_drive(parameters, limit, 0.2), 2.44e9)
    assert not at_end
    assert found == pytest.approx(limit, rel=0.01)


def test_a_stage_that_does_not_compress_gives_the_end_of_the_search():
    parameters = ideal_stage()
    parameters.update(id1=2.6e-3, gm1_2=0.35, gm1_3=0.3)
    small = (0.005 + 0j, [parameters["gm1"] * 0.005 + 0j])
    large = (0.2 + 0j, [parameters["gm1"] * 0.2 * 1.5 + 0j])
    found, at_end = modelfit.stage_limit(parameters, "m1", small, large, 2.44e9)
    assert at_end
    assert found == pytest.approx(20 * 2 * parameters["id1"] / parameters["gm1"])


def test_a_large_drive_below_twice_the_small_one_fails():
    parameters = ideal_stage()
    parameters.update(id1=2.6e-3, gm1_2=0.35, gm1_3=0.3)
    with pytest.raises(modelfit.FitError):
        modelfit.stage_limit(parameters, "m1", (0.1 + 0j, [4e-3 + 0j]), (0.15 + 0j, [6e-3 + 0j]), 2.44e9)
    with pytest.raises(modelfit.FitError):
        modelfit.stage_limit(parameters, "m1", (0.01 + 0j, [4e-4 + 0j]), (0.2 + 0j, [np.nan]), 2.44e9)
