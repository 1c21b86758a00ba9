"""ngspice runs of the command benches, and the figures that those runs print."""

import re
import subprocess
from pathlib import Path

from rfmeas import MeasureError

NUMBER = r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)"
FAILED = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small")
BIAS_CHECK = Path(__file__).resolve().parent / "bias_check.spice"


def check(text, returncode, name):
    if returncode != 0 or FAILED.search(text):
        raise MeasureError(f"the {name} run failed (see {name}.log)")


def run(folder, name, deck):
    """Write the deck into the run's folder, run it there and return what it printed."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    check(done.stdout + done.stderr, done.returncode, name)
    return done.stdout


def printed(text, name):
    """The number that a run printed as 'name = value', from print or meas."""
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*{NUMBER}", text)
    if not match:
        raise MeasureError(f"the run printed no {name}")
    return float(match[1])
