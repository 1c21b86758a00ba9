# On-die decoupling

ensil_rf holds 112 pF of thin-oxide PMOS capacitance between VDD and VSS besides the five MIM units (3.34 pF) of the first layout. 48 pF are plain and keep the die's supply near 1.2 ohm at 2.44 GHz. 64 pF return to VSS through 5 ohm, which damps the resonance of the whole decoupling with the VDD and VSS bond wires (2.6 nH in series when both are 30% long) to a Q near 3 at 0.29 to 0.32 GHz. The decoupling is the subcircuit ensil_decap in spice/ensil_rf.spice, and ensil_rf places it once.

| Part | Devices | Value at tt |
|---|---|---|
| XCP, plain bank | sg13_lv_pmos w=160u l=1u ng=16, m=24, gate on VSS, source, drain and well on VDD | 48 pF |
| XCD, damped bank | the same unit, m=32, gate on DAMP | 64 pF |
| XRD | rppd w=10u l=1.27u, m=8, from DAMP to VSS | 5.0 ohm (4.6 at bcs, 5.4 at wcs) |
| XCD1 to XCD5 | cap_cmim, kept from the first layout | 3.34 pF |

## Device choice

PMOS with its gate on VSS leaks far less than NMOS with its gate on VDD, and MIM at about 1.5 fF per um2 would need some 70,000 um2 for the same capacitance. The figures below come from one device (w=10u, l=1u, ng=1) at each corner's models and temperature, gate at 0 V and the other terminals at the supply, with op for the leakage and an ac run at 10 MHz for the capacitance. The NMOS has its gate at the supply and the other terminals at 0 V. The capacitance is per um2 of drawn gate and includes the overlaps.

| Corner | Supply (V) | PMOS C at 1.08 V (fF/um2) | PMOS C at 1.32 V (fF/um2) | PMOS leakage (nA/pF) | NMOS leakage (nA/pF) |
|---|---|---|---|---|---|
| tt | 1.2 | 12.50 | 12.46 | 6.6 | 36.6 |
| ss_cold | 1.08 | 12.31 | 12.27 | 1.1 | 3.1 |
| ss_hot | 1.08 | 11.96 | 11.98 | 2.1 | 10.1 |
| ff_cold | 1.32 | 12.99 | 12.90 | 17.6 | 126.5 |
| ff_hot | 1.32 | 12.64 | 12.61 | 42.4 | 429 |

At l=2u the PMOS gives 12.35 fF/um2 and 6.4 nA/pF at tt, so the channel length moves neither figure by much. The capacitance is flat between 1.08 and 1.32 V, because the channel is in strong inversion at both.

## Channel resistance

The kit's MOS models run quasi-static unless rfmode=1, and Magic's netlist does not set it. The plain bank in ac (tt, 0.35 to 2.44 GHz) shows 0.24 to 0.33 mohm of series resistance with rfmode=0, so no run of the project sees the channel. With rfmode=1 the same bank shows 1.22 ohm. A sweep of one device's fingers at rfmode=1 splits this into 22.6 ohm per device, which does not depend on the fingers and comes from the model's gate-contact term (rgo), and 107 ohm per finger of w=10u and l=1u, which grows with l as 87 ohm per um and is the channel. The drawn gate rails contact every finger, so the channel part is the one that applies. For the 384 fingers of the plain bank it is 0.25 ohm, and for the damped bank 0.19 ohm beside 5 ohm of rppd. The damping is therefore drawn as rppd, so that the simulations hold what the silicon will, and l=1u keeps the plain bank's own resistance small against its 1.3 ohm of reactance at 2.44 GHz. At l=2u it would be about 1 ohm.

The metal from the pads to the rows adds an estimated 0.7 ohm to the plain bank (both TopMetal1 trunks fed from one end, the TopMetal2 VSS strap down the left edge and the metal5 stripes), which capacitance-only extraction does not show either. With it and the channel, the die's supply at 2.44 GHz would be near 1.3 ohm in place of 1.22.

## Sizing

The damping resistance and the split between the banks were chosen on the schematic with a deck of the same circuit as the supply_impedance bench (every bond wire 30% longer, RFIN terminated on the board), written before the bench and run at commit 2cd7766 with a trial decoupling. Each cell gives the largest impedance in ohm from 1 MHz to 20 GHz, at 0.28 to 0.32 GHz in every case.

| Units plain / damped | 4 ohm | 5 ohm | 6 ohm |
|---|---|---|---|
| 24 / 30 | 15.36 to 15.49 | 13.85 to 14.00 | 12.83 to 13.05 |
| 24 / 32 | 14.44 to 14.73 | 13.09 to 13.15 | 12.14 to 12.37 |
| 22 / 32 | 14.28 to 14.32 | 12.81 to 12.99 | 11.93 to 12.10 |

The ranges cover tt, ss_hot and ff_cold. More damping lowers the peak, and fewer plain units raise the impedance at 2.44 GHz (1.21 ohm with 24 plain units and 5 ohm at tt, 1.30 ohm with 22). 24 plain and 32 damped units through 5 ohm fill seven rows of eight and leave the peak near 13 ohm.

## Layout

The decoupling adds 105 um to ensil_rf, which is now 200 by 255 um, above the amplifier as it was drawn. The top-edge pads keep their x positions, and the layout note of ensil_rf gives the floor plan.

