# Layout of ensil_rf

ensil_rf is drawn as one cell of 200 by 255 um with its lower left corner at (0, 0). The amplifier fills the lower 150 um and the decoupling the rest, and the coil placement keeps its origin at (100, 75), the height of GIN and DRN. layout/ensil_rf.tcl places the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, subconn_draw) and joins them with plain wires, and `make layout` runs it through layout/magic.sh into build/gds/ensil_rf.gds. `make layout-png` draws doc/ensil_rf_layout.png. LVS compares the cell with build/spice/ensil_rf.spice, which is the three leaf netlists followed by spice/ensil_rf.spice, and signoff/ensil_rf.toml holds its checks and the gain row on the extracted cell.

![ensil_rf](../ensil_rf_layout.png)

## Floor plan

| Region (um) | Contents |
|---|---|
| x 0 to 47, y 0 to 14 | SRC pad (TopMetal2) in the lower left corner, for the lead of coil_ls |
| x 1 to 27, y 15 to 42 | VDD decoupling, 25 um unit |
| x 29 to 44, y 35 to 50 | CEX |
| x 0 to 43, y 54 to 96 | CIN, four 20 um units, with the GIN pad (x 0 to 12, y 69 to 81) over their top plates |
| x 44 to 54, y 2 to 146 | metal4 collector lanes of SRC, VG, VC, GATE, REPLICA, STACK and IBC |
| x 55 to 170, y 28 to 97 | core array: two M1 rows and four M2 rows, with tie strips and ring |
| x 171 to 174, y 57 to 92 | DRN collector, metal4 to TopMetal1 |
| x 179 to 200, y 65 to 85 | CTR, with the DRN pad (x 188 to 200, y 69 to 81) over its top plate |
| x 50 to 155, y 2 to 28 | CVC, four 25 um units |
| x 157 to 200, y 0 to 42 | VDD decoupling, three 19.5 um units, and RQ beside the DRN collector |
| x 0 to 55, y 98 to 150 | bias block: the row of poly bars (RV, RG, RF), RC, RS, MS, and the VSS and IBC pads |
| x 56 to 108, y 98 to 150 | CF, four 25 um units |
| x 110 to 147, y 97 to 109 | output row (M3 with MD) |
| x 148 to 167, y 98 to 108 | RL between two dummy bars |
| x 112 to 166, y 108.6 to 111.2 | LOAD bar |
| x 108 to 129, y 112 to 142 | RB between two dummy bars, under a VDD decoupling unit of 16 by 28 um |
| x 129 to 166, y 112 to 149 | CO, four 17.5 um units, with the OUT pad (x 170 to 182) at the top edge |
| x 169 to 200, y 98 to 129 | CC |
| x 0 to 200, y 151 to 255 | VSS trunk, the decoupling's seven PMOS rows and eight rppd units, VDD trunk (see the note on the decoupling) |

| Port | Layer | Place (um) |
|---|---|---|
| VDD | TopMetal2 | top edge, x 192 to 200 |
| VSS | TopMetal2 | top edge, x 1 to 7 |
| IBC | TopMetal2 | top edge, x 18 to 24 |
| IBO | TopMetal2 | top edge, x 109.5 to 115.5 |
| GIN | TopMetal2 | left edge, 12 by 12 centred at y 75 |
| SRC | TopMetal2 | bottom edge, 14 by 14 from the lower left corner |
| DRN | TopMetal2 | right edge, 12 by 12 centred at y 75 |
| OUT | TopMetal2 | top edge, x 172 to 180, a strap up from the pad at x 170 to 182, y 138 to 150 |
| VSSRF | TopMetal2 | left edge, x 0 to 12, y 21 to 33, touching no device |

MID, REPLICA, STACK, VG, VC, GATE, FILTER, LOAD and G3 carry labels in the top cell, so the flat extracted netlist keeps their names for the benches' probes. The benches probe MID, REPLICA, STACK, VG, VC and LOAD as xrf.NAME. G3 is M3's gate, which ensil_out calls GATE, so the extracted netlist takes the schematic's name for it (xout_gate).

## Unit-group rows

Every row is unit groups of `sg13_lv_nmos w 1 l 0.13 nf 4` at a pitch of 2.7 um, all in one orientation, with a dummy at each end whose terminals are shorted to VSS. MD is half a group (`nf 2`), placed on the row's finger grid in the middle of its place, so its two fingers stand where the inner two of a full group would. Drains leave a group upwards and sources downwards on metal2, and the generator is told to put the drain vias at the top of each finger and the source vias at the bottom, so drain and source stripes never run side by side outside the device. Each row has its buses above and below it and a tie strip on either side, at a row pitch of 11.3 um.

