# Supply strap resistance

tools/supply_straps.py prints, beside each cut, the resistance of the supply net from its pin to the group's device contacts shorted together. It uses the tiles of the cut (see the note on supply straps). Two neighbouring tiles are joined by the conductance of the metal between their centres, which is the length of their common edge over the sheet resistance times the distance between the centres. A cut joins the tiles above and below it by its area over the resistance of one cut of the kit's size times that cut's area. The pin's tiles are grounded, the group's contact tiles form one node, and a sparse solve of the conductance matrix gives the resistance. The column "mostly" names the layer in which a current through the group dissipates the most power, which is the layer that holds the largest part of the resistance.

A straight strap is exact. Where the tiles of two neighbouring rectangles are offset along their common edge, the current is taken to flow straight across from centre to centre, so such a joint is approximate. The resistance along a device's own source stripes between its contacts is left out, because the contacts are shorted, and so are the contacts themselves.

## Sheet and via resistance

The tool reads RESISTANCE RPERSQ of each metal and RESISTANCE of each cut layer from the kit's tech LEF when it runs. These figures are the maxima of the SG13G2 Process Specification (sections 2.13 and 2.14), which are measured at 27 C (section 1.2). The kit's documents give each metal's temperature coefficient for -40 to 125 C, so the tool derates each metal to the temperature that it is given, R(T) = R(27 C) (1 + TC1 (T - 27 C)), with TC1 typed in from section 2.13 because the LEF carries none. The default is 125 C. The specification gives no coefficient for vias, so each via keeps its LEF figure at every temperature. For Via1 to Via4 that figure is already 2.2 times the target.

| Layer | LEF at 27 C | TC1 (ppm/K) | At 125 C | Specification target |
|---|---|---|---|---|
| Metal1 | 0.135 ohm/sq | 3400 | 0.180 ohm/sq | 0.110 ohm/sq |
| Metal2 to Metal5 | 0.103 ohm/sq | 3500 | 0.138 ohm/sq | 0.088 ohm/sq |
| TopMetal1 | 0.021 ohm/sq | 3700 | 0.0286 ohm/sq | 0.018 ohm/sq |
| TopMetal2 | 0.0145 ohm/sq | 3800 | 0.0199 ohm/sq | 0.011 ohm/sq |
| Via1 to Via4 | 20 ohm a cut | none | 20 ohm | 9 ohm |
| TopVia1 | 4.0 ohm a cut | none | 4.0 ohm | 2.2 ohm |
| TopVia2 | 2.2 ohm a cut | none | 2.2 ohm | 1.1 ohm |

## Resistance of each group

`python3 tools/supply_straps.py build/gds/CELL.gds CELL --temperature T` on the drawn GDS at 601c3cb (the layout as drawn at 52e2f53) gives the figures below. The cut is the same at both temperatures.

| Cell | Net | Group | Cut (mA) | 27 C (ohm) | 125 C (ohm) | Mostly at 125 C |
|---|---|---|---|---|---|---|
| ensil_iref | VDD | pmos_row0 to pmos_row9 | 2.00 each | 5.72 to 6.20 | 6.00 to 6.60 | Via2 |
| ensil_iref | VDD | all groups | 4.15 | 0.852 | 0.928 | Via2 |
| ensil_iref | VSS | mna_row0 | 2.60 | 5.37 | 6.15 | Metal3 |
| ensil_iref | VSS | mna_row1 | 2.60 | 6.48 | 7.47 | Metal3 |
| ensil_iref | VSS | rb | 2.29 | 10.47 | 13.41 | Metal3 |
| ensil_iref | VSS | all groups | 2.29 | 3.52 | 4.05 | Metal3 |
| ensil_rf | VDD | rl | 4.80 | 3.84 | 4.47 | Metal4 |
| ensil_rf | VSS | output | 8.40 | 3.12 | 3.39 | Via2 |
| ensil_rf | VSS | bias | 13.2 | 1.84 | 2.12 | Via1 |
| ensil_rf | VSS | all groups | 5.25 | 1.56 | 1.81 | Via1 |
| ensil_amp | VDD | all groups | 7.56 | 0.709 | 0.785 | Via2 |
| ensil_amp | VSS | all groups | 7.54 | 1.09 | 1.27 | Via1 |

In ensil_amp every group of the two placed cells has 0.02 to 0.04 ohm more than in its own cell, which is the resistance of ensil_amp's own straps. Each PMOS row of ensil_iref reaches VDD through five Via2 cuts (its cut of 2.00 mA), which alone make 4 ohm. At 27 C ensil_iref's MNA rows are mostly Via1, because the vias keep their resistance while the metals follow the temperature.

