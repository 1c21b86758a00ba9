# Layout of ensil_iref

ensil_iref is drawn as one cell of 200 by 148.43 um with its lower left corner at (0, 0) and its four ports on TopMetal2 along the bottom edge, so that ensil_amp can place it 20 um above ensil_rf's top edge and join the ports with straight TopMetal2 straps. layout/ensil_iref.tcl places the kit's generators (sg13_lv_nmos, sg13_lv_pmos, rppd, subconn_draw) and joins them with plain wires, and `make layout` runs it through layout/magic.sh into build/gds/ensil_iref.gds. `make layout-png` draws doc/ensil_iref_layout.png. LVS compares the cell with build/xschem/ensil_iref.spice, and signoff/ensil_iref.toml holds its checks and the start-up row on the extracted cell. The schematic is drawn as it stands, with no unit split or other change.

![ensil_iref](../ensil_iref_layout.png)

## Floor plan

| Region (um) | Contents |
|---|---|
| x 0 to 7, y 0 to 6 | VSS pad, a Metal1 to TopMetal2 stack joined to the substrate ring and to the two VSS lines |
| x 1 to 165.3, y 2.9 to 3.9 and x 1 to 143.6, y 11.1 to 12.1 | VSS lines (Metal3) over the lower tie strips of the two pair rows, the upper one fed through a Metal4 strap at x 1 to 3 |
| x 8 to 145, y 3 to 20 | pair array of two rows, each of 48 unit groups and two dummies, in a substrate ring with a tie strip between the rows |
| x 18 to 24 and x 109.5 to 115.5, y 0 to 6 | IBC and IBO pads, each over a Metal4 lane that rises to the PMOS array |
| x 59.7 to 64.3, y 8 to 33 | Metal4 lanes of MIRROR_GATE, PAIR_GATE and NARROW_DRAIN between the two arrays |
| x 146, y 4 to 23 | WIDE_SOURCE collector (Metal4) from the source buses to RB's top head |
| x 148 to 175, y 2 to 23 | RB (x 157.4 to 165.4) between two dummy bars |
| x 176 to 191, y 0.6 to 21 | start-up devices, with MSI and MSD on a substrate tie strip and MSU above them in an n-well of its own with a tie |
| x 2 to 199.6, y 33 to 148.4 | PMOS array in one n-well, ten rows of sixteen unit places with a two-finger dummy at both ends of each row, and n-well tie strips below, between and above the row pairs |
| x 192 to 200, y 0 to 148 | VDD, a TopMetal2 strap down the right edge over a Metal3 to TopMetal2 stack (x 193 to 199) on the PMOS array and a Metal1 to TopMetal2 stack for MSU |

| Port | Layer | Place (um) |
|---|---|---|
| VDD | TopMetal2 | x 192 to 200, y 0 to 6 (the strap continues up the right edge) |
| VSS | TopMetal2 | x 1 to 7, y 0 to 6 |
| IBC | TopMetal2 | x 18 to 24, y 0 to 6 |
| IBO | TopMetal2 | x 109.5 to 115.5, y 0 to 6 |

MIRROR_GATE, NARROW_DRAIN, PAIR_GATE and WIDE_SOURCE are labelled on the lower pair row's Metal3 buses, and START on its Metal3 track, so the flat extracted netlist keeps the names that probes use.

## Pair array

MNA, MNB and MNR are unit groups of `sg13_lv_nmos w 1 l 0.13 nf 4` at a pitch of 2.7 um, wired as in ensil_rf: drains leave a group upwards and sources downwards on Metal2, gates rise on Metal1, and the buses lie above and below each row at a row pitch of 8.2 um. A substrate ring surrounds the two rows and a tie strip runs between them.

| Slot | Centre (um from the row) | Layer, width | Net |
|---|---|---|---|
| tie below | -2.6 | substrate tie, and a Metal3 VSS line 1.0 um wide over it | VSS (MNA sources, dummies) |
| s1 | -1.0 | Metal3, 1.2 um | WIDE_SOURCE (MNB and MNR sources) |
| d1 | 2.3 | Metal3, 0.8 um | PAIR_GATE (MNB drains, MNA and MNB gates) |
| d2 | 3.4 | Metal3, 0.5 um | NARROW_DRAIN (MNA drains, MNR gates) |
| d3 | 4.4 | Metal3, 0.5 um | MIRROR_GATE (MNR drains) |
| tie above | 5.6 | substrate tie | VSS (dummy gates) |

