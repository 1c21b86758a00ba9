# xschem leaf cells

Each leaf cell (ensil_iref, ensil_bias, ensil_core, ensil_out) is an xschem schematic, xschem/NAME.sch, with its symbol xschem/NAME.sym. Both are drawn and edited in xschem and are the source of the cell. xschem/netlist.sh turns a schematic into build/xschem/NAME.spice with xschem itself.

```
make netlists        # netlist.sh for the four cells into build/xschem
```

## Drawing

A leaf is drawn as a circuit: the supply rail at the top and ground at the bottom, signal from left to right, each stack vertical with its cascode above, and wires between the devices. Labels stand only on ports and on the few long connections, such as a bias line between far sections. Net names are whole words. A short text beside each device gives the reason for its size.

Unit groups are vectored instances, for example `name=MNB[15:0]` on one sg13_lv_nmos symbol, which xschem netlists as XMNB[15] to XMNB[0] with the same nets. Each unit keeps its own mismatch draw, where copies made with m share one. No m other than 1 is used. ngspice's @-syntax cannot address a bracketed instance name, so benches read currents through named nets or 0 V sources, and device parameters through probes outside the IP (benches/margins.sp).

Ports are xschem's ipin, opin or iopin symbols with sim_pinnumber set, which orders the ports of the netlisted subcircuit. The port order must equal the symbol's and the instance lines of spice/ensil_rf.spice and spice/ensil_amp.spice.

## Netlists

netlist.sh runs `xschem -n -s -q -x -r` with xschem/xschemrc, which sets PDK to ihp-sg13g2, sources the kit's xschemrc and adds xschem/ to XSCHEM_LIBRARY_PATH. It creates $HOME/.xschem where missing and uses the in-memory undo buffer, so several runs can start together. It fails when xschem exits with an error, prints an error or a missing symbol, writes no netlist, or leaves a device marked IS MISSING.

The netlist carries real `.subckt` and `.ends` lines (xschem's top_is_subckt), so a hand-written deck can `.include` it. Setting TOP_IS_SUBCKT=0 gives xschem's default form with the top cell's lines commented out (`**.subckt`), which the sign-off reader restores to the same ports and devices.

Kit devices come out as their subcircuits, with the X prefix from the kit's symbols:

```
XMN1[1] OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XRB NB VSS VSS rppd w=0.5u l=6u m=1 b=1
XCL OUT VSS cap_cmim w=10u l=10u m=1
```

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| The kit's xschemrc fails to load (Tcl_AppInit error on xschem-drc), yet xschem exits 0 | The shell's PDK variable named another kit, and the kit's rc builds its paths from PDK | xschem/xschemrc sets PDK to ihp-sg13g2 before sourcing the kit's rc |
| A missing symbol gives exit status 0 and no message | xschem closes stderr when run from a pipe | netlist.sh passes -r to keep stderr, and also searches the netlist for IS MISSING |
| A deck that includes the netlist stops with "unknown subckt" | xschem comments out the top cell's .subckt and .ends by default | netlist.sh sets top_is_subckt |
| Rendering a leaf prints "invalid command name" for a vectored MOS | the kit symbol's fet_drc hook evaluates the instance name in Tcl, where brackets are command substitution | none needed, the netlist is not affected |

## Checks

tests/test_schematics.py netlists the drawn test cell tests/cases/schematics/probe_cell.sch (a PMOS mirror load on a vectored NMOS pair MN1[1:0], an rppd, a cap_cmim and a substrate tie) and compares every device line and the port order, both with top_is_subckt and in xschem's default form. It places the cell's symbol in a parent schematic to check its pin order, and runs an ngspice operating point with the kit's typical models: the load's current must be twice that of one unit biased as the pair is, rppd w 0.5 um, l 6 um with one bend must read 6.68 kohm within 3%, and the 10 um by 10 um cap_cmim 151.6 fF within 1%. For each leaf it checks that the schematic has wires, that its ports follow its symbol and that every m is 1.