## Reduced straps

For a simulation, each net of ensil_amp is reduced to its pin and its groups with the same conductance matrix (a Kron reduction). This gives a resistor from the pin to each group and a resistor between each two groups that share metal, and it carries the shared paths that a single resistance per group would miss. ensil_amp's VSS reduces as below, and no branch joins a group of ensil_iref to one of ensil_rf.

| Branch | 27 C (ohm) | 125 C (ohm) |
|---|---|---|
| pin to ensil_rf.output | 5.256 | 5.980 |
| pin to ensil_rf.bias | 2.248 | 2.658 |
| ensil_rf.output to ensil_rf.bias | 5.519 | 5.289 |
| pin to ensil_iref.mna_row0 | 7.260 | 8.047 |
| pin to ensil_iref.mna_row1 | 8.582 | 9.713 |
| pin to ensil_iref.rb | 36.85 | 58.12 |
| ensil_iref.mna_row0 to ensil_iref.rb | 9.409 | 10.55 |
| ensil_iref.mna_row1 to ensil_iref.rb | 29.33 | 36.41 |
| ensil_iref.mna_row0 to ensil_iref.mna_row1 | 45.05 | 52.84 |

On VDD, RL has 3.86 ohm at 27 C and 4.49 ohm at 125 C to the pin. Each PMOS row has 7.97 to 9.08 ohm at 27 C (8.54 to 10.06 ohm at 125 C) to the pin, and 97 to 260 ohm at 125 C to each other row.

## Operating point with the straps

tools/strap_operating_point.py runs as a command bench of layout/strap_operating_point.toml, which includes signoff/ensil.toml. After `make all` it runs from a clean clone:

```
signoff sim layout/strap_operating_point.toml strap_operating_point --corner ff_hot --schematic -j 1
```

It reduces ensil_amp's straps from build/gds/ensil_amp.gds at the corner's temperature. It then writes split copies of the schematic cells (ensil_iref_split and ensil_rf_split) into the run folder, with each group's supply terminals on a node of its own, and an ensil_amp that places them with the reduced straps between the die's VDD and VSS and those nodes. The split copies exist only in the run folder. Units of one kind are identical and in parallel, so only the count in each row matters, not which vector index goes where. An extracted netlist cannot be split (ensil_rf is flat), and the bench stops with an error on one.

| Group | Node | Terminals on the node |
|---|---|---|
| ensil_iref.mna_row0 and mna_row1 | VSS_MNA_ROW0, VSS_MNA_ROW1 | source and bulk of 8 MNA units each |
| ensil_iref.rb | VSS_RB | RB's foot and body |
| ensil_iref.pmos_row0 to pmos_row9 | VDD_PMOS_ROW0 to VDD_PMOS_ROW9 | source and bulk of the PMOS units of each row, counted from mirror_rows in layout/ensil_iref.tcl |
| ensil_rf.output | VSS_OUTPUT | ensil_out's VSS (M3, MD and the resistor bodies) |
| ensil_rf.rl | VDD_RL | ensil_out's VDD (RL's upper head) |
| ensil_rf.bias | VSS_BIAS | ensil_bias's VSS (MR1, MS, MR2's bulk, CF and the resistor bodies) |

ensil_core's VSS and VDD, both decoupling banks, the start-up devices and the bulk of MNB and MNR stay on the pins, because none of them is in a group. M1 and M2 draw their current through coil_ld from the die's VDD node, because the coils are outside the layout.

The bench runs the LNA fixture (benches/lna_fixture.spice, with the package model) three times. The first run uses the plain cells of benches/ensil_amp_lines.spice. The second uses the split cells with every group held at its pin through 0 V, and M1's current must then agree with the first run within 0.01%, or the bench fails. The third uses the split cells with the reduced straps. Each of these runs checks its operating point against a transient with the bias cross-check. One more operating point is run for each cell's and each net's straps alone, with the other groups held at their pins. The bench prints M1's current both ways and its move, the VSS rise and VDD drop at each group against the die's pin node, and each group's current through the straps.

## Results

Runs of strap_operating_point at 601c3cb in a clean clone, on the schematic cells with the GDS of that commit.

