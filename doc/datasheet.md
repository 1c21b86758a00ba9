# ENSIL datasheet

ENSIL is a 2.44 GHz low-noise amplifier for the receiver of an industrial wireless sensor transceiver, delivered as hard IP on IHP SG13G2. It takes a 50 ohm antenna-side input and drives a mixer input of 200 fF in parallel with 2 kohm from one 1.08 to 1.32 V supply, between -40 and 125 C. The core is an inductively degenerated cascode, a common-source stage drives the mixer, and a constant-gm current reference with start-up biases both. The gate, source and drain coils are not part of the layout. They are described by broadband subcircuits that the project's coil tool (spiral) computes from their drawn geometry, including their mutual inductances at their placement on the die.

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

The IP is delivered at two levels. ensil_amp is the drawn cell (ensil_rf at (0, 0) and ensil_iref at (0, 275) um, 200 x 423.4 um), with the three coils to be placed beside it as coils/placement.toml gives. ensil_lna is ensil_amp with the coils' combined model (ensil_coils) and is the IP as the receiver sees it.

## Pins

ensil_amp:

| Pin | Direction | Description | DC level |
|---|---|---|---|
| VDD | supply | positive supply, also the P1 end of coil_ld | 1.08 to 1.32 V |
| VSS | supply | ground and substrate, also the substrate tie of every coil | 0 V |
| VSSRF | ground | return of coil_ls (its P2 end) and of the RFIN diode to ground, bonded on its own; it taps no substrate | 0 V |
| GIN | input | gate input of the core through CIN (four 20 x 20 um cap_cmim), to the P2 end of coil_lg | 0 V, held by the source through coil_lg |
| SRC | inout | source of M1, to the P1 end of coil_ls, which returns M1's current to VSSRF | 0.9 to 2.3 mV (1.4 mV at tt) |
| DRN | inout | drain of the cascode, to the P2 end of coil_ld, which feeds it from VDD | VDD less 1.7 to 4.9 mV (2.9 mV at tt) |
| OUT | output | drain of M3 through the coupling capacitors CO (four 17.5 x 17.5 um cap_cmim), to the mixer input | set by the load, 0 V into the 2 kohm of the testbenches |

ensil_lna:

| Pin | Direction | Description | DC level |
|---|---|---|---|
| VDD | supply | positive supply | 1.08 to 1.32 V |
| VSS | supply | ground and substrate | 0 V |
| VSSRF | ground | return of the input's degeneration and of the RFIN diode to ground, on two bond wires of its own | 0 V |
| RFIN | input | RF input from the 50 ohm antenna side, through the pad with its 2 kV ESD pair (diodevdd_2kv and diodevss_2kv) | 0 V, held by the source |
| OUT | output | RF output to the mixer input (200 fF in parallel with 2 kohm), AC coupled | set by the load, 0 V into the 2 kohm of the testbenches |

GIN and OUT have no DC path inside the IP, because CIN and the coupling capacitors block it. SRC differs from the board's ground by the DC drop of coil_ls and the VSSRF wires, and DRN from the die's VDD by that of coil_ld, under M1's current (1.9 to 3.5 mA over the corners). The die's VSS sits 0.20 to 0.38 mV above the board's ground. The DC levels come from an operating point of the ac bench's deck as signoff wrote it for each corner in the run named under Electrical characteristics (extracted), run again in ngspice with `op` alone.

## Package

Every figure in this datasheet holds for the die bonded as below, and every RF testbench places it in this package (benches/package.spice). The 50 ohm source and its return sit on the board's ground. OUT and the mixer load are referred to the die's VSS, because the mixer sits on the same die.

| Pin | Bond wires | Inductance | Resistance |
|---|---|---|---|
| RFIN | one | 1 nH | 0.1 ohm |
| VDD | one | 1 nH | 0.1 ohm |
| VSS | one | 1 nH | 0.1 ohm |
| VSSRF | two in parallel | 0.5 nH | 0.05 ohm |

The RFIN and VSSRF wires are part of the input match, and coil_lg and coil_ls are sized with them in series, so another package needs the two coils sized again. The rows hold at tt with every wire 30% longer or 30% shorter ([notes/bond-wire-spread.md](notes/bond-wire-spread.md)). RFIN and VSSRF must not be bonded on neighbouring pads, because 0.3 nH of mutual inductance between their wires takes about 11 ohm off the real part of the input impedance.