| Slot | Centre (um from the row) | Layer, width | M1 rows | M2 rows | Output row |
|---|---|---|---|---|---|
| below, first | -1.0 | metal3, 1.2 um | SRC | MID | LOAD (drains) |
| below, second | -2.7 | metal3, 0.4 um | | REPLICA | IBO (MD's drain) |
| above, first | 2.3 | metal4 0.8 um (metal3 1.2 um in the output row) | MID | DRN | VSS (sources) |
| above, gate | 4.2 | metal3, 0.5 um | VG | VC | G3 |
| above, replica drain | 5.7 | metal3, 0.4 um | REPLICA | STACK | |
| above, replica gate | 6.6 | metal3, 0.4 um | GATE | IBC | IBO (MD's gate) |

MR1's sources go to the tie strip below the row. The output row is turned round (drains down, sources up) so that LOAD stays away from G3, whose coupling to LOAD M3 multiplies.

## Common-centroid orders

| Row | Order, left to right |
|---|---|
| each M1 row (2) | D, then MR1 at every fifth place from the third among 40 (M1 M1 MR1 M1 M1, eight times), then D |
| each M2 row (4) | D, then M2 M2 MR2 M2 M2 eight times, then D |
| output row | D, five M3 groups, MD, five M3 groups, D |

Each core row holds 32 main and 8 replica groups, which gives 64 M1 with 16 MR1 and 128 M2 with 32 MR2. The output row holds the ten M3 groups (M3[9:0]) with MD at its centre. The replica places (columns 3, 8, 13, 18, 23, 28, 33 and 38 of 0 to 41) are symmetric about the row's centre, so the replica's centroid is the array's. A tie strip runs between every two rows and a ring surrounds each array, which puts every N+ area within 7.0 um of a tie.

## Metal use per net

| Net | Route |
|---|---|
| GIN | TopMetal2 pad over the joined TopMetal1 top plates of CIN |
| VG | CIN's bottom plates (metal5), a metal4 lane, metal3 gate buses of the M1 rows, CEX's top plate through TopVia1 |
| SRC | metal3 source buses of the M1 rows, a 2.4 um metal4 lane, CEX's bottom plate, a stack to the TopMetal2 pad |
| MID | metal4 drain buses of the M1 rows, metal3 source buses of the M2 rows, eight metal5 straps over the replica columns |
| DRN | metal4 drain buses of the M2 rows into a metal4 to TopMetal1 collector, TopMetal1 and TopMetal2 planes to CTR, the pad and CC |
| VC | metal3 gate buses of the M2 rows, a metal4 lane to CVC's top plates and to RV |
| G3 | metal3 gate bus of the output row, a stack to CC's bottom plate, RB |
| LOAD | metal3 drain bus of the output row, four metal4 straps (columns 2, 4, 8 and 10) to a metal4 to TopMetal1 bar, CO's top plates, and RL's upper head through a stack into the bar |
| OUT | CO's bottom plates (metal5), a stack to the TopMetal2 pad |
| VDD | TopMetal2 down the right edge to CTR's bottom plate, TopMetal1 to RQ and the decoupling, a metal4 line 2.4 um wide over the core's ring to RL's lower head, a TopMetal1 trunk along the top edge to the decoupling's rows, a 2 um TopMetal2 strip over CO to the decoupling unit over RB, and TopMetal2 along the bottom edge to the unit below CIN |
| VSS | a TopMetal2 strap down the left edge to a TopMetal1 trunk at y 151.5 to 157.5, onto CF's bottom plates (metal5) at x 58 to 106, from there on metal5 over the output row with stacks onto its source bus, and nine metal5 straps over the core with stacks onto metal2 lines laid on the two replica rows' tie strips; MS's source by a metal2 line to CF's bottom plates. The tie strips and rings only tie |
| bias nets | metal3 tracks in the bias block and metal4 lanes beside the core |

## Passives

Magic's cap_cmim generator stops at 30 um a side, and LVS adds parallel MIM area and perimeter, so the larger capacitors are arrays of equal square units in both the schematic and the layout. The extra perimeter changes each value by less than 0.4%. The ac and noise benches at tt (signoff/ensil.toml, schematic, 2026-12-25) gave 20.341 and 20.348 dB of gain, -10.909 and -10.899 dB of S11, and 4.198 and 4.194 dB of NF before and after the split.

| Capacitor | Before | Units |
|---|---|---|
| CIN | 40 x 40 um | CIN[3:0], 20 x 20 um |
| CVC | 50 x 50 um | CVC[3:0], 25 x 25 um |
| CF | 50 x 50 um | CF[3:0], 25 x 25 um |
| CO | 35 x 35 um | CO[3:0], 17.5 x 17.5 um |

RF is five straight bars of 30 um in series, RB two of 20 um, against one resistor each in the schematic. Every rppd has 'bar 0' and no guard ring of its own. The bars of RV, RG and RF stand in one row with a dummy bar at each end.

RB and RL are ratioed against no other resistor in the cell, so neither needs a common centroid. RB carries no DC current, because it feeds M3's gate from IBO, so its value sets only the corner of the gate feed with CC. RL carries M3's 1.2 mA and sets M3's drain voltage and the stage's gain. It is drawn as one 14 by 7 um body, as in the schematic, where the edge variation of the poly is a small part of the width. Both stand between dummy bars of 0.5 um (20 um long beside RB, 7 um beside RL) so that their outer edges see the same poly as the inner ones. Each dummy is shorted to VSS by a metal2 strap from its upper head down to the nearest ring.

## Decoupling

The note on the decoupling describes the PMOS rows above the amplifier. The five MIM units of the first layout stay, XCD1 to XCD5 from VDD (top plate) to VSS, 3.34 pF in all by the kit's model.

| Unit | Size (um) | Place |
|---|---|---|
| XCD1 to XCD3 | 19.5 x 19.5 | lower right corner |
| XCD4 | 25 x 25 | below CIN |
| XCD5 | 16 x 28 | over RB, left of CO |

XCD5 takes VSS on its bottom plate from the strap of RB's right dummy bar, and VDD on its top plate from the TopMetal2 strip at y 131 to 133. Its top plate keeps 1.7 um from the TopMetal1 of the LOAD bar (TM1.b asks for 1.64 um).

## Extracted wiring capacitance

Total wiring capacitance per net from the pex check of `signoff run signoff/ensil_rf.toml` (Magic, capacitance only, 2026-12-25), and the gain and S11 at tt when that net's wiring capacitances are taken out of the extracted netlist (the same run's ac deck in ngspice, extracted cell, 2026-12-25):

| Net | Wiring (fF) | Largest parts (fF) | Gain without it (dB) | S11 without it (dB) |
|---|---|---|---|---|
| GIN | 15 | VG 9, VSS 6 | 21.25 | -17.7 |
| VG | 139 | VSS 67, MID 20, SRC 16, REPLICA 12 | 21.67 | -17.3 |
| SRC | 104 | MID 42, VSS 40, VG 16 | 21.37 | -17.0 |
| MID | 293 | DRN 86, VSS 72, REPLICA 42, SRC 42 | 21.13 | -18.3 |
| DRN | 223 | MID 86, VSS 61, VC 39, STACK 19 | 19.49 | -17.1 |
| VC | 230 | VSS 109, DRN 39, MID 25, STACK 24 | 21.21 | -16.8 |
| G3 | 33 | VSS 23, LOAD 3, VDD 3, DRN 3 | 21.36 | -16.7 |
| LOAD | 52 | VSS 26, OUT 11, VDD 6, G3 3 | 21.58 | -17.1 |
| OUT | 31 | VSS 19, LOAD 11 | 21.43 | -17.3 |

The whole cell gives 21.24 dB and -17.34 dB with all of it, and 20.19 dB and -14.51 dB with none. Most of DRN to MID and of MID to SRC lies inside the unit groups, between the metal1 source and drain columns and the gate fingers. VG's share to VSS is mostly CIN's bottom plate, which the schematic puts on VG. CTR and CEX are sized for this wiring (see the note on the core retune for the drawn wiring). Taking DRN's wiring out therefore moves the peak of the gain to 2.58 GHz and costs 1.75 dB, while every other net moves the gain by 0.45 dB or less. Before the retune, with CTR at 22 um, the same wiring moved the peak of the gain from 2.51 GHz in the schematic to 2.30 GHz at tt.

## Results

The ac bench on the extracted cell comes from `signoff run signoff/ensil_rf.toml` (2026-12-25), and on its schematic (build/spice/ensil_rf.spice, no wire loads) from the same bench through `signoff sim` with --schematic on the same day. Both runs take ensil_iref from its schematic, which brings 643 uA into IBC at tt (startup bench of signoff/ensil.toml, tt, schematic, 2026-12-25), and M1 draws the same current in both (2.56 mA at tt). CTR is 19.5 um and CEX 13.5 um square.

| Corner | M1 (mA) | Gain, schematic (dB) | Gain, extracted (dB) | S11, schematic (dB) | S11, extracted (dB) |
|---|---|---|---|---|---|
| tt | 2.56 | 19.32 | 21.24 | -15.08 | -17.34 |
| ss_cold | 1.88 | 19.44 | 20.55 | -19.30 | -16.38 |
| ss_hot | 2.48 | 18.80 | 19.32 | -17.16 | -18.49 |
| ff_cold | 2.74 | 18.98 | 21.49 | -13.38 | -15.98 |
| ff_hot | 3.49 | 18.60 | 20.88 | -11.82 | -15.38 |

The gain row (10 dB or more) is met at every corner on the extracted cell, with 9.3 dB to spare at ss_hot, and the gain stays at 18 dB or more everywhere. The extracted cell's gain peaks at 2.44 GHz at tt, 2.37 to 2.38 GHz at the slow corners (wcs MIM) and 2.50 GHz at the fast ones (bcs MIM). The schematic, which lacks the wiring that CTR allows for, peaks at 2.61 to 2.77 GHz. S11 stays below -15 dB on the extracted cell. The noise figure on the extracted cell is 1.64 to 3.27 dB over the corners, and the note on the core retune gives it per corner.

DRC finds no violation, LVS matches the 284 devices of the schematic and its 8 ports, and tools/layout_rules.py gives 6.96 um for LU.b and no wide-line space error. signoff does not take the rules bench's figures, because the command reads the GDS and not the extracted netlist, so signoff/pending lists both rows as a tool item and tests/test_layout_drawn.py holds the built GDS to them.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| LVS found no rppd in the layout | tools/extblock.py grew EXTBlock from GatPoly alone, and Magic writes an rppd body on PolyRes only, so EXTBlock covered the heads and not the bodies | EXTBlock is grown from PolyRes together with the heads |
| LVS: a device of the output row reached VSS only through the substrate | the output row's ring was a tie island with no metal to the rest of VSS | metal1 links join it to the core ring |
| DRN to MID was 364 fF and SRC to MID 182 fF | drain and source stripes ran side by side on metal2 from every finger to buses below the row | drains up, sources down, and drain and source vias at opposite ends of the fingers (91 and 45 fF, most of it inside the groups) |
| DRN to STACK 90 fF, VG to REPLICA and GATE 48 fF | metal3 buses 0.3 um apart, where Magic puts 0.15 fF/um, over 108 um in every row | main drain bus alone on metal4, gate buses 1 um or more from other metal3 (19 and 18 fF) |
| LVS: MID shorted to VSS | a metal5 MID strap ran under the bottom plate of a decoupling unit that overlapped the core | decoupling kept below the core |
| LVS: the decoupling floated | a TopVia2 area of 1.7 um is below the 1.9 um that Magic needs for one cut, and it silently draws none | wider area, and the script stops on any via area too small for its cut |
| TM1.b notches | MIM units placed edge to edge leave 1.6 um between their top plates | the plates of every array are joined over the gaps |
| MIM.e | TopMetal1 0.2 um outside the edge of a small MIM unit | that unit was left out |
| LOAD to G3 7.3 fF, 0.6 dB of gain | the output row's drain bus lay next to its gate bus | the output row turned round, 4.0 fF |
| LVS: M3 W 72 against 40, MD W 4 against 2, RL W 4 against 14 | the output stage was drawn for the first cut of ensil_out (18 groups, a full-group MD, RL of 450 ohm) | the output row redrawn with ten groups and a half-group MD at its centre, RL as one 14 um body beside the row |
| TM1.b, 1.6 um | the top plate of the decoupling unit over RB stood 1.6 um from the TopMetal1 of the LOAD bar | the unit moved up by 0.1 um |
| M2.b notch | the stack that takes VSS to that unit's bottom plate stopped 0.2 um short of the dummy bar's head | the stack moved down, 0.25 um from the head |
| Gain of 16.98 dB at ss_hot and 17.98 dB at ss_cold on the extracted cell | CTR and CEX were sized on the schematic, and the 223 fF of wiring on DRN pulled the tank to 2.30 GHz at tt and 2.24 GHz at the slow corners | CTR 19.5 um and CEX 13.5 um, with the straps to CTR extended (note on the core retune for the drawn wiring) |
| M5.b notch at (56.5, 97.55) | the stack that takes MS's source onto CF's bottom plates stopped 0.1 um below the plates' edge, 0.2 um in from their corner | the stack starts at the plates' edge and reaches their height |
