from pathlib import Path

import pytest

import gm
import rfmeas
import spicerun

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

RUN = """id_m1_ma = 2.5e+00
v(xamp.xrf.mid) = 3.1e-01
v(xamp.xrf.replica) = 2.9e-01
gm = 3.2e-02
"""


def test_typical_header_takes_the_typical_corner():
    text = gm.typical_header(HEADER)
    assert "mos_tt\n" in text and "res_typ\n" in text and "cap_typ\n" in text and "hbt_typ\n" in text
    assert "dio_tt\n" in text and "_mismatch" not in text
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".param rsh_tm2=0.011\n" in text and ".param rsh_tm1=0.018\n" in text


def test_parse_reads_every_figure():
    found = gm.parse(RUN)
    assert found["gm"] == pytest.approx(0.032) and found["vds_replica"] == pytest.approx(0.29)
    assert found["id_m1_ma"] == pytest.approx(2.5)


def test_parse_fails_on_a_missing_figure():
    with pytest.raises(rfmeas.MeasureError):
        gm.parse(RUN.replace("gm = 3.2e-02\n", ""))


def test_a_failed_run_fails(tmp_path):
    with pytest.raises(rfmeas.MeasureError):
        spicerun.check(RUN + "Error: M1 draws 2.5 mA at the operating point, not what the transient settles to\n", 0, "corner")
    with pytest.raises(rfmeas.MeasureError):
        spicerun.check(RUN, 1, "corner")
    spicerun.check(RUN, 0, "corner")


def test_typical_header_draws_no_seed():
    assert "seed=" not in gm.typical_header(HEADER)


def test_every_run_is_made_afresh_in_the_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    runs = []

    def run(folder, name, deck):
        runs.append((Path(folder), name, deck))
        return RUN.replace("3.2e-02", "3.0e-02" if name == "typical" else "3.3e-02")

    monkeypatch.setattr(gm, "run", run)
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* extracted\n")
    for sample in ("one", "two"):
        folder = tmp_path / sample
        folder.mkdir()
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        header = tmp_path / f"{sample}.lib"
        header.write_text(HEADER)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
        assert gm.main() == 0
        assert "gm_dev_pct = 10\n" in capsys.readouterr().out
    assert [(folder.name, name) for folder, name, _ in runs] == [("one", "corner"), ("one", "typical"),
                                                                ("two", "corner"), ("two", "typical")]
    decks = {name: deck for _, name, deck in runs}
    assert "bias_check.spice" in decks["corner"] and "bias_check.spice" not in decks["typical"]
    assert "mos_tt" in decks["typical"] and "_mismatch" not in decks["typical"]