The upper row's PAIR_GATE and MIRROR_GATE buses run on over RB to MSD's gate and to MSI's drain.

MNA's source stripes end on the tie strip below their row with a Via1 and also rise through a Via2 to the VSS line over it, so that the line carries their current and the strip only ties. The lower line runs on to RB's bottom head. Both lines are sized by tools/supply_straps.py (see the note on supply straps).

## PMOS array

Every PMOS unit is `sg13_lv_pmos w 10 l 1 nf 8` (80 um in all) at a pitch of 11.7 um. Rows go in pairs, and the upper row of each pair is turned upside down, so the two rows face each other with their gate contacts and share n-well tie strips with the pairs beside them, 22.8 um apart. Six Metal2 buses, 1.0 um wide and 0.6 um apart, cross every row over its channels, and each column of a unit drops a Via1 onto the bus of its net.

| Bus | Centre above a lower row's edge (um) | Net | Drains of |
|---|---|---|---|
| 1 | 1.1 | VDD | every source column and every dummy column |
| 2 | 2.7 | NARROW_DRAIN | MPA |
| 3 | 4.3 | IBC | MPC |
| 4 | 5.9 | PAIR_GATE | MPB |
| 5 | 7.5 | MIRROR_GATE | MPR |
| 6 | 9.1 | IBO | MPO |

An upper row has the same buses in mirrored order. Metal3 straps join each net's buses from row to row at x 21.0 (IBC), 60.0 (MIRROR_GATE), 62.0 (PAIR_GATE), 64.0 (NARROW_DRAIN) and 112.5 (IBO), and VDD's at x 3.2 to 4.4 and x 193 to 199 also reach every tie strip.

Each row's gate contact strips are joined by a Metal1 rail 0.4 um wide, which the MIRROR_GATE strap reaches in every row. The poly of the two rows of a pair is kept 0.8 um apart and the rails 0.46 um apart, because a dummy's gate must go to VDD while the unit facing it is on MIRROR_GATE. Across a spare unit the rail continues on Metal2.

Every dummy (the two-finger ones at the row ends and the seven spare units) has its drain and source columns on the VDD bus and its gate strip joined to a source column, so LVS drops it as shorted.

## Common-centroid orders

Each pair row, left to right, is D, then MNB MNB MNA MNB MNR MNB four times, then the same 24 groups mirrored, then D. Each row thus holds 32 MNB, 8 MNA and 8 MNR groups (64, 16 and 16 in all), and every group's centroid is the array's.

The PMOS array holds 153 units in 160 places. Rows are listed from the bottom, columns from the left (A is MPA, C MPC, B MPB, R MPR, O MPO, X a spare dummy).

| Row | Order |
|---|---|
| 0 | X C A C A B A C A C B C A C A X |
| 1 | C A B A C A C A C A C A C B C A |
| 2 | A C A C O C A B A C A O A C A C |
| 3 | B A C A C A C R R A C A C A C B |
| 4 | X C A C B C A O A C A C A C A C |
| 5 | C A C A C A C A X A C B C A C X |
| 6 | B C A C A C A R R C A C A C A B |
| 7 | C A C A O A C A B A C O C A C A |
| 8 | A C B C A C A C A C A C A B A C |
| 9 | X A C A C B C A C A B A C A C X |

Each place maps to the place turned 180 degrees about the array's centre, and holds the same kind there, so MPA (64), MPC (64), MPB (16) and MPR (4) have their centroids at the centre. MPO has five units, so its fifth (row 4, column 7) faces a spare across the centre, which leaves MPO's centroid 1.17 um left of and 1.15 um below the array's centre (x 100.0, y 90.68).

## Passives and start-up

RB is one rppd bar of w = 8 um and l = 20 um, as in the schematic, with a dummy bar of the same size 1.4 um away on each side. Both heads of each dummy go to VSS. Every bar has 'bar 0' and no guard ring of its own. The bars' bottom heads sit on a Metal1 strip joined to the substrate ring, RB's also on a row of Via2 up to the lower VSS line, and RB's top head is reached on Metal3 from the WIDE_SOURCE collector, because the generator already draws Via1 and Metal2 on the heads.

