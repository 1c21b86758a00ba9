"""Core transconductance at a corner or mismatch sample, against a typical run of the same netlist."""

import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from rfmeas import MeasureError, deviation_pct  # noqa: E402
from spicerun import BIAS_CHECK, printed, run  # noqa: E402

LIMITS = Path("signoff/ensil.limits.toml")
AMPLIFIER = Path("benches/ensil_amp_lines.spice")

BENCH = """
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vdrn VDD DRN 0
vm1 SRC 0 0
vgin GIN 0 dc 0 ac 1
xamp VDD 0 0 GIN SRC DRN OUT ensil_amp
cload OUT 0 200f
rload OUT 0 2k
.control
op
let id_m1_ma = i(vm1) * 1e3
set id_op_ma = $&id_m1_ma
print id_m1_ma v(xamp.xrf.mid) v(xamp.xrf.replica)
ac lin 1 10e6 10e6
let gm = abs(i(vm1)) / abs(v(xamp.xrf.vg))
print gm
.endc
"""


def typical_header(header, limits=LIMITS):
    """The corner's header with typical models, no mismatch draw, and the typical corner's supply, temperature and parameters."""
    corners = tomllib.loads(Path(limits).read_text())["corner"]
    typical = next(corner for corner in corners if corner["name"] == "tt")
    text = re.sub(r"(?m)^(\.lib \S+ )mos_\w+", r"\1mos_tt", header)
    for part in ("res", "cap", "hbt"):
        text = re.sub(rf"(?m)^(\.lib \S+ ){part}_\w+", rf"\g<1>{part}_{typical.get(part, 'typ')}", text)
    text = re.sub(r"(?m)^(\.lib \S+ )dio_\w+", r"\1dio_tt", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {typical['temp']}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={typical['vdd']}", text)
    for name, value in typical.get("params", {}).items():
        text = re.sub(rf"(?m)^\.param {name}=.*$", f".param {name}={value}", text)
    text = re.sub(r"\bseed=\d+\s*", "", text)
    if re.search(r"(?m)^\.lib .*_mismatch\b", text):
        raise MeasureError("the typical header still draws mismatch")
    return text


def simulate(folder, name, header, netlist, bias_check=True):
    deck = f"* gm {name}\n{header}\n.include {netlist}\n.include {AMPLIFIER.resolve()}\n{BENCH}"
    if bias_check:
        deck += f".include {BIAS_CHECK}\n"
    return parse(run(folder, name, deck + ".end\n"))


def parse(text):
    return {"gm": printed(text, "gm"), "id_m1_ma": printed(text, "id_m1_ma"),
            "vds_m1": printed(text, "v(xamp.xrf.mid)"), "vds_replica": printed(text, "v(xamp.xrf.replica)")}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        corner = simulate(folder, "corner", header, netlist)
        # made afresh in this run's folder, op and ac alone
        typical = simulate(folder, "typical", typical_header(header), netlist, bias_check=False)
        deviation = deviation_pct(corner["gm"], typical["gm"])
    except (MeasureError, StopIteration, KeyError) as error:
        print(f"gm: error: {error}")
        return 1
    print(f"id_m1_ma = {abs(corner['id_m1_ma']):.5g}")
    print(f"vds_m1_v = {corner['vds_m1']:.4g}")
    print(f"vds_replica_v = {corner['vds_replica']:.4g}")
    print(f"gm_ref_ms = {typical['gm'] * 1e3:.5g}")
    print(f"gm_ms = {corner['gm'] * 1e3:.5g}")
    print(f"gm_dev_pct = {deviation:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
