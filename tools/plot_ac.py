"""Plots gain and S11 against frequency at every corner from the ac runs of the last sign-off."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from rfmeas import read_table, s11_from  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main(runs="build/signoff/ensil/spec/ac", output="doc/ac_corners.png",
         title="ENSIL, extracted ensil_iref and ensil_rf, ac bench of the sign-off run"):
    figure, (gain_axis, match_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        table = read_table(Path(runs, corner, "ac.txt"), ["v(p1)", "v(rfin)", "v(out)"])
        frequency = table["scale"] / 1e9
        gain_axis.plot(frequency, 20 * np.log10(np.abs(table["v(out)"] / (table["v(p1)"] / 2))), label=corner)
        match_axis.plot(frequency, 20 * np.log10(np.abs(s11_from(table["v(p1)"], table["v(rfin)"]))), label=corner)
    for axis, label in ((gain_axis, "gain (dB)"), (match_axis, "S11 (dB)")):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, color="0.8")
    match_axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
