"""Verilog-A model of ensil_rf, fitted at this corner to port runs of the listed cells, and held
against the transistors in the LNA fixture."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import modelfit  # noqa: E402
from linearity import compression_figures, twotone_figures, twotone_levels  # noqa: E402
from rfmeas import MeasureError, ac_figures, read_table  # noqa: E402
from spicerun import BIAS_CHECK, printed, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "ensil_rf.va"
FIXTURE = ROOT / "benches" / "lna_fixture.spice"
AMPLIFIER = ROOT / "benches" / "ensil_amp_lines.spice"
MODEL_AMPLIFIER = ROOT / "benches" / "ensil_amp_model.spice"
TONE = 2.44e9
PERIODS = 7
STEPS_PER_PERIOD = 64
GIN_DRIVES = (0.015, 0.03, 0.06)
DRN_DRIVES = (0.03, 0.06, 0.12)
GIN_LARGE = 0.2
DRN_LARGE = 0.8
TWOTONE_LEVELS = (-40, -36, -32)
PORT_CURRENTS = "i(vgin) i(vsrc) i(vdrn) i(vout)"

CHARACTERISE = """
* ensil_rf through its ports, fed by ensil_iref, each supply and bias line probed
vdd VDD 0 dc {vdd}
vsupi VDD VDDI 0
vsupr VDD VDDA 0
vripple VDDR VDDA dc 0 ac 0
xiref VDDI 0 IBC IBO ensil_iref
vibc IBC IBCR 0
vibo IBO IBOR 0
xwibc IBC 0 cparasitic c=15f
xwibo IBO 0 cparasitic c=15f
xrf VDDR 0 0 IBCR IBOR GIN SRC DRN OUT ensil_rf

* every port held at its level in the LNA
vgin GIN 0 dc 0 ac 0 sin(0 0 {tone})
vm1 SRC SRCP 0
vsrc SRCP 0 dc 0 ac 0
vdrn DRN 0 dc {vdd} ac 0 sin({vdd} 0 {tone})
vout OUT 0 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
print i(vsrc) i(vsupr) i(vibc) i(vibo) v(ibc) v(ibo)
let id_m1_ma = i(vm1) * 1e3
set id_op_ma = $&id_m1_ma

* Y-parameters, one port driven at a time
{ac}

* large-signal drive at RF, first on GIN and then on DRN
{tran}

