import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def ngspice(deck, directory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "deck.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=directory, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in run.stdout.lower(), run.stdout
    return run.stdout
