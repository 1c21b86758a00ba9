from pathlib import Path

import pytest

import gm
import rfmeas

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerMOShv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs_mismatch
.lib /kit/cornerHBT.lib hbt_wcs_mismatch
.lib /kit/cornerDIO.lib dio_ss
.option seed=7 method=gear
.temp 125
.param vdd=1.08
.param rsh_tm2=0.0145
.param rsh_tm1=0.021
"""

RUN = """i(vsrc) = -2.5e-03
v(xamp.xrf.mid) = 3.1e-01
v(xamp.xrf.replica) = 2.9e-01
gm = 3.2e-02
id_tran             =  -2.45e-03
"""


def test_typical_header_takes_the_typical_corner():
    text = gm.typical_header(HEADER)
    assert "mos_tt\n" in text and "res_typ\n" in text and "cap_typ\n" in text and "hbt_typ\n" in text
    assert "dio_tt\n" in text and "_mismatch" not in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".param rsh_tm2=0.011\n" in text and ".param rsh_tm1=0.018\n" in text


def test_parse_reads_every_figure():
    found = gm.parse(RUN, 0, "corner")
    assert found["gm"] == pytest.approx(0.032) and found["vds_replica"] == pytest.approx(0.29)


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(rfmeas.MeasureError):
        gm.parse(RUN.replace("gm = 3.2e-02\n", ""), 0, "typical")


def test_parse_fails_on_a_fallen_back_operating_point():
    with pytest.raises(rfmeas.MeasureError):
        gm.parse(RUN.replace("-2.45e-03", "-1.5e-03"), 0, "corner")


def test_parse_fails_on_an_ngspice_error():
    with pytest.raises(rfmeas.MeasureError):
        gm.parse(RUN + "Error: no such vector\n", 0, "corner")
    with pytest.raises(rfmeas.MeasureError):
        gm.parse(RUN, 1, "corner")


def test_typical_header_draws_no_seed():
    assert "seed=" not in gm.typical_header(HEADER)


def test_typical_run_is_shared_by_samples_of_one_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    runs = []

    def simulate(folder, name, header, netlist):
        runs.append(Path(netlist).read_text())
        return {"gm": 0.03 + 0.001 * len(runs)}

    monkeypatch.setattr(gm, "simulate", simulate)
    first, second, other = tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "c.spice"
    first.write_text("* extracted\n")
    second.write_text("* extracted\n")
    other.write_text("* another layout\n")
    cache = tmp_path / "cache"
    one = gm.typical_run(tmp_path, HEADER, first, cache)
    two = gm.typical_run(tmp_path, "* ff_cold sample 3\n" + HEADER.replace("seed=7", "seed=8").replace("mos_ss", "mos_ff"), second, cache)
    three = gm.typical_run(tmp_path, HEADER, other, cache)
    assert one == two and one["gm"] == pytest.approx(0.031)
    assert three["gm"] == pytest.approx(0.032)
    assert len(runs) == 2
