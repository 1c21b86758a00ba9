# Supply straps

Every supply path from a pin to the devices that it feeds runs on metal that carries the path's ff_hot current at the kit's DC current-density limit with a factor of two in hand. Substrate and n-well tie strips only tie. tools/supply_straps.py measures this on the drawn GDS, and tests/test_supply_straps.py holds every drawn cell to it. The same tool prints each group's resistance from the pin, which the note on supply strap resistance describes with its effect on M1's current.

## Limits

The tool reads every limit from the kit's tech LEF (sg13g2_tech.lef under libs.ref/sg13g2_stdcell/lef) when it runs.

| Layer | Limit |
|---|---|
| Metal1 | 1 mA per um of width |
| Metal2 to Metal5 | 2 mA per um |
| TopMetal1 | 15 mA per um |
| TopMetal2 | 16 mA per um |
| Via1 to Via4 | 0.4 mA per cut of 0.19 um |
| TopVia1 | 1.4 mA per cut of 0.42 um |
| TopVia2 | 10 mA per cut of 0.9 um |

The SG13G2 Process Specification gives the same figures (section 2.15, Maximum Current Densities) and states their basis in its appendix (A.v): less than 0.01% failures after 11 years of operation at 105 C. The kit states no derating to 125 C. The checks therefore use the figures as they stand, and the factor of two in hand is the only allowance for the 20 C between the kit's basis and the top of the specification's range.

The LEF writes the cut layers' figures with the numbers that the process specification lists per via, although LEF reads a cut layer's DCCURRENTDENSITY as mA per um2 of cut. The tool follows the process specification: a figure is one cut's, spread over the area of one cut of the kit's size (the layer's WIDTH, or the cut of the LEF's via definition for Via1), so an array carries its count times the figure. Read per um2, a Via1 would carry 14 uA.

The process specification also allows 0.36 mA on Metal1 lines of 0.16 to 0.36 um. The tool applies the per-width figure everywhere, which is the stricter one there. Contacts (0.3 mA each) are not checked, because a group's current is taken from the Metal1 over its contacts.

## Method

The net is found with KLayout's LayoutToNetlist on Metal1 to TopMetal2 and the cuts between them, from the cell's own pin label, and its source is the pin shape under that label. MIM plates are not part of the net, so no supply path may run through one.

Each metal of the net is cut into rectangles along its outline, each rectangle again wherever a neighbouring rectangle starts or ends along its edge, and further into tiles that are no longer than the rectangle is wide (0.1 um at the least). Neighbouring tiles are joined by the metal along their common edge times the layer's limit, and a cut joins the tiles above and below it by their common area times its limit per area. scipy's maximum_flow then gives the largest current from the pin to a group, which is the narrowest cut between them. The layer that carries most of that cut is printed as the narrowest.

A straight strap's width is counted exactly, and because every end of a neighbouring rectangle is a tile edge, so is a narrowing of any length. Inside a tile, current may turn or spread freely, so a cut that would have to cross a tile rather than run along its edges is overstated by less than the tile's side.

A uniform raster was tried first. At 0.1 um, ensil_iref's VDD net had 0.95 million cells and one flow to all its PMOS units took 150 s; at 0.2 um, 0.27 million cells and 6 s. On the three cells as first drawn the tiles give the same cuts as the 0.1 um raster (0.30 mA for ensil_rf's output stage, 2.80 mA for RL, 0.29 mA for RB) in about 2 s a cell on one core.

## Device groups

A group is a named box in layout/supply_groups.toml with the DC current that it draws from its net at ff_hot. Its sinks are the net's Metal1 over contacts on a device terminal inside the box: MOS sources and drains (N+ Activ outside NWell, P+ Activ inside it) and resistor heads (GatPoly under PolyRes). Contacts on substrate ties (pSD Activ outside NWell) and n-well ties (Activ inside NWell without pSD) never are, so a group reached only along a tie strip counts the strip's width. Boxes leave out dummies, which draw no current. ensil_amp holds the groups of the two cells that it places, moved to where it places them.

Each group is checked alone (its cut at least twice its current) and all groups of a net together: one flow from the pin, with each group's sink held to twice its current, must carry the sum. The second check catches a strap that several groups share.

The currents come from layout/supply_currents.sp, the operating point of the schematic at ff_hot. It runs as a bench of a configuration that includes signoff/ensil.toml, kept outside the project:

```
include = "signoff/ensil.toml"

[[bench]]
name = "supply_currents"
deck = "layout/supply_currents.sp"
```

`signoff sim build/straps/currents.toml supply_currents --corner ff_hot --schematic`, run at a93acdc, printed the currents below. M1's own current returns through SRC and coil_ls and is in no group.

