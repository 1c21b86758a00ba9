import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_missing_kit_is_named():
    result = make("need-kit", "PDK_ROOT=/nonexistent")
    assert result.returncode != 0
    assert "PDK_ROOT must name the folder that holds the ihp-sg13g2 kit (it is '/nonexistent')" in result.stderr


def test_missing_tool_is_named():
    result = make("need-notatool")
    assert result.returncode != 0
    assert "notatool is not on PATH" in result.stderr


def test_netlists_stop_at_the_kit_before_xschem(tmp_path):
    result = make("netlists", f"BUILD={tmp_path}", "PDK_ROOT=")
    assert result.returncode != 0
    assert "PDK_ROOT must name" in result.stderr
    assert "xschem" not in result.stderr