coil_ls and the RFIN diode to ground return on VSSRF, which has its own wires and taps no substrate, so that no supply or output current flows through the input's degeneration. With one ground wire shared by the input and the output stage, the amplifier oscillates near 2.5 GHz. The die carries 112 pF of decoupling between VDD and VSS as thin-oxide PMOS capacitors with the gate on VSS: 48 pF plain, which holds the die's supply near 1.2 ohm at 2.44 GHz, and 64 pF through 5 ohm of rppd, which damps the resonance of the decoupling with the VDD and VSS wires near 0.3 GHz.

Half of any ripple on the board's side of VDD appears on the die's VSS, because the decoupling's current returns through the VSS wire. The substrate under the input transistor and the cascode gate's decoupling are referred to VSS, while the input is referred to the board's ground, so at 2.44 GHz the ripple reaches OUT with a gain of +2.7 to +5.0 dB over the corners (supply_rejection below, unmet against its -15 dB). The board must keep VDD free of 2.4 GHz ripple to the level that the receiver needs.

## Ratings

### Absolute maximum ratings

The kit gives no absolute maximum ratings for the sg13_lv devices, and none has been characterised for ENSIL. The SG13G2 Process Specification (Rev. 1.2) gives only the figures below that bear on them, and its section 1 (General Information) names the thin gate oxide as the oxide for 1.2 V logic. None of them is a rating.

| Quantity | Figure | Source |
|---|---|---|
| gate-source voltage of sg13_lv NMOS and PMOS | the process control parameters are stated for VGS up to 1.65 V at 125 C | SG13G2 Process Specification, sections 2.1 (NMOS) and 2.2 (PMOS) |
| drain-source breakdown, sg13_lv NMOS, 10 x 0.13 um | 2.0 V minimum, 2.7 V target (BVDSSN013) | section 2.1 (NMOS) |
| drain-source breakdown, sg13_lv PMOS, 10 x 0.13 um | -2.9 V target, -2.2 V maximum (BVDSSP013) | section 2.2 (PMOS) |
| MIM capacitor breakdown | 15 V minimum, 23 V target (BVMIM) | section 2.12 (MIM Capacitor) |

