"""Core transconductance at a corner or mismatch sample, against a typical run of the same netlist."""

import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from rfmeas import MeasureError, deviation_pct  # noqa: E402

LIMITS = Path("signoff/ensil.limits.toml")
AMPLIFIER = Path("benches/ensil_amp_lines.spice")

BENCH = """
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
vdrn VDD DRN 0
vsrc SRC 0 0
vgin GIN 0 dc 0 ac 1
xamp VDD 0 GIN SRC DRN OUT ensil_amp
cload OUT 0 200f
rload OUT 0 2k
.control
op
print i(vsrc) v(xamp.xrf.mid) v(xamp.xrf.replica)
ac lin 1 10e6 10e6
let gm = abs(i(vsrc)) / abs(v(xamp.xrf.vg))
print gm
tran 50n 4u
meas tran id_tran find i(vsrc) at=3.9u
.endc
"""

NUMBER = r"([-+]?\d+\.?\d*(?:e[-+]?\d+)?)"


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


def typical_run(folder, header, netlist, cache=Path("build/gm_typical")):
    """The typical run, shared by every sample and corner of one netlist, since its deck is the same."""
    text = typical_header(header)
    statements = "\n".join(line for line in text.splitlines() if not line.startswith("*"))
    key = hashlib.sha256((statements + BENCH + AMPLIFIER.read_text() + Path(netlist).read_text()).encode()).hexdigest()[:20]
    stored = cache / f"{key}.json"
    if stored.is_file():
        return json.loads(stored.read_text())
    found = simulate(folder, "typical", text, netlist)
    cache.mkdir(parents=True, exist_ok=True)
    partial = stored.with_suffix(f".{os.getpid()}")
    partial.write_text(json.dumps(found))
    partial.replace(stored)
    return found


def simulate(folder, name, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* gm {name}\n{header}\n.include {netlist}\n.include {AMPLIFIER.resolve()}\n{BENCH}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return parse(done.stdout, done.returncode, name)


def parse(text, returncode, name):
    if returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small", text):
        raise MeasureError(f"the {name} run failed")
    found = {}
    for key, pattern in (("gm", r"^gm = " + NUMBER), ("id_op", r"^i\(vsrc\) = " + NUMBER),
                         ("vds_m1", r"^v\(xamp\.xrf\.mid\) = " + NUMBER),
                         ("vds_replica", r"^v\(xamp\.xrf\.replica\) = " + NUMBER),
                         ("id_tran", r"^id_tran\s+=\s+" + NUMBER)):
        match = re.search(pattern, text, re.M)
        if not match:
            raise MeasureError(f"the {name} run printed no {key}")
        found[key] = float(match[1])
    if abs(found["id_op"] - found["id_tran"]) > 0.2 * abs(found["id_tran"]):
        raise MeasureError(f"the {name} operating point ({found['id_op']:.4g} A) is not the transient's ({found['id_tran']:.4g} A)")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        corner = simulate(folder, "corner", header, netlist)
        typical = typical_run(folder, header, netlist)
        deviation = deviation_pct(corner["gm"], typical["gm"])
    except (MeasureError, StopIteration, KeyError) as error:
        print(f"gm: error: {error}")
        return 1
    print(f"id_m1_ma = {abs(corner['id_op']) * 1e3:.5g}")
    print(f"vds_m1_v = {corner['vds_m1']:.4g}")
    print(f"vds_replica_v = {corner['vds_replica']:.4g}")
    print(f"gm_ref_ms = {typical['gm'] * 1e3:.5g}")
    print(f"gm_ms = {corner['gm'] * 1e3:.5g}")
    print(f"gm_dev_pct = {deviation:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
