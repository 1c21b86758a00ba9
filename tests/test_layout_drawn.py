import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402


# Stands in for the rows lu_b and wide_space of each drawn cell's configuration, which signoff does
# not judge on a command that reads the GDS alone. A missing GDS raises, so it fails.
@pytest.mark.parametrize("cell", ["ensil_iref", "ensil_rf", "ensil_amp"])
def test_drawn_cell_keeps_both_rules(cell):
    figures = layout_rules.measure(ROOT / f"build/gds/{cell}.gds", cell)
    assert figures["lu_b_um"] <= layout_rules.TIE_REACH
    assert sum(entry["count"] for entry in figures["wide_space"]) == 0