| Region (y, um) | Contents |
|---|---|
| 151.5 to 157.5 | VSS trunk (TopMetal1) from the VSS pad's strap across the cell, and down onto CF's bottom plates at x 58 to 106 |
| 159 to 194 | plain bank, three rows |
| 195.5 to 197.6 | eight rppd units (10 by 1.27 um), one under each column |
| 199 to 247 | damped bank, four rows |
| 248.2 to 254.2 | VDD trunk (TopMetal1), joined to the VDD pad's strap |

Each row holds eight units of `sg13_lv_pmos w 10 l 1 nf 16` (23 by 10.7 um) at a pitch of 23.5 um, with its n-well tie strip below it and its sources and drains joined on a metal2 band over the channels. The gate contacts of a row are joined by a metal1 rail with a metal2 rail over it. Four metal5 stripes cross every unit: two carry VDD from the upper trunk to every row's band, and two carry VSS from the lower trunk to the plain rows' gate rails. Above the resistors the second pair is cut and carries DAMP from the resistors' upper heads to the damped rows' rails. The rppd units stand outside the n-well between the banks, so their bulk is VSS as in the schematic.

## Results

From `signoff sim signoff/ensil.toml supply_impedance kick_open kick_short -j 2` at commit 31ebd78, with ensil_iref and ensil_rf extracted (Magic, capacitance only), every bond wire 30% longer for the impedance and the stated package for the kicks:

| Corner | Largest impedance (ohm) | At (GHz) | At 2.44 GHz (ohm) | Decoupling leakage (uA) | Kick, RFIN open (dB) | Kick, RFIN shorted (dB) |
|---|---|---|---|---|---|---|
| tt | 13.08 | 0.302 | 1.224 | 0.739 | -49.72 | -60.60 |
| ss_cold | 12.94 | 0.302 | 1.251 | 0.116 | -50.65 | -57.02 |
| ss_hot | 13.21 | 0.317 | 1.278 | 0.226 | -42.98 | -59.69 |
| ff_cold | 12.99 | 0.302 | 1.180 | 2.020 | -59.18 | -63.09 |
| ff_hot | 13.37 | 0.302 | 1.200 | 4.770 | -49.66 | -64.99 |

The sweep has 50 points a decade, so the frequency of the peak is known to about 5%. The supply_impedance row (at most 20 ohm) holds with 6.6 ohm to spare at every corner, kick_open (at most -20 dB) with 23 dB at ss_hot and kick_short with 37 dB at ss_cold.

The curves below were drawn by `python3 benches/supplymeas.py plot` from the five runs' supply_z.txt and from the run of the planted fault at tt (extracted, same commit with tests/faults/decoupling_removed.patch applied), which keeps only the MIM units.

![Die supply impedance](decoupling-impedance.png)

tests/faults/decoupling_removed.patch leaves the decoupling out of both the schematic and the layout. On a copy of commit 31ebd78 with the patch applied, DRC and LVS of ensil_rf stay clean and the bench at tt (extracted) gives 47.2 ohm at 1.38 GHz and 17.6 ohm at 2.44 GHz, so the supply_impedance row catches it.

The leakage is the decoupling alone (xleak in the bench, from the schematic of ensil_decap), 6.6 nA/pF at tt and 42.6 nA/pF at ff_hot. A later power-down budget of 2 uA at tt and 20 uA at every corner keeps 1.3 uA and 15.2 uA for everything else.

The decoupling leaves the gain within 0.1 dB of the gain with ideal VDD and VSS wires at tt (ac bench at tt, extracted, commit 52e2f53 with the coils of that time: 19.99 dB in the package against 19.88 dB with ideal VDD and VSS wires, and 17.40 dB at its parent 5321194 with the MIM units alone). It does not bring the supply ripple at OUT to the -15 dB of the supply_rejection row: an ideal 10 nF added across the die's supply moves it only from +4.36 to +3.93 dB in the same run, because the ripple reaches the input through the die's VSS, which moves against the board's ground by half the ripple whatever the decoupling. The note on the supply ripple at OUT gives the cause and the attempts.

## Supply straps and M1's bias

The VSS and VDD straps of ensil_rf pass tools/supply_straps.py (ff_hot currents of layout/supply_groups.toml, build/gds/ensil_rf.gds at commit 31ebd78):

| Net | Group | Current (mA) | Cut (mA) | Narrowest |
|---|---|---|---|---|
| VSS | output (M3, MD) | 1.762 | 8.40 | Via2 |
| VSS | bias (MR1, MS) | 0.863 | 13.2 | Metal2 |
| VSS | all together | 2.625 | 5.25 of 5.25 needed | |
| VDD | rl | 1.705 | 4.80 | Metal4 |

The straps' resistance from the VSS pin to the replica's sources is about 0.47 ohm shared with the output stage (the TopMetal2 strap down the left edge, the TopMetal1 trunk and CF's bottom plates) and 0.1 ohm of the replica's own (the metal5 straps over the core), by the kit's sheet resistances in Magic's extraction rules (tt: 88 mohm per square on Metal2 to Metal5, 18 on TopMetal1, 11 on TopMetal2; the worst case 103, 21 and 15 gives 0.58 ohm shared). An operating point of the schematic (commit 52e2f53) with these resistances between the VSS pin and the bias and output stages' VSS, and 0.17 ohm of the output stage's own, moves M1's current by 1.20% at tt, 1.26% at ss_cold, 1.24% at ss_hot, 1.36% at ff_cold and 1.32% at ff_hot (the worst-case values at the slow corners), under the 2% that the straps are held to.