No supply voltage above 1.32 V, no temperature outside -40 to 125 C and no RF input level has been simulated as a stress case. The ESD protection of RFIN belongs to the pad ring (the kit's diodevdd_2kv and diodevss_2kv, which every RF testbench places on RFIN) and is not part of the IP.

### Recommended operating conditions

These are the specification's ranges, and every figure in this datasheet lies inside them.

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 125 | C |
| source impedance at RFIN | | 50 | | ohm |
| load at OUT | | 200 fF in parallel with 2 kohm | | |
| supply ramp from zero to VDD | | 1 | | us |

The five corners of the sign-off pair the process corner with the supply, temperature and passives as follows.

| Corner | MOS | VDD (V) | Temperature (C) | Resistors, capacitors | TopMetal2, TopMetal1 sheet resistance (ohm per square) |
|---|---|---|---|---|---|
| tt | typical | 1.2 | 27 | typical | 0.011, 0.018 |
| ss_cold | slow | 1.08 | -40 | worst case | 0.0145, 0.021 |
| ss_hot | slow | 1.08 | 125 | worst case | 0.0145, 0.021 |
| ff_cold | fast | 1.32 | -40 | best case | 0.0075, 0.015 |
| ff_hot | fast | 1.32 | 125 | best case | 0.0075, 0.015 |

## Electrical characteristics

The table is written by tools/datasheet.py from the report of one sign-off run (`make datasheet`, which reads build/signoff/ensil unless DATASHEET_RUN names another run folder). Min and max are taken over the five corners, or over the samples for a row with mismatch samples. Typ is the tt figure. Extracted means ensil_iref and ensil_rf as their extracted layouts (Magic, capacitance only) with the coils' fitted models, in the package stated above, and model means the Verilog-A model of ensil_rf in the same fixture. The supply_rejection row is not met, and signoff/pending lists it (see Package).

<!-- begin electrical characteristics, generated by tools/datasheet.py (make datasheet) -->
From `signoff run signoff/ensil.toml` (signoff 1.6c), finished 2026-12-26, verdict OPEN, open on supply_rejection.

| Row | Quantity | Corners | Min | Typ (tt) | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| function_tt | Tone gain at 2.44 GHz after a 1 us supply ramp, transistors, typical corner | tt |  | 19.79 |  | dB | at least 10 | extracted |
| function | Tone gain at 2.44 GHz after a 1 us supply ramp, transistors, every corner | all five | 16.77 | 19.79 | 20.96 | dB | at least 10 | extracted |
| noise_figure | Noise figure at 2.44 GHz from a 50 ohm source at 290 K, coils included | all five | 1.68 | 2.294 | 3.458 | dB | at most 5 | extracted |
| noise_figure_stretch | Noise figure at 2.44 GHz, typical corner (stretch) | tt |  | 2.294 |  | dB | at most 3.5 (stretch) | extracted |
| gain | Voltage gain at 2.44 GHz from the source's available voltage to the output across 200 fF and 2 kohm | all five | 18.27 | 20.6 | 21.28 | dB | at least 10 | extracted |
| input_match | Largest S11 from 2.40 to 2.48 GHz | all five | -15.08 | -14.93 | -13.49 | dB | at most -8 | extracted |
| stability | Smallest Edwards-Sinsky stability factor mu from 0.1 to 20 GHz | all five | 1.051 | 1.051 | 1.051 |  | at least 1 | extracted |
| gm_corners | Core transconductance against its typical-corner value, untrimmed | all five | -12.51 | 0 | 11.55 | % | -20 to 20 | extracted |
| gm_mismatch | Core transconductance against its typical value, 30 fixed-seed mismatch samples, untrimmed | 30 samples at tt | -5.388 |  | 2.875 | % | -20 to 20 | extracted |
| startup | Reference current at 90% of its final value, counted from the start of a 1 us supply ramp from zero | all five | 0.6077 | 0.7029 | 0.8527 | us | at most 2 | extracted |
| power | Total power drawn from the supply, settled | tt |  | 6.312 |  | mW | at most 10 | extracted |
| model_gain | Model gain at 2.44 GHz against the extracted transistors at the same corner, absolute difference | all five | 0.05796 | 0.2592 | 0.2732 | dB | at most 0.5 | model |
| model_iip3_stretch | Input-referred third-order intercept on the model (stretch) | all five | -8.766 | -5.211 | -5.211 | dBm | at least -12 (stretch) | model |
| gm_mismatch_corners | Core transconductance against its typical value, 30 fixed-seed mismatch samples at ss_hot and at ff_cold, untrimmed | 30 samples at ss_hot and ff_cold | -16.66 |  | 14.91 | % | -20 to 20 | extracted |
| startup_release | Reference current 1 us after the loop is released from zero current with the supply already up, as a fraction of its settled value | all five | 0.9988 | 0.9997 | 0.9999 |  | at least 0.9 | extracted |
| startup_mismatch | Reference current at 90% of its final value after a 1 us supply ramp, 30 fixed-seed mismatch samples | 30 samples at ss_cold | 0.8478 |  | 0.8579 | us | at most 2 | extracted |
| saturation_margin | Smallest Vds less vdss over MR1, MR2, M1, M2, MD, M3, MPC and MPO, from the operating point | all five | 70.6 | 77.2 | 78.32 | mV | at least 50 | extracted |
| supply_current | Supply current drawn from the board, settled after a 1 us supply ramp, in the package | all five | 3.706 | 5.26 | 7.254 | mA | at most 8 | extracted |
| stability_band | Smallest of mu and mu' over the frequencies where the gain is above 0 dB, in the package | all five | 1.396 | 1.496 | 1.714 |  | at least 1.2 | extracted |
| supply_rejection | Gain from the board side of VDD to OUT across the load at 2.44 GHz, input quiet, in the package | all five | 2.738 | 4.666 | 5.048 | dB | at most -15 | extracted |
| supply_impedance | Largest impedance between the die's VDD and VSS from 1 MHz to 20 GHz, every bond wire 30% longer | all five | 12.95 | 13.09 | 13.38 | ohm | at most 20 | extracted |
| kick_open | Ring at OUT 20 ns after a 50 ps current kick into GIN against its first peak, RFIN open on the board | all five | -59.25 | -49.77 | -43.01 | dB | at most -20 | extracted |
| kick_short | Ring at OUT 20 ns after a 50 ps current kick into GIN against its first peak, RFIN shorted on the board | all five | -64.96 | -60.51 | -56.96 | dB | at most -20 | extracted |

Printed by the benches of the same run, at the five corners:

| Figure | Quantity | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| ac.id_m1_ma | M1 drain current at the operating point | 1.878 | 2.559 | 3.491 | mA | extracted |
| gm.gm_ms | Transconductance of M1 | 26.8 | 30.63 | 34.16 | mS | extracted |
| gm.vds_m1_v | Vds of M1 | 0.2282 | 0.2759 | 0.3277 | V | extracted |
| gm.vds_replica_v | Vds of the replica | 0.213 | 0.2471 | 0.2802 | V | extracted |
| function.vds_m3_v | Vds of M3 | 0.9153 | 1.055 | 1.188 | V | extracted |
| startup.iref_ua | Reference current into IBC, settled | 478.1 | 643.1 | 863.2 | uA | extracted |
| startup.ibc_headroom_v | VDD less the IBC voltage of the reference | 0.26 | 0.4148 | 0.586 | V | extracted |
| ac.s11_best_ghz | Frequency of the best input match | 2.39 | 2.44 | 2.5 | GHz | extracted |
| sp.mu_min_ghz | Frequency of the smallest mu | 0.001 | 0.001 | 0.001 | GHz | extracted |
| sp.mu_band_min_ghz | Frequency of the smallest mu or mu' where the gain is above 0 dB | 1.549 | 1.622 | 1.738 | GHz | extracted |
| supply_impedance.z_max_ghz | Frequency of the die's largest supply impedance, bond wires 30% longer | 0.2888 | 0.3024 | 0.3167 | GHz | extracted |
| supply_impedance.z_2g44_ohm | Die's supply impedance at 2.44 GHz, bond wires 30% longer | 1.178 | 1.222 | 1.275 | ohm | extracted |
| supply_impedance.decap_leak_ua | Leakage of the on-die decoupling | 0.1162 | 0.7394 | 4.77 | uA | extracted |
| function.out_mv | Output amplitude for a -40 dBm tone | 21.81 | 30.87 | 35.34 | mV | extracted |
<!-- end electrical characteristics -->

The function rows and function.out_mv fit the tone over 2.98 to 3.0 us after the start of the supply ramp. At that time M1's bias has not settled, and the time step is left to the simulator's error control, which damps the tone. These figures show that the amplifier works after a cold start but understate its gain, which the gain row gives. M1's bias settles through the gate filter more slowly than the reference, and its settling time is not characterised.

The stability row's smallest mu lies at 1 MHz, the start of the sp bench's sweep, where the mixer's 2 kohm sets it, and the sweep runs to 20 GHz. The decoupling's leakage is that of the schematic of ensil_decap, placed alone across the supply in the supply_impedance bench.

The rows of the Verilog-A model (model_gain and model_iip3_stretch) come from the model bench, which fits the model of ensil_rf at each corner to port runs of the extracted ensil_iref and ensil_rf and then runs the transistors and the model in the same LNA fixture. [model.md](model.md) gives the model's equations, its extraction and its figures at every corner.

## Curves

Every curve below comes from the run named above the table and is drawn by tools/datasheet.py, which names the source and the run in each title. The shaded band is 2.40 to 2.48 GHz.

![Gain and S11 at the five corners](datasheet/gain_s11.png)

Gain is the voltage gain from the source's available voltage to OUT across the mixer load, and S11 is taken at the board's side of the RFIN wire against 50 ohm (ac bench, extracted, in the package).

![Noise figure at the five corners](datasheet/noise_figure.png)

The noise bench runs .noise from 1 to 5 GHz (41 points) beside its row's run at 2.44 GHz (extracted). The noise figure is F = 1 + vn^2 / (4 k 290 K 50 ohm), with vn the input-referred noise of everything but the noiseless source resistor.

![Stability factor mu at the five corners](datasheet/stability.png)

mu is the Edwards-Sinsky factor from the two-port S-parameters with 50 ohm at RFIN_BOARD (the board's side of the RFIN wire) and across OUT and the die's VSS, 1 MHz to 20 GHz (sp bench, extracted, in the package).

![Start-up of the reference at the five corners](datasheet/startup.png)

The reference current into IBC after a 1 us supply ramp from zero (startup bench, extracted). t90 in the table is counted from the start of the ramp.

![L and Q of the three coils](datasheet/coils.png)

L and Q of each coil are seen into P1 with P2 grounded, at the typical corner and 27 C, computed by the coil tool from coils/*.toml (solid) and from the fitted subcircuit (dotted). The vertical line marks 2.44 GHz.

![Compression and two-tone products, model and transistors](datasheet/linearity.png)

This figure predates the package, the decoupling and the retuned coils: it was drawn from runs of 2026-12-25 and has not been made again. Compression (left) and the two-tone products (right, tones at 2.44 and 2.45 GHz) on the Verilog-A model at the five corners come from `make model-sweeps`, and the transistors' points at tt from the runs of [model.md](model.md) (two-tone on the extracted cells, compression on the schematic). Up to -26 dBm a tone the model's products are those of its fitted third-order terms. Above that the stages reach their swing limits, and the model compresses 3.3 dB later than the transistors at tt (input P1dB -12.0 against -15.3 dBm), because M3's drain leaves saturation in the LNA and the model does not describe that. At ss_hot M3's limit lies at the end of its search, so above -10 dBm the model's gain there rises again and means nothing. The transistors' two-tone intercept at tt is -6.28 dBm, and the model's -5.86 dBm. The figures are tabled in [model.md](model.md) and [linearity.md](linearity.md).

## Schematics and layout

The four leaf cells are xschem schematics, with the reason for each size written beside the device. The upper levels (ensil_rf, ensil_amp, ensil_lna) are SPICE under spice/.

| Cell | Schematic | Contents |
|---|---|---|
| ensil_iref | [schematics/ensil_iref.svg](schematics/ensil_iref.svg) | constant-gm beta multiplier with start-up, outputs IBC and IBO |
| ensil_bias | [schematics/ensil_bias.svg](schematics/ensil_bias.svg) | self-biased cascode replica, Rf Cf filter and Rg to M1's gate, cascode gate VC |
| ensil_core | [schematics/ensil_core.svg](schematics/ensil_core.svg) | CIN, CEX, M1 (64 unit groups), M2 (128), the DRN tank's CTR and RQ |
| ensil_out | [schematics/ensil_out.svg](schematics/ensil_out.svg) | CC, M3 (10 unit groups) mirrored from MD, RB, the rppd load RL, the output coupling capacitors |

| Cell | Size (um) | Layout |
|---|---|---|
| ensil_iref | 200 x 148.4 | [ensil_iref_layout.png](ensil_iref_layout.png) |
| ensil_rf | 200 x 255 | [ensil_rf_layout.png](ensil_rf_layout.png) |
| ensil_amp | 200 x 423.4 | [ensil_amp_layout.png](ensil_amp_layout.png) |

Every RF route and the landing pads of the three coils (TopMetal2) lie inside ensil_rf, at the edges where coils/placement.toml puts the coils. ensil_amp joins its two cells with four TopMetal2 straps (VSS, IBC, IBO, VDD). DRC (the kit's KLayout deck) and LVS of each cell are checked by its own configuration (signoff/ensil_iref.toml, signoff/ensil_rf.toml, signoff/ensil_amp.toml). The run behind this datasheet did not include them, and the README records their last result.

## Coil tool

The coils are computed by the Python package spiral, which follows the distributed closed-form method of Krafesik and Dawson with the substrate after Niknejad and Meyer. [coils.md](coils.md) describes the method, the fitted subcircuit and the ENSIL coils in full.

### Input

A coil is one TOML file, and its name without .toml becomes the subcircuit name. Lengths are in um.

| Key | Meaning |
|---|---|
| outer | outer size of the square spiral, edge to edge |
| width | line width |
| spacing | space between turns |
| turns | number of turns, a multiple of 0.25 and at least 1 |
| layer | TopMetal2 or TopMetal1 on sg13g2, metal on a dielectric stack |
| height | height of the coil above the ground plane (766 um for TopMetal2 above the backside) |
| stack.process | sg13g2 or dielectric |
| stack.shunt | sg13g2 only, TopMetal1 under the TopMetal2 turns (default false) |
| stack.resistivity | sg13g2 only, substrate resistivity in ohm cm (default 50) |
| stack.permittivity, stack.thickness, stack.conductivity | dielectric only, the substrate's relative permittivity, the metal thickness and its conductivity in S/m |

Every key without a default is required. A missing or unknown key, a value that is not a positive number, a width or spacing below the layer's rule, or turns that do not fit the outer size stop the tool with one line on stderr (`spiral: error: ...`) and nothing written. The placement file (coils/placement.toml) names the combined subcircuit and its ports and places each coil with its centre, rotation and winding, as listed in [coils.md](coils.md).

### Output

| Command | Files | Contents |
|---|---|---|
| `python3 -m spiral build coils/NAME.toml --out DIR` | DIR/NAME.spice | subcircuit NAME with ports P1 (outer end), P2 (inner end) and SUB, R, L and C only, its metal resistors scaled by the parameters rsh_tm2 and rsh_tm1 that the including deck must set, and a header with L, Q, self-resonance and the fit error |
| | DIR/NAME.s2p | Touchstone S-parameters of the computed pi model (50 ohm, SUB as reference) at 240 frequencies up to the larger of twice self-resonance and 20 GHz, typical metal at 27 C |
| `python3 -m spiral couple coils/placement.toml --out DIR` | DIR/ensil_coils.spice and each coil's files | the three fitted coils with K elements for their mutual inductances, as one subcircuit |
| `python3 -m spiral bench coils/NAME.toml` | none | the mean time of one sweep and fit |

`build` prints one line per coil with L, Q and R at 2.44 GHz, the self-resonance and the largest error of the fit in S. A fit that is not passive, or misses 0.05 in S over the sweep, 2% in L or 5% in Q at 2.44 GHz, stops the tool with an error.

### Accuracy

tests/test_spiral_paper.py reproduces the worked example for inductor B of Krafesik and Dawson (section "Some example calculations") and part of their Table 1.

| Figure | Published | Tool | Tolerance held by the test |
|---|---|---|---|
| self-GMD of a 20 x 1 um strip | 4.6935 um | 4.6935 um | rounding only |
| self-inductance of segment 1 (705 um) | 0.8063 nH | 0.6644 nH | listed miss, equation 1 does not give the published figure |
| GMD of segments 1 and 5 | 38.90 um | 39.13 um | 1% |
| partial mutuals of segments 1 and 5 | 0.3550 and 0.00156 nH | 0.3550 and 0.00156 nH | 0.1% and 0.5% |
| mutual of segments 1 and 5 | 0.3535 nH | 0.3535 nH | 0.1% |
| total without the plane | 25.38 nH | 25.46 nH | 1% |
| total with the plane | 23.52 nH | 23.60 nH | 1% |
| phase-weighted L at 0.25, 2.0 and 3.0 GHz | 23.58, 22.29, 20.75 nH | 23.57, 21.95, 20.13 nH | 5% |

The totals are held to 1% because the paper gives the lengths of only two segments and uses 1 um metal in its example but 1.3 um in its Figure 4. The phase-weighted figures are held to 5% because the paper does not give the effective permittivity behind its phase lags and states its own agreement with measurement as 5% up to self-resonance.

### Time per coil

`python3 -m spiral build coils/NAME.toml --out /tmp/x` was timed three times for each coil on 2026-12-25 (UTC), on an 8-core AMD EPYC machine with 23 GB of memory, Python 3.11.7 and numpy 2.4.6, with other simulations running beside it (load average 2.4).

| Coil | Segments | Sweep to | Wall clock of one build | Sweep and fit alone (`spiral bench`, mean of 5) |
|---|---|---|---|---|
| coil_lg | 23 | 28.8 GHz | 0.91 to 0.95 s | 0.19 s |
| coil_ls | 10 | 62.4 GHz | 0.81 to 0.90 s | 0.15 s |
| coil_ld | 14 | 38.4 GHz | 0.94 to 0.99 s | 0.24 s |

Most of a build is spent importing numpy, scipy and scikit-rf and writing the Touchstone file. The user CPU time of a build (1.8 to 2.7 s) exceeds its wall clock because numpy's linear algebra runs on several threads.
