import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import layout_rules  # noqa: E402

GDS = Path(__file__).resolve().parent.parent / "build/gds/ensil_iref.gds"


# Stands in for the rows lu_b and wide_space of signoff/ensil_iref.toml, which signoff does not
# judge on a command that reads the GDS alone. A missing GDS raises, so it fails.
def test_drawn_ensil_iref_keeps_both_rules():
    figures = layout_rules.measure(GDS, "ensil_iref")
    assert figures["lu_b_um"] <= layout_rules.TIE_REACH
    assert sum(entry["count"] for entry in figures["wide_space"]) == 0