MSI (w = 4 um, l = 1 um) and MSD (w = 1 um, l = 1 um) stand on a substrate tie strip at the bottom edge, and MSU (w = 0.15 um, l = 10 um) lies above them in its own n-well with a tie. START runs on Metal3 and Metal4 between the three.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| M1.b and M1.d at MSU | at w = 0.15 um the generator puts the gate contact's Metal1 0.145 um from the diffusion contacts' Metal1, whose pads are only 0.063 um2 | gate_to_polycont 0.4 moves the gate contact out, and Metal1 lengthens both pads away from it |
| V1.a and V1.b at RB's top head | the rppd generator draws its own Via1 and Metal2 on each head, and a Via1 of the script fell among its cuts | RB's top head is reached by Via2 onto the head's Metal2 |

## Planted faults

The two start-up faults in tests/faults/ make the same slip in the schematic and in the layout. In startup_injector_on_pair_gate.patch, MSI's Metal4 drop lands on the upper row's PAIR_GATE bus instead of its MIRROR_GATE bus. In startup_pullup_w_l_swapped.patch, MSU is drawn with w = 10 um and l = 0.15 um in the same place and keeps its drain, source and gate connections. Each patch applies with `git apply --check`, and in a scratch copy built with `make netlists layout` the patched layout matches the patched schematic (`signoff run signoff/ensil_iref.toml --only lvs`, 2026-12-25). The unpatched layout fails LVS against either patched schematic, on the PAIR_GATE and MIRROR_GATE nets and on MSU's size.

signoff/ensil.toml still simulates the schematic, so the layout half of each patch does not reach its rows there. In `signoff run signoff/ensil.toml --only faults` (2026-12-25) neither fault was caught. Under the swapped pull-up, function_tt still gave 20.19 dB against 21.42 dB without the fault, while the same copy draws 31.1 mW at tt (power bench) and IBC reaches 8.05 mA in iref_alone. Under the misrouted injector, startup_release fell to 0.0001 to 0.001 at tt, ss_hot and ff_cold and held at ff_hot, but its ss_cold run stopped with 'Timestep too small' and gave no value, so the row reads as an error rather than a failure.

## Results

`signoff run signoff/ensil_iref.toml` on 2026-12-25: the kit's DRC deck finds no violation, LVS matches 253 devices (96 NMOS groups, 153 PMOS units, MSU, MSD, MSI and RB, with the dummies dropped) and the 4 ports, and the start-up row is met at all five corners on the extracted cell.

The iref_alone bench ramps the supply from zero in 1 us and holds IBC and IBO at 0.785 V and 0.631 V, the voltages that ensil_rf gives them at tt (startup bench, signoff/ensil.toml, schematic, 2026-12-25). Over the five corners that bench gives 0.734 to 0.819 V on IBC and 0.562 to 0.689 V on IBO. Both sources ramp with the supply, so that no output is driven above VDD while it rises. The schematic column comes from `signoff sim signoff/ensil_iref.toml iref_alone --schematic` on the same day.

| Corner | t90, schematic (us) | t90, extracted (us) | IBC, schematic (uA) | IBC, extracted (uA) | IBO, extracted (uA) |
|---|---|---|---|---|---|
| tt | 0.606 | 0.609 | 643.1 | 643.1 | 50.9 |
| ss_cold | 0.824 | 0.817 | 481.1 | 481.1 | 38.4 |
| ss_hot | 0.628 | 0.630 | 632.8 | 632.8 | 50.1 |
| ff_cold | 0.557 | 0.557 | 681.6 | 681.6 | 54.0 |
| ff_hot | 0.425 | 0.424 | 860.8 | 860.8 | 67.8 |

The specification's start-up limit is 2.0 us. The extracted wiring capacitance (pex check, Magic, capacitance only) is 4.59 pF in all, most of it on MIRROR_GATE (2.90 pF, of which 1.84 pF to VDD), NARROW_DRAIN (1.08 pF), IBC (0.98 pF) and PAIR_GATE (0.76 pF). It is small beside the gate capacitance of the 153 PMOS units on MIRROR_GATE, so start-up moves by at most 0.01 us.

tools/layout_rules.py gives 6.21 um for LU.b and no wide-line space error. signoff does not take the rules bench's figures, because the command reads the GDS and not the extracted netlist, so the rows lu_b and wide_space give no value and tests/test_layout_drawn.py holds the built GDS to both rules.