| Cell | Net | Group | Devices | ff_hot current (mA) |
|---|---|---|---|---|
| ensil_iref | VSS | mna_row0, mna_row1 | 8 MNA units each | 0.437 each |
| ensil_iref | VSS | rb | MNB and MNR through RB | 0.271 |
| ensil_iref | VDD | pmos_row0 to pmos_row9 | the PMOS units of each row | 0.190 to 0.217 |
| ensil_rf | VSS | output | M3 and MD | 1.762 |
| ensil_rf | VSS | bias | MR1 and MS | 0.863 |
| ensil_rf | VDD | rl | RL | 1.705 |

## Results

Cuts in mA on the drawn GDS, before the straps (2cd7766) and after them (bebd0fc for ensil_iref, 52e2f53 for ensil_rf). A check holds at a ratio of cut to current of 2 or more.

| Cell | Net | Group | Current | Cut before | Narrowest | Cut after | Narrowest |
|---|---|---|---|---|---|---|---|
| ensil_iref | VSS | mna_row0 | 0.437 | 0.30 | Metal1 | 2.60 | Metal3 |
| ensil_iref | VSS | mna_row1 | 0.437 | 0.30 | Metal1 | 2.60 | Metal3 |
| ensil_iref | VSS | rb | 0.271 | 0.29 | Metal1 | 2.29 | Metal3 |
| ensil_iref | VSS | all together | 1.145 | 0.30 | Metal1 | 2.29 (all) | none |
| ensil_iref | VDD | each PMOS row | 0.190 to 0.217 | 2.00 | Via2 | 2.00 | Via2 |
| ensil_iref | VDD | all together | 2.075 | 4.15 (all) | none | 4.15 (all) | none |
| ensil_rf | VSS | output | 1.762 | 0.30 | Metal1 | 8.40 | Via2 |
| ensil_rf | VSS | bias | 0.863 | 0.30 | Metal1 | 13.2 | Metal2 |
| ensil_rf | VSS | all together | 2.625 | 0.30 | Metal1 | 5.25 (all) | none |
| ensil_rf | VDD | rl | 1.705 | 2.80 | Metal4 | 4.80 | Metal4 |

ensil_amp gives the same figures for each group as the cell that holds it, and every group holds there too (all VDD groups together 7.56 mA for 3.78 mA, all VSS groups 7.54 mA for 3.77 mA). Before the straps, ensil_iref's MNA rows and RB reached VSS only along the 0.3 um tie strips of the pair array's ring, and ensil_rf's output and bias groups along the 0.3 um tie strip that leaves its VSS pad.

In ensil_iref, a Metal3 line 1 um wide over the tie strip below each pair row takes MNA's sources up through a Via2 at the end of each source stripe. The lower line runs on to RB's bottom head, which it reaches through a row of Via2, and joins the VSS pad. The upper line reaches the pad through a Metal4 strap 2 um wide beside the ring. ensil_amp places ensil_iref 20 um above ensil_rf's bounding box, so it follows ensil_rf as it grows, and its TopMetal2 straps (6 and 8 um) carry far more than the groups need.

In ensil_rf, VSS comes down from a TopMetal1 trunk under the decoupling onto CF's bottom plates, and from there on metal5 to the output row's source bus and, over the core, to metal2 lines on the replica rows' tie strips. RL's VDD line on Metal4 is wide enough for 4.80 mA. The boxes of ensil_rf's groups in layout/supply_groups.toml were set on ensil_rf as drawn at 2cd7766. They still hold the groups' contacts, because the decoupling was added above the amplifier without moving it (MS, for example, stays at x 34, y 104). A box that holds no contact of its net makes the check miss with "no device contact on the net".

## Running it

`python3 tools/supply_straps.py build/gds/ensil_iref.gds ensil_iref` prints one line for each group and net with the cut, the current, their ratio, the narrowest layer, the resistance from the pin and the layer that holds most of it. The resistance is taken at 125 C unless `--temperature` gives another. It exits with 1 when a check misses, and its last line is then `supply_straps: ensil_iref: N of M supply checks miss twice their current`. It exits with 2, and says why, on a missing file, cell, pin label or pin shape, a layer without a limit or a resistance in the LEF, a temperature that is not a number, or a group table that it cannot read.

tests/faults/iref_strap_tie_width.patch draws the lower VSS line of ensil_iref 0.3 um wide. Each group alone still holds (mna_row0 1.20 mA, rb 0.89 mA), because the tie strips and the upper line share the load, but all groups together carry 2.07 of the 2.29 mA needed.