* quiet ports for the bias check that follows
alter @vgin[sin] = [ 0 0 {tone} ]
alter @vdrn[sin] = [ {vdd} 0 {tone} ]
.endc
"""

AC_DRIVE = """alter @{port}[acmag] = 1
ac dec 20 1e6 1e10
wrdata y_{name}.txt {currents}
alter @{port}[acmag] = 0"""

TRAN_DRIVE = """alter @{port}[sin] = [ {offset} {amplitude} {tone} ]
tran {step} {stop} 0 {step}
wrdata {name}.txt v(gin) v(drn) {currents}
destroy"""

FIXTURE_AC = """
vin P1 0 dc 0 ac 2
rsource P1 RFIN_BOARD 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
op
print i(vm1)
ac lin 9 2.40e9 2.48e9
wrdata {name}.txt v(p1) v(rfin_board) v(out,vss)
.endc
"""

FIXTURE_TWOTONE = """
vlow P1 P2 dc 0 sin(0 0 2.44e9)
vhigh P2 0 dc 0 sin(0 0 2.45e9)
rsource P1 RFIN_BOARD 50
.control
set wr_singlescale
set wr_vecnames
{levels}
.endc
"""

# Each level restarts from the operating point with a flat supply, because a second transient
# in the same run starts from a wrong operating point unless the circuit is reset.
LEVEL = """reset
alter @vdd[pwl] = [ 0 {vdd} 1 {vdd} ]
let emf = sqrt(8 * 50 * 1e-3 * 10^({level} / 10))
alter @vlow[sin] = [ 0 $&emf 2.44e9 ]
alter @vhigh[sin] = [ 0 {high} 2.45e9 ]
tran 5p {stop} {start}
wrdata {name}{level}.txt v(p1) v(out,vss)
destroy"""


def twotone_level(level, vdd):
    return LEVEL.format(level=level, vdd=vdd, high="$&emf", stop="300n", start="99n", name="twotone")


def compression_level(level, vdd):
    return LEVEL.format(level=level, vdd=vdd, high=0, stop="100n", start="74n", name="compression")

# records too long for sign-off, on the model alone
SWEEP_TWOTONE = tuple(range(-40, -10, 2))
SWEEP_COMPRESSION = tuple(range(-36, -2, 2))


def characterise_deck(header, netlist, vdd):
    ac = "\n".join(AC_DRIVE.format(port=f"v{name}", name=name, currents=PORT_CURRENTS)
                   for name in ("gin", "src", "drn", "out"))
    ac += "\n" + AC_DRIVE.format(port="vripple", name="vdd", currents="i(vsupr)")
    period = 1 / TONE
    step = f"{period / STEPS_PER_PERIOD:.6g}"
    stop = f"{PERIODS * period:.6g}"
    runs = []
    for port, offset, drives in (("vgin", 0, GIN_DRIVES + (GIN_LARGE,)), ("vdrn", vdd, DRN_DRIVES + (DRN_LARGE,))):
        for amplitude in drives:
            runs.append(TRAN_DRIVE.format(port=port, offset=offset, amplitude=amplitude, tone=TONE, step=step,
                                          stop=stop, name=f"{port[1:]}{amplitude:g}", currents=PORT_CURRENTS))
        runs.append(f"alter @{port}[sin] = [ {offset} 0 {TONE} ]")
    body = CHARACTERISE.format(vdd=vdd, tone=TONE, ac=ac, tran="\n".join(runs))
    return f"* ensil_rf characterised through its ports\n{header}\n.include {netlist}\n{body}\n.include {BIAS_CHECK}\n.end\n"


def operating_point(text):
    found = {}
    for key, name in (("id1", "i(vsrc)"), ("id3", "i(vsupr)"), ("ibc", "i(vibc)"), ("ibo", "i(vibo)"),
                      ("vibc", "v(ibc)"), ("vibo", "v(ibo)")):
        found[key] = printed(text, name)
    if min(found["ibc"], found["ibo"], found["vibc"], found["vibo"]) <= 0:
        raise MeasureError("a bias line carries no current at the operating point")
    return {"id1": found["id1"], "id3": found["id3"], "r_ibc": found["vibc"] / found["ibc"],
            "r_ibo": found["vibo"] / found["ibo"]}


def port_admittances(folder):
    """Y-parameters from the four ac runs; the current into a port is minus the current of its source."""
    names = PORT_CURRENTS.split()
    frequencies, measured = None, None
    for column, port in enumerate(("gin", "src", "drn", "out")):
        table = read_table(folder / f"y_{port}.txt", names)
        if frequencies is None:
            frequencies = table["scale"]
            measured = np.zeros((len(frequencies), 4, 4), dtype=complex)
        elif len(table["scale"]) != len(frequencies) or np.any(table["scale"] != frequencies):
            raise MeasureError(f"y_{port}.txt has other frequencies than y_gin.txt")
        for row, name in enumerate(names):
            measured[:, row, column] = -table[name]
    return frequencies, measured


def supply_admittance(folder):
    """Admittance into ensil_rf's VDD with every other port held, from the ripple source's run."""
    table = read_table(folder / "y_vdd.txt", ["i(vsupr)"])
    return table["scale"], table["i(vsupr)"]


def harmonics(path, drive, port):
    """Phasors of the drive voltage and of the current into one port at the tone and its second
    and third harmonic, over the whole periods that end the run."""
    table = read_table(path, ["v(gin)", "v(drn)"] + PORT_CURRENTS.split())
    time = table["scale"]
    voltage = modelfit.tone_phasors(time, table[f"v({drive})"].real, TONE, PERIODS - 2)
    current = modelfit.tone_phasors(time, -table[f"i(v{port})"].real, TONE, PERIODS - 2)
    return voltage[0], current


def fixture_deck(header, includes, name, body, osdi=None):
    lines = [f"* ENSIL in the LNA fixture, {name}", header]
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f".include {path}" for path in [*includes, FIXTURE]]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def model_card(parameters, target):
    lines = [".model ensil_rf_fit ensil_rf_va"]
    lines += [f"+ {name}={value:.8g}" for name, value in parameters.items()]
    lines += [".subckt ensil_rf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT",
              "nmodel VDD VSS IBC IBO GIN SRC DRN OUT ensil_rf_fit", ".ends ensil_rf"]
    target.write_text("\n".join(lines) + "\n")
    return target


def compile_model(folder):
    target = folder / "ensil_rf.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise MeasureError("openvaf did not compile the model (see openvaf.log)")
    return target


def gain_error_db(model, transistors):
    return abs(model - transistors)


def level_intercepts(levels):
    """Input intercept at each level from its own fundamental and third-order products, the lower
    of the two sides."""
    found = []
    for level in levels:
        lower = level["pin_dbm"] + (level["low"] - level["lower_third"]) / 2
        upper = level["pin_dbm"] + (level["high"] - level["upper_third"]) / 2
        found.append((level["pin_dbm"], min(lower, upper), lower, upper))
    return found


def sweeps(folder, header, includes, osdi, vdd):
    """Two-tone and compression sweeps over input level on the model, written to sweeps.txt."""
    body = "\n".join(twotone_level(level, vdd) for level in SWEEP_TWOTONE)
    run(folder, "sweep_twotone", fixture_deck(header, includes, "two-tone sweep", FIXTURE_TWOTONE.format(levels=body), osdi))
    body = "\n".join(compression_level(level, vdd) for level in SWEEP_COMPRESSION)
    run(folder, "sweep_compression", fixture_deck(header, includes, "compression sweep",
                                                  FIXTURE_TWOTONE.format(levels=body), osdi))
    levels = twotone_levels([folder / f"twotone{level}.txt" for level in SWEEP_TWOTONE])
    compression = compression_figures([folder / f"compression{level}.txt" for level in SWEEP_COMPRESSION])
    lines = ["pin_dbm iip3_dbm iip3_lower_dbm iip3_upper_dbm fundamental_dbv lower_third_dbv upper_third_dbv"]
    for level, (pin, worst, lower, upper) in zip(levels, level_intercepts(levels)):
        lines.append(f"{pin:.2f} {worst:.3f} {lower:.3f} {upper:.3f} {level['low']:.3f} {level['lower_third']:.3f} "
                     f"{level['upper_third']:.3f}")
    (folder / "sweeps.txt").write_text("\n".join(lines) + "\n")
    return compression, level_intercepts(levels)


def characterise(folder, header, netlist, vdd):
    text = run(folder, "characterise", characterise_deck(header, netlist, vdd))
    parameters = operating_point(text)
    frequencies, measured = port_admittances(folder)
    linear, error = modelfit.fit_linear(frequencies, measured)
    parameters.update(linear)
    parameters.update(modelfit.fit_supply(parameters, *supply_admittance(folder)))

    drives = {"gin": [], "drn": []}
    for amplitude in GIN_DRIVES:
        drives["gin"].append(harmonics(folder / f"gin{amplitude:g}.txt", "gin", "drn"))
    for amplitude in DRN_DRIVES:
        drives["drn"].append(harmonics(folder / f"drn{amplitude:g}.txt", "drn", "out"))
    first = modelfit.stage_terms(parameters, "m1", drives["gin"], TONE)
    second = modelfit.stage_terms(parameters, "m3", drives["drn"], TONE)
    parameters.update(gm1_2=first["a2"], gm1_3=first["a3"], gm3_2=second["a2"], gm3_3=second["a3"])

    # swing limits from a drive that compresses each stage
    large = {"gin": harmonics(folder / f"gin{GIN_LARGE:g}.txt", "gin", "drn"),
             "drn": harmonics(folder / f"drn{DRN_LARGE:g}.txt", "drn", "out")}
    first["limit"], first["limit_at_end"] = modelfit.stage_limit(parameters, "m1", drives["gin"][0], large["gin"], TONE)
    second["limit"], second["limit_at_end"] = modelfit.stage_limit(parameters, "m3", drives["drn"][0], large["drn"], TONE)
    parameters.update(lim1=first["limit"], lim3=second["limit"])
    return parameters, error, first, second


def main(argv=None):
    long_records = "--sweeps" in (sys.argv[1:] if argv is None else argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        parameters, error, first, second = characterise(folder, header, netlist, vdd)
        osdi = compile_model(folder)
        card = model_card(parameters, folder / "ensil_rf_model.spice")
        model_includes = [card, MODEL_AMPLIFIER]

        run(folder, "transistors_ac", fixture_deck(header, [netlist, AMPLIFIER], "transistors",
                                                   FIXTURE_AC.format(name="transistors_ac")))
        run(folder, "model_ac", fixture_deck(header, model_includes, "model", FIXTURE_AC.format(name="model_ac"), osdi))
        transistors = ac_figures(folder / "transistors_ac.txt")
        model = ac_figures(folder / "model_ac.txt")

        levels = "\n".join(twotone_level(level, vdd) for level in TWOTONE_LEVELS)
        run(folder, "model_twotone", fixture_deck(header, model_includes, "model two-tone",
                                                  FIXTURE_TWOTONE.format(levels=levels), osdi))
        twotone = twotone_figures([folder / f"twotone{level}.txt" for level in TWOTONE_LEVELS])
        if long_records:
            compression, intercepts = sweeps(folder, header, model_includes, osdi, vdd)
    except (MeasureError, modelfit.FitError, KeyError, ValueError) as error:
        print(f"model: error: {error}")
        return 1

    print(f"fit_error_pct = {100 * error:.4g}")
    for name in ("gm1", "gm3", "gm1_2", "gm1_3", "gm3_2", "gm3_3", "c_in", "c_gs", "c_tank", "g_tank", "c_c", "c_o",
                 "c_dd", "c_dr", "r_dr", "g_dd"):
        print(f"{name} = {parameters[name]:.5g}")
    print(f"m1_fifth_share_pct = {first['fifth_share_pct']:.4g}")
    print(f"m3_fifth_share_pct = {second['fifth_share_pct']:.4g}")
    print(f"lim1_v = {first['limit']:.4g}")
    print(f"lim3_v = {second['limit']:.4g}")
    print(f"limits_at_search_end = {int(first['limit_at_end']) + int(second['limit_at_end'])}")
    print(f"transistor_gain_db = {transistors['gain_db']:.5g}")
    print(f"gain_db = {model['gain_db']:.5g}")
    print(f"gain_error_db = {gain_error_db(model['gain_db'], transistors['gain_db']):.4g}")
    print(f"s11_db = {model['s11_db']:.4g}")
    print(f"iip3_dbm = {twotone['iip3_dbm']:.4g}")
    print(f"twotone_gain_db = {twotone['gain_db']:.5g}")
    if long_records:
        print(f"p1db_dbm = {compression['p1db_dbm']:.4g}")
        print(f"out_p1db_mv = {compression['out_p1db_mv']:.4g}")
        print(f"compression_gain_db = {compression['gain_db']:.5g}")
        print(f"iip3_sweep_min_dbm = {min(worst for _, worst, _, _ in intercepts):.4g}")
        print(f"iip3_sweep_max_dbm = {max(worst for _, worst, _, _ in intercepts):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
