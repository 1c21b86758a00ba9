# xschem leaf cells

Each leaf cell (ensil_iref, ensil_bias, ensil_core, ensil_out) is described by a table in xschem/cells/NAME.toml. xschem/draw.py reads the table and writes xschem/NAME.sch and xschem/NAME.sym, and xschem/netlist.sh turns the schematic into build/xschem/NAME.spice with xschem itself. The schematics and symbols are committed, and both carry a line saying that draw.py generated them from the table. They are never edited by hand.

```
make schematics      # draw.py on the four tables
make netlists        # netlist.sh for the four cells into build/xschem
```

## Tables

```toml
name = "ensil_iref"
ports = ["VDD", "VSS", "IBC", "IBO"]

[[device]]
name = "MN1"
symbol = "sg13_lv_nmos"
pins = { D = "NA", G = "NA", S = "VSS", B = "VSS" }
params = { w = "4u", l = "0.13u", ng = 4 }
count = 4
why = "narrow side, M1's density"
```

| Symbol | Pins | Params (default) |
|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | D G S B | w, l, ng (1) |
| rppd | P M body | w, l, b (0) |
| cap_cmim | c0 c1 | w, l |
| ptap1, ntap1 | P M | w, l |

The port list sets the subcircuit's port order. A device with count N becomes N instances named NAME_1 to NAME_N, because copies made with m share one mismatch draw. No m is accepted in a table. The why text is printed above the device in the schematic.

draw.py stops with a one-line error and exit status 1 on an unknown key or symbol, a missing pin or parameter, a name that is not a legal SPICE name, two nets or instances whose names differ in case only (ngspice folds case), a net named gnd (ngspice ties it to global ground inside any subcircuit), a cell name that differs from the file name, or a parameter that is not a positive SPICE number. It writes nothing when any table given to it is invalid. A port that is on no device is allowed, so that cells of one level keep a common port list, and draw.py prints a note for it.

## Drawing

Ports are placed as xschem's ipin, opin or iopin symbols, in table order and with sim_pinnumber set, which is what orders the ports of the netlisted subcircuit. The direction follows this rule:

| Port | Direction |
|---|---|
| name starting with VDD or VSS, or on a MOS bulk or rppd body | inout |
| on a MOS gate | in |
| on a MOS drain, and on no gate | out |
| any other (sources, passives only) | inout |

Devices are connected by lab_pin labels on every terminal, with no wires. The rppd body node is the symbol's body attribute. The symbol has supplies on top (VDD) and bottom (VSS), outputs on the right and the rest on the left, with one pin per port in table order.

## Netlists

netlist.sh runs `xschem -n -s -q -x -r` with xschem/xschemrc, which sources the kit's xschemrc and adds xschem/ to XSCHEM_LIBRARY_PATH. It creates $HOME/.xschem where missing and uses the in-memory undo buffer, so several runs can start together. It fails when xschem exits with an error, prints an error or a missing symbol, writes no netlist, or leaves a device marked IS MISSING.

The netlist carries real `.subckt` and `.ends` lines (xschem's top_is_subckt), so a hand-written deck can `.include` it. Setting TOP_IS_SUBCKT=0 gives xschem's default form with the top cell's lines commented out (`**.subckt`), which the sign-off reader restores to the same ports and devices. The tests check both forms.

Kit devices come out as their subcircuits, with the X prefix from the kit's symbols:

```
XMN1_1 OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRB NB VSS VSS rppd w=0.5u l=6u m=1 b=1
XCL OUT VSS cap_cmim w=10u l=10u m=1
```

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The kit's xschemrc fails to load (Tcl_AppInit error on xschem-drc), yet xschem exits 0 | The shell's PDK variable named another kit, and the kit's rc builds its paths from PDK | xschem/xschemrc sets PDK to ihp-sg13g2 before sourcing the kit's rc |
| A missing symbol gives exit status 0 and no message | xschem closes stderr when run from a pipe | netlist.sh passes -r to keep stderr, and also searches the netlist for IS MISSING |
| A deck that includes the netlist stops with "unknown subckt" | xschem comments out the top cell's .subckt and .ends by default | netlist.sh sets top_is_subckt |
| ptap1 and ntap1 netlist with an unevaluated R | their symbols compute R in Tcl, which reads no SPICE suffixes | draw.py writes their w and l as plain numbers |

## Checks

tests/test_schematics.py rebuilds every committed schematic and symbol from its table and compares them byte for byte, runs the garbled tables in tests/cases/schematics (each names its expected error on its first line), and netlists the test table tests/cases/schematics/probe_cell.toml. The netlist test compares every device line and the port order, places the symbol in a parent schematic to check its pin order, and runs an ngspice operating point with the kit's typical models (mos_tt, res_typ, cap_typ):

| Figure (probe_cell, tt, 27 C, schematic) | Simulated | Expected |
|---|---|---|
| rppd RB, w 0.5 um, l 6 um, b 1 | 6.60 kohm | 6.68 kohm from the kit symbol's formula, within 3% |
| cap_cmim CL, 10 um by 10 um | 151.6 fF | 151.6 fF |
| MN1_1 and MN1_2 drain current | 13.2 uA each | equal |
| supply current at 1.2 V | 73.9 uA | sum of the PMOS currents |
