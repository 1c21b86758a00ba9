# ENSIL

ENSIL is a 2.44 GHz low-noise amplifier for the receiver of an industrial wireless sensor transceiver, delivered as hard IP on IHP SG13G2. It takes a 50 ohm antenna-side input, drives a mixer input of 200 fF in parallel with 2 kohm, and runs from one 1.08 to 1.32 V supply between -40 and 125 C. It carries its own constant-gm current reference and bias distribution. The core is an inductively degenerated cascode, and a common-source stage drives the mixer. Three cells are drawn in Magic: ensil_iref (the reference), ensil_rf (bias, core and output stage, 112 pF of supply decoupling, every RF route and the coils' landing pads) and ensil_amp, which places the two and joins their bias lines and supplies. The coils stay outside the layout as their fitted models.

Every RF figure holds for the die in the package that the datasheet states: one bond wire of 1 nH and 0.1 ohm on each of RFIN, VDD and VSS, and two on VSSRF, the return of the source coil and of the RFIN diode to ground, which has its own wires and taps no substrate. Supplies run on straps sized for their worst-corner current at the kit's current-density limit with a factor of two in hand, which tools/supply_straps.py checks on each drawn cell.

The three spiral coils are not single-frequency pi models. They come from the project's own coil tool, spiral, which computes each coil from its drawn geometry with the distributed closed-form method of Krafesik and Dawson (an image spiral in the ground plane, and every mutual weighted by the phase lag between its segments), adds the silicon substrate, and fits a broadband subcircuit for ngspice. The coupling between the three coils at their placement on the die is in the model too, so input match and gain follow the drawn coils.

```
            ensil_coils (coil_lg, coil_ls, coil_ld and their mutuals)
 RFIN o---[ coil_lg ]---+ GIN                     VDD ---[ coil_ld ]---+ DRN
                        |                                              |
   +--------------------+----------------------------------------------+------------------+
   | ensil_rf           |                                              |                  |
   |     +--------------+---------------------------+                  |  +------------+  |
   |     | ensil_core   Cin, Cex, M1, M2, Ctr, Rq   +------------------+--+ ensil_out  +--+---o OUT
   |     +----+---------+-------------+-------------+                     | Cc, M3, RL |  |
   |          | VC      | SRC         | VG                                +-----+------+  |
   |     +----+---------+-------------+---+                                     |         |
   |     | ensil_bias  replica, Rf Cf, Rg |                                     |         |
   |     +----------------+---------------+                                     |         |
   +----------------------+-----------------------------------------------------+---------+
                          | IBC         | SRC                                   | IBO
                          |         [ coil_ls ]                                 |
                          |           VSSRF                                     |
                       +--+-----------------------------------------------------+--+
                       | ensil_iref  constant-gm beta multiplier with start-up       |
                       +-------------------------------------------------------------+
```

## Results

Every figure in the first table comes from `signoff run signoff/ensil.toml` as .ci/run ran it on a clean clone on 2026-12-26 (commit 20cdba1), with ensil_iref and ensil_rf as their extracted layouts (Magic, capacitance only), the two bias straps of ensil_amp as estimated 15 fF loads, the coils as their fitted models, and the die in the package of the datasheet. The model rows compare the Verilog-A model of ensil_rf, fitted in the same run at the same corner, with those extracted transistors. Every row is met at every corner but supply_rejection, which is listed in signoff/pending, so the run ended SIGNOFF OPEN; the four planted faults of the configuration are caught. Rows with samples give the lowest and highest of their 30 fixed-seed samples. .ci/run took 39 min 10 s on 8 cores from an empty build folder, with the machine to itself.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| function_tt (dB) | at least 10 | 19.79 |  |  |  |  |
| function (dB) | at least 10 | 19.79 | 17.21 | 16.77 | 20.96 | 20.28 |
| noise_figure (dB) | at most 5 | 2.294 | 2.118 | 3.458 | 1.68 | 2.693 |
| noise_figure_stretch (dB), stretch | at most 3.5 | 2.294 |  |  |  |  |
| gain (dB) | at least 10 | 20.6 | 19.49 | 18.27 | 21.28 | 20.58 |
| input_match (dB) | at most -8 | -14.93 | -13.49 | -14.99 | -14.79 | -15.08 |
| stability | at least 1 | 1.051 | 1.051 | 1.051 | 1.051 | 1.051 |
| gm_corners (%) | -20 to 20 | 0 | -11.16 | -12.51 | 11.55 | 8.565 |
| gm_mismatch (%) | -20 to 20 | -5.388 to 2.875 (30 samples, sigma 1.8) |  |  |  |  |
| startup (us) | at most 2 | 0.7029 | 0.8527 | 0.8102 | 0.6148 | 0.6077 |
| power (mW) | at most 10 | 6.312 |  |  |  |  |
| model_gain (dB) | at most 0.5 | 0.2592 | 0.1479 | 0.2732 | 0.2625 | 0.05796 |
| model_iip3_stretch (dBm), stretch | at least -12 | -5.211 | -6.18 | -8.766 | -7.748 | -5.488 |
| gm_mismatch_corners (%) | -20 to 20 |  |  | -16.66 to -10.31 (30 samples, sigma 1.3) | 5.264 to 14.91 (30 samples, sigma 2.1) |  |
| startup_release | at least 0.9 | 0.9997 | 0.9988 | 0.9994 | 0.9998 | 0.9999 |
| startup_mismatch (us) | at most 2 |  | 0.8478 to 0.8579 (30 samples, sigma 0.0023) |  |  |  |
| saturation_margin (mV) | at least 50 | 77.2 | 74.41 | 78.32 | 74.94 | 70.6 |
| supply_current (mA) | at most 8 | 5.26 | 3.706 | 4.994 | 5.706 | 7.254 |
| stability_band | at least 1.2 | 1.496 | 1.67 | 1.714 | 1.396 | 1.434 |
| supply_rejection (dB) | at most -15 | 4.666 | 3.61 | 2.738 | 5.048 | 4.552 |
| supply_impedance (ohm) | at most 20 | 13.09 | 12.95 | 13.21 | 13 | 13.38 |
| kick_open (dB) | at most -20 | -49.77 | -50.68 | -43.01 | -59.25 | -49.7 |
| kick_short (dB) | at most -20 | -60.51 | -56.96 | -59.65 | -63.04 | -64.96 |

The function rows fit the tone over 2.98 to 3.0 us after the start of the supply ramp. At that time M1's bias has not settled, and the time step is left to the simulator's error control, which damps the tone. The rows show that the amplifier works after a cold start but understate its gain, which the gain row gives. M1's bias settles through the gate filter more slowly than the reference, and its settling time is not characterised.

supply_rejection is the gain from the board's side of VDD to OUT at 2.44 GHz. Half of the board's ripple appears on the die's VSS, because the decoupling's current returns through the VSS bond wire, and the substrate under the input transistor and the cascode gate's decoupling are referred to VSS while the input is referred to the board's ground through VSSRF. No size of decoupling changes this, and the three attempts in doc/notes/supply-rejection.md leave it at -1.7 dB at best (tt, an edited netlist that returns CVC to VSSRF, not drawn).

Operating points and printed figures of the same run (extracted, in the package):

| Quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| M1 drain current at the operating point (mA, ac bench) | 2.559 | 1.878 | 2.480 | 2.740 | 3.491 |
| Vds of M1 and of the replica (V, gm bench) | 0.276, 0.247 | 0.228, 0.213 | 0.294, 0.267 | 0.265, 0.234 | 0.328, 0.280 |
| Power (mW, power bench) | 6.31 | 4.00 | 5.39 | 7.53 | 9.57 |
| Die's supply impedance at 2.44 GHz, every wire 30% longer (ohm) | 1.22 | 1.25 | 1.28 | 1.18 | 1.20 |
| Leakage of the decoupling (uA, its schematic alone) | 0.74 | 0.12 | 0.23 | 2.02 | 4.77 |

The whole amplifier on its own extracted layout (`signoff run signoff/ensil_amp.toml`, same CI run) gives the same figures: gain 20.60, 19.49, 18.27, 21.27 and 20.58 dB and smallest mu 1.051 at tt, ss_cold, ss_hot, ff_cold and ff_hot. DRC finds no violation in ensil_iref, ensil_rf or ensil_amp, and LVS matches all three. With every bond wire 30% longer or shorter at tt, gain stays within 20.36 to 20.98 dB, S11 at -13.6 dB or better and NF at 2.36 dB or less (doc/notes/bond-wire-spread.md, extracted). With the supply straps' resistance in place, M1's current moves by 0.49 to 0.70% over the five corners (doc/notes/decoupling.md, schematic cells).

Linearity was recorded before the package: from the Verilog-A model at the five corners (`make model-sweeps` in doc/model.md) and from the transistors at tt, input P1dB -15.3 dBm on the schematic and IIP3 -6.28 dBm from the two-tone record on the extracted cells, against -5.86 dBm on the model (`make model-check`, doc/model.md). In the package, model_iip3_stretch above gives -8.77 to -5.21 dBm on the model, and the transistors' records have not been made again. The crossings of the specification's ranges (doc/crossings.md, extracted) were run on the amplifier before the package, and have not been run again.

![Gain and S11 at the five corners](doc/datasheet/gain_s11.png)

The curves are the ac bench of the same run at the five corners (extracted, in the package), drawn by tools/datasheet.py. The smallest mu lies at 1 MHz at every corner, where the mixer's 2 kohm sets it, and the smaller of mu and mu' where the amplifier has gain is 1.396 or more.

## Model

model/ensil_rf.va is a Verilog-A model of ensil_rf, compiled with OpenVAF (OpenVAF-reloaded, which .ci/run requires on the PATH) and loaded into ngspice with `pre_osdi`. It stands in for ensil_rf between the same pins, so the coils' models, the ESD pair and the mixer load around it are those of the transistor benches. Its equations describe M1 and M3 with their second- and third-order terms and their swing limits, the cascode, the capacitances, the DRN tank with its loss, the gate-bias feeds and the port capacitances of the extracted cell. The model bench (benches/model.py) fits every parameter at each corner to port runs of the extracted ensil_iref and ensil_rf (Y-parameters from 1 MHz to 10 GHz, and drives at 2.44 GHz on GIN and on DRN at three small levels and one that compresses each stage), compiles the module, and runs the transistors and the model in the same LNA fixture. doc/model.md gives the equations, the extraction and the figures. `make model-sweeps` runs compression and two-tone sweeps on the model at the five corners, and `make model-check` compares the model's two-tone intercept with the transistors' at tt.

## Layout

| Cell | Size (um) | Picture | Notes |
|---|---|---|---|
| ensil_iref | 200 x 148.4 | [doc/ensil_iref_layout.png](doc/ensil_iref_layout.png) | [doc/notes/layout-ensil-iref.md](doc/notes/layout-ensil-iref.md) |
| ensil_rf | 200 x 255 | [doc/ensil_rf_layout.png](doc/ensil_rf_layout.png) | [doc/notes/layout-ensil-rf.md](doc/notes/layout-ensil-rf.md), [doc/notes/decoupling.md](doc/notes/decoupling.md) |
| ensil_amp | 200 x 423.4 | [doc/ensil_amp_layout.png](doc/ensil_amp_layout.png) | ensil_rf at (0, 0), ensil_iref 20 um above it at (0, 275), four TopMetal2 straps (VSS, IBC, IBO, VDD) |

`make layout` builds the three GDS files from layout/*.tcl. tools/supply_straps.py finds the narrowest cut of VDD and VSS from each pin to each device group of layout/supply_groups.toml and holds it to twice the group's current at ff_hot at the kit's DC current-density limits (tests/test_supply_straps.py, doc/notes/supply-straps.md), and layout/strap_operating_point.toml runs the amplifier with the straps' resistance in place (doc/notes/supply-strap-resistance.md). signoff checks each with the kit's KLayout DRC deck, LVS against its schematic and a capacitance-only extraction. signoff/ensil.toml lists ensil_iref and ensil_rf with their layouts, so every row above runs on their extracted netlists. signoff/ensil_iref.toml, signoff/ensil_rf.toml and signoff/ensil_amp.toml hold each drawn cell on its own, and ensil_amp's holds the gain and stability rows on the extracted whole amplifier with the coils' models.

Runs outside CI are recorded in doc/crossings.md (every row at the crossings of the specification's ranges, `make crossings`) and doc/linearity.md (two-tone IIP3 and input P1dB, `make twotone` and `make compression`). The leaf schematics are drawn in doc/schematics/.

## Using it

Two commands serve a fresh machine with the IHP SG13G2 kit under $PDK_ROOT and ngspice, xschem, Magic, OpenVAF and signoff installed. The first builds the coils, the netlists and the layout and runs the whole amplifier on the extracted transistors at the typical corner (the tone after a cold start). The second installs the Python packages, builds everything and runs the tests and the sign-off of every configuration.

```
make lna
.ci/run
```

`make test` runs the tests alone (pytest: the coil tool, the arithmetic of the benches, the schematics and the drawn GDS). `make signoff` runs the sign-off of signoff/ensil.toml alone.

The project needs `signoff`, the sign-off tool of this design flow, which checks each layout, simulates every bench at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending, which CI prints. Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and klayout is needed, and .ci/run installs them.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate |
| VSSRF | ground | return of the source coil and of the RFIN diode to ground, on two bond wires of its own |
| RFIN | input | from the 50 ohm antenna side, through the pad with its 2 kV ESD pair |
| OUT | output | to the mixer input, 200 fF in parallel with 2 kohm, AC coupled |

## Sources

| Path | Contents |
|---|---|
| xschem/*.sch, xschem/*.sym | the four leaf schematics, drawn as circuits with the reason for each size beside the device |
| spice/ | hand-written upper levels ensil_rf, ensil_amp and ensil_lna |
| layout/ | one Magic script for each drawn cell, and the script that runs them |
| spiral/, coils/ | the coil tool and the coil and placement files |
| model/ | the Verilog-A model of ensil_rf |
| benches/ | ngspice testbenches, the package model and the LNA fixture that places the die in it, the gm and model command benches, the model's fitting code and the measurement scripts |
| signoff/ | sign-off configurations, the specification's limits and the list of open items |
| tools/ | the crossing runs, the layout rule measurement, the supply strap check and its operating point, EXTBlock for rppd, the model check, the datasheet and the pictures |
| doc/ | datasheet, model and coil tool references, design review, design notes, crossings, linearity, pictures |
| tests/ | pytest suites, test inputs in tests/cases and planted faults in tests/faults |

The leaf cells are sized as follows. ensil_iref is a constant-gm beta multiplier of unit groups of M1 (sg13_lv_nmos, w = 4 um, l = 0.13 um, ng = 4) that feeds about 640 uA into IBC at tt (doc/notes/iref-design.md). ensil_bias carries a self-biased cascode replica of a quarter of M1 and M2, so the core's M1 and the replica see the same drain voltage at every supply (doc/notes/cascode-gate-bias.md). M1 is 64 and M2 128 unit groups at about 2.6 mA. The output stage M3 is ten unit groups at about 1.2 mA with a 134 ohm rppd load.

## Faults

| Fault | Planted in | Caught by |
|---|---|---|
| tests/faults/startup_pullup_w_l_swapped.patch | ensil_iref, schematic and layout | the power row (the start-up injector stays on) |
| tests/faults/startup_injector_on_pair_gate.patch | ensil_iref, schematic and layout | the startup_release row |
| tests/faults/cin_one_unit.patch | ensil_rf, schematic and layout: CIN as one unit of four | the input_match row; the model bench's gain_db and s11_db move with it (21.35 to 19.04 dB and -17.43 to -4.57 dB at tt) |
| tests/faults/ibo_strap_offset.patch | ensil_amp's layout | LVS of signoff/ensil_amp.toml |
| tests/faults/decoupling_removed.patch | ensil_rf, schematic and layout: the 112 pF of PMOS decoupling left out | the supply_impedance row (47.2 ohm at tt, extracted, doc/notes/decoupling.md) |
| tests/faults/iref_strap_tie_width.patch | ensil_iref's layout: its lower VSS line 0.3 um wide instead of 1 um | tools/supply_straps.py on ensil_iref (signoff/ensil_iref.toml) |

## Open items

signoff/pending lists what is not met or not built, and CI prints it. It holds one unmet row and two tool items.

- supply_rejection of signoff/ensil.toml is not met at any corner (+2.74 to +5.05 dB against at most -15 dB), for the reason given under Results. Three attempts are recorded in doc/notes/supply-rejection.md, and signoff/ensil.toml therefore ends SIGNOFF OPEN.
- The rows lu_b and wide_space of the three cell configurations stand open because signoff runs the rules bench at every corner and takes no figure from a command that reads the GDS rather than the extracted netlist, so tests/test_layout_drawn.py holds each drawn GDS to LU.b (at most 20 um) and to no wide-line space error. For that reason the three cell configurations end SIGNOFF OPEN.

`signoff run --release` was last tried on 2026-12-25, before the package, and has not been tried since. With supply_rejection open, signoff/ensil.toml cannot pass the release bars.

Outside CI, the compression run at ss_cold on the transistors has not been made, and the transistors' compression has been run again only at tt on the schematic (doc/model.md). The model compresses 3.3 dB later than the transistors at tt (input P1dB -12.0 against -15.3 dBm), because it has no triode region for M3 (doc/notes/model-large-signal.md).
