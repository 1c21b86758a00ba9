"""The model's two-tone intercept against the transistors' at the same corner, from two recorded runs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from linearity import twotone_figures  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

AGREEMENT_DB = 1.0


def compare(transistors, model):
    found = {}
    for name, folder in (("transistors", transistors), ("model", model)):
        paths = sorted(Path(folder).glob("spec/*/tt/twotone-*.txt"))
        if len(paths) < 3:
            raise MeasureError(f"{folder}: no two-tone run at tt with three levels")
        found[name] = twotone_figures(paths)
    difference = found["model"]["iip3_dbm"] - found["transistors"]["iip3_dbm"]
    return found, difference


def main(argv):
    if len(argv) != 2:
        print("usage: model_check.py TRANSISTOR_RUN MODEL_RUN", file=sys.stderr)
        return 2
    try:
        found, difference = compare(*argv)
    except MeasureError as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1
    for name, figures in found.items():
        print(f"{name}: iip3 {figures['iip3_dbm']:.2f} dBm (lower {figures['iip3_lower_dbm']:.2f}, upper "
              f"{figures['iip3_upper_dbm']:.2f}), gain {figures['gain_db']:.2f} dB, levels {figures['pin_low_dbm']:.1f} "
              f"to {figures['pin_high_dbm']:.1f} dBm")
    verdict = "agrees" if abs(difference) <= AGREEMENT_DB else "does not agree"
    print(f"model minus transistors: {difference:+.2f} dB, so the model {verdict} within {AGREEMENT_DB:g} dB")
    return 0 if abs(difference) <= AGREEMENT_DB else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
