import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "coils"
ROOT = Path(__file__).parent.parent

BAD = {
    "does_not_fit": "do not fit an outer size of 100 um",
    "width_below_rule": "width 1.5 um is below the TopMetal2 minimum of 2.0 um",
    "spacing_below_rule": "spacing 1.8 um is below the TopMetal2 minimum of 2.0 um",
    "unknown_layer": "unknown layer 'Metal9'",
    "unknown_process": "unknown stack process 'nokit'",
    "unknown_key": "unknown key 'diameter'",
    "unknown_stack_key": "unknown key 'thickness'",
    "missing_turns": "missing key 'turns'",
    "missing_stack": "missing table [stack]",
    "dielectric_missing_conductivity": "missing key 'conductivity'",
    "negative_width": "'width' must be positive",
    "zero_turns": "'turns' must be positive",
    "zero_height": "'height' must be positive",
    "fractional_turns": "turns must be a multiple of 0.25",
    "shunt_on_topmetal1": "a TopMetal1 shunt needs the coil on TopMetal2",
    "width_not_number": "'width' must be a number",
    "bad_syntax": "bad_syntax.toml: ",
}


def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "spiral", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_coil_is_refused(case, tmp_path):
    out = tmp_path / "out"
    result = run("build", str(CASES / f"{case}.toml"), "--out", str(out))
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("spiral: error: ")
    assert BAD[case] in lines[0]
    assert not out.exists()


def test_every_bad_case_has_a_file():
    files = {path.stem for path in CASES.glob("*.toml")
             if not path.stem.startswith("placement_")} - {"inductor_b"}
    assert files == set(BAD)


def test_missing_file_is_refused(tmp_path):
    result = run("build", str(tmp_path / "absent.toml"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert result.stderr.startswith("spiral: error: absent.toml: no such file")


def test_bench_refuses_a_bad_coil():
    result = run("bench", str(CASES / "does_not_fit.toml"))
    assert result.returncode != 0
    assert result.stderr.startswith("spiral: error: ")


def test_fit_outside_its_limit_is_an_error(tmp_path):
    # inductor B resonates near 1.9 GHz, so a sweep to 20 GHz runs ten times past the
    # range where the closed form holds and the lumped fit cannot follow it
    out = tmp_path / "out"
    result = run("build", str(CASES / "inductor_b.toml"), "--out", str(out))
    assert result.returncode != 0
    assert result.stderr.startswith("spiral: error: inductor_b: fit error")
    assert not out.exists()


def test_placement_given_to_build_is_named(tmp_path):
    result = run("build", "coils/placement.toml", "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert result.stderr.strip() == "spiral: error: placement.toml: this is a placement file, which 'spiral couple' reads, not a coil"


def test_coil_given_to_couple_is_named(tmp_path):
    result = run("couple", "coils/coil_lg.toml", "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert result.stderr.strip() == "spiral: error: coil_lg.toml: this is a coil file, which 'spiral build' reads, not a placement"


@pytest.mark.parametrize("command", ["build", "couple", "bench"])
def test_folder_is_refused_in_one_line(command, tmp_path):
    result = run(command, str(tmp_path))
    assert result.returncode != 0
    assert result.stderr.strip() == f"spiral: error: {tmp_path.name}: a folder, not a TOML file"


@pytest.mark.parametrize("command, argument", [("build", "coil"), ("couple", "placement")])
def test_help_names_the_argument_and_the_default_folder(command, argument):
    result = run(command, "--help")
    assert result.returncode == 0
    assert argument in result.stdout and "TOML file" in result.stdout
    assert "default: build/coils" in result.stdout
