import shutil
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
CONFIG = CASES / "config.toml"


def known_rows():
    run = datasheet.load_run(CASES / "known", CONFIG)
    return run, {row.name: row for row in datasheet.spec_rows(run)}


def test_min_typ_max_over_the_corners():
    # the gain's highest corner comes before its lowest, the noise figure's lowest before its highest
    _, rows = known_rows()
    assert datasheet.summary(rows["gain"]) == ["18.25", "21", "23"]
    assert datasheet.summary(rows["noise_figure"]) == ["1.25", "2", "3.5"]


def test_samples_give_lowest_and_highest():
    _, rows = known_rows()
    assert datasheet.summary(rows["gm_mismatch"]) == ["-2.25", "", "1.5"]
    assert datasheet.corners_text(rows["gm_mismatch"], ["tt"]) == "3 samples at tt"


def test_typical_only_row_and_row_not_in_the_run():
    _, rows = known_rows()
    assert datasheet.summary(rows["power"]) == ["", "6.3", ""]
    assert datasheet.summary(rows["model_gain"]) == ["not in this run"] * 3
    assert rows["model_gain"].source == "model"
    assert rows["gain"].source == "extracted"


def test_limits_and_printed_figures():
    run, rows = known_rows()
    assert datasheet.limit_text(rows["gain"]) == "at least 10"
    assert datasheet.limit_text(rows["noise_figure"]) == "at most 5"
    assert datasheet.limit_text(rows["gm_mismatch"]) == "-20 to 20"
    (printed,) = datasheet.printed_rows(run, [("ac.id_m1_ma", "M1 drain current", "mA")])
    assert datasheet.summary(printed) == ["1.75", "2.5", "3.5"]


def test_table_is_renewed_in_place():
    run, rows = known_rows()
    generated = datasheet.markdown(run, list(rows.values()), [])
    document = (CASES / "doc.md").read_text()
    once = datasheet.splice(document, generated)
    assert datasheet.splice(once, generated) == once
    assert "an old table" not in once
    assert once.startswith("# A datasheet\n\nWritten by hand above the table.\n")
    assert once.endswith("\nWritten by hand below the table.\n")
    assert "| model_gain | Model gain against the extracted transistors | all five | not in this run |" in once


def test_document_without_markers_fails():
    with pytest.raises(datasheet.DatasheetError, match="must hold the line"):
        datasheet.splice("# A datasheet\n", "table\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json: no such file"):
        datasheet.load_run(tmp_path, CONFIG)


def test_garbled_report_fails():
    with pytest.raises(datasheet.DatasheetError, match="not readable as JSON"):
        datasheet.load_run(CASES / "garbled_report", CONFIG)


def test_garbled_values_fail():
    run = datasheet.load_run(CASES / "garbled_values", CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="'3.5.0' is not a number"):
        datasheet.spec_rows(run)


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASES / "known", tmp_path / "run")
    values = tmp_path / "run/spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("gain,ff_hot,")))
    run = datasheet.load_run(tmp_path / "run", CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="row gain has no figure at ff_hot"):
        datasheet.spec_rows(run)


def test_missing_printed_figure_fails(tmp_path):
    shutil.copytree(CASES / "known", tmp_path / "run")
    (tmp_path / "run/spec/ac/ss_hot/run.log").write_text("Doing analysis at TEMP = 125\n")
    run = datasheet.load_run(tmp_path / "run", CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="ss_hot: id_m1_ma is not printed"):
        datasheet.printed_rows(run, [("ac.id_m1_ma", "M1 drain current", "mA")])


def test_unreadable_table_fails(tmp_path):
    shutil.copytree(CASES / "known", tmp_path / "run")
    shutil.copy(CASES / "garbled_ac.txt", tmp_path / "run/spec/ac/tt/ac.txt")
    run = datasheet.load_run(tmp_path / "run", CONFIG)
    with pytest.raises(datasheet.DatasheetError, match="ac.txt: unreadable number"):
        datasheet.plot_ac(run, tmp_path / "gain_s11.png")


def test_command_line_names_the_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--config", str(CONFIG), "--doc", str(tmp_path / "doc.md"),
                           "--out", str(tmp_path / "out")]) == 1
    assert "datasheet: error:" in capsys.readouterr().err