| Corner | M1 without the straps (mA) | M1 with the straps (mA) | Move (%) | ensil_rf's alone (%) | ensil_iref's alone (%) | VSS alone (%) | VDD alone (%) |
|---|---|---|---|---|---|---|---|
| tt | 2.5585 | 2.6087 | +1.96 | +2.92 | -0.92 | +1.95 | +0.02 |
| ss_hot | 2.4802 | 2.5264 | +1.86 | +3.01 | -1.10 | +1.86 | +0.01 |
| ff_hot | 3.4909 | 3.5761 | +2.44 | +3.89 | -1.36 | +2.43 | +0.02 |

The move must stay under 2%. It does at tt and ss_hot, and it does not at ff_hot.

| Group | tt rise (mV) | tt current (mA) | ss_hot rise (mV) | ss_hot current (mA) | ff_hot rise (mV) | ff_hot current (mA) |
|---|---|---|---|---|---|---|
| VSS, ensil_rf.bias | 2.31 | 0.637 | 2.67 | 0.624 | 3.81 | 0.851 |
| VSS, ensil_rf.output | 4.47 | 1.243 | 4.67 | 1.160 | 6.88 | 1.731 |
| VSS, ensil_iref.mna_row0 | 2.93 | 0.324 | 3.34 | 0.318 | 4.51 | 0.431 |
| VSS, ensil_iref.mna_row1 | 2.98 | 0.324 | 3.35 | 0.318 | 4.54 | 0.431 |
| VSS, ensil_iref.rb | 3.67 | 0.202 | 4.35 | 0.198 | 5.87 | 0.267 |
| VDD, ensil_rf.rl (drop) | 4.60 | 1.192 | 4.99 | 1.111 | 7.48 | 1.664 |
| VDD, ensil_iref.pmos_row0 to 9 (drop) | 1.19 to 1.42 | 0.141 to 0.161 | 1.27 to 1.53 | 0.138 to 0.158 | 1.72 to 2.07 | 0.188 to 0.214 |

The groups' currents agree with the ff_hot currents of layout/supply_groups.toml within 2.5%, which shows that the split copies put each device where its group is.

## M1's current at ff_hot with the first straps

The move of +2.44% at ff_hot was a design failure of ensil_rf's VSS straps as first drawn (commit 52e2f53).

### Cause

MR1 and MS set M1's gate voltage against their own sources on the bias group's VSS, while M1's source returns through coil_ls to VSSRF. A rise of the bias group's VSS therefore adds to M1's gate-source voltage. At ff_hot the bias group rises 3.81 mV. Of this, 1.83 mV is its own 0.851 mA through its 2.15 ohm, and 1.98 mV is the output stage's 1.731 mA through the 1.14 ohm that the two groups share. The two groups share the straps from the pin through the TopMetal1 trunk down to metal5. ensil_rf's straps alone move M1 by +3.89%, about 1% for each mV of the bias group's rise. The reference's own VSS rise lowers IBC and takes 1.36% of it back. At tt the total of +1.96% stays under 2% only because of that compensation, since ensil_rf's straps alone give +2.92% there.

The bias group's resistance lies mostly in Via1, and the output group's mostly in Via2.

### Fix

The bias group needs a lower VSS return from the pin, with less metal shared with the output stage. Two edited copies of strapped.sp from the ff_hot run above (at 601c3cb, schematic, bias cross-check left out) showed the margin:

| Change to the strapped deck | M1 (mA) | Move (%) | Bias group's rise (mV) |
|---|---|---|---|
| none | 3.5761 | +2.44 | 3.81 |
| the branch between ensil_rf.output and ensil_rf.bias removed | 3.5219 | +0.89 | 2.26 |
| every branch of ensil_rf's VSS halved | 3.5094 | +0.53 | 1.90 |

ensil_rf's VSS trunk was then drawn as a TopMetal1 plane under a TopMetal2 strap 12 um wide, with wider metal5 straps over the core (commit 7ef6ed1). The bias group's resistance fell from 2.12 to 1.29 ohm at 125 C, and the same bench at the five corners gives a move of +0.49 to +0.70% (schematic cells with the GDS of that commit). The note on the decoupling tables those runs.

## Limits of these figures

The LEF's maxima are used at every corner, and only the metals follow the temperature, because the process specification gives no coefficient for vias. The specification's corners pair fast transistors with the lowest top-metal sheet resistance. At the process specification's target values the metals would be 14 to 24% lower and Via1 to Via4 55% lower. No run was made with those values. The coils' landing points are not in ensil_amp's layout, so M1's and M2's current does not flow through any strap here.
