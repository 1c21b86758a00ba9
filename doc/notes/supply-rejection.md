# Supply ripple at OUT in the package

With the package and the 112 pF of decoupling in place, the gain from the board side of VDD to OUT across the mixer load at 2.44 GHz is +4.06 dB at tt (ac bench, extracted ensil_iref and ensil_rf, commit 054387d plus the rows of the next commit). The row supply_rejection asks -15 dB or less. The same deck on the schematic gives -1.81 dB.

## Cause

The ripple current that the decoupling draws returns through the VSS bond wire, so the die's VSS moves by about half the ripple: -5.3 dB at VSS and -5.7 dB at VDD against the board, with VDD less VSS only 1.2 ohm times that current. The decoupling cannot change this share, which is set by the two wires' inductances. The input, however, is referred to the board's ground: the source drives RFIN_BOARD, and coil_ls returns through VSSRF. Everything on the die that is referred to VSS therefore carries a 0.55 V ripple against M1's source. Three paths bring it into the core:

- the cascode gate VC, which CVC holds to VSS, so that M2 moves MID and the tank against M1;
- M1's bulk, which is the substrate (body effect, and the source and gate junction capacitances to it);
- the capacitance of the gate and source routes to the substrate (74 fF on VG and 49 fF on SRC in the extraction).

M1's gate-source voltage then carries -22 dB of the ripple on the extracted cells, and the gain from it to OUT is about 24 dB. The output stage itself rejects the common ripple, because DRN follows VDD through coil_ld and M3's gate and source move together.

## Attempts

Each was run with the supply ac step of the ac bench at tt, on the deck that signoff wrote for the extracted cells, with one connection of the extracted netlist changed by hand. None of the changes is drawn.

| Attempt | Supply to OUT (dB) | Gain (dB) | Worst S11 (dB) | Smallest mu | Verdict |
|---|---|---|---|---|---|
| as drawn | +4.06 | 20.19 | -19.27 | 1.051 | the design |
| CVC returned to SRC instead of VSS | -3.04 | 18.60 | -6.97 | -1.85 at 4.68 GHz | unstable, refused |
| CVC returned to VSSRF instead of VSS | -1.70 | 19.93 | -15.45 | 1.051 (1.68 where there is gain) | 5.8 dB better, not drawn |
| CVC to SRC and M1's bulk tied to SRC | -4.83 | | | | M1's bulk is the substrate, so this cannot be built |

On the schematic the same diagnostics give -1.81 dB as drawn, -10.07 dB with CVC on SRC, -2.78 dB with M1's bulk on SRC and -15.81 dB with both. Two VSS bond wires in parallel (0.5 nH) give +0.67 dB on the extracted cells, which the stated package does not allow.

## Wire ratio

With the retuned coils (commit 9e17333, extracted) the figure is +2.86 to +4.98 dB over the corners and +4.70 dB at tt. It follows the ratio of the VSS and VDD wires and not their common length. Scratch copies of the ac deck at tt on the same cells, with the wires set as listed:

| VDD wire (nH) | VSS wire (nH) | VSSRF wires (nH) | Supply to OUT (dB) |
|---|---|---|---|
| 1 | 1 | 0.5 | +4.70 |
| 0.7 | 0.7 | 0.35 | +4.75 |
| 1.3 | 1.3 | 0.65 | +4.72 |
| 1 | 0.5 | 0.5 | +1.28 |
| 1 | 0.5 | 0.25 | +1.74 |
| 1 | 1 | 0.25 | +5.18 |
| 0 | 1 | 0.5 | +10.31 |
| 1 | 0 | 0.5 | -13.31 |

The rows with every wire scaled are the runs of bond-wire-spread.md. Returning the RFIN ESD diode to VSS instead of VSSRF moved the figure by 0.35 dB. The same ripple of the die's VSS takes about 7 ohm off the real part of the input, which the coils make up (package-retune.md).

## Result

The row stays unmet and is listed in signoff/pending. To reach -15 dB, M1's gate-source voltage would have to carry less than -39 dB of the board's ripple while the substrate under it moves by -5.3 dB, which no return of CVC gives and which the shared substrate of SG13G2's thin-oxide NMOS does not allow. Returning CVC to VSSRF is the one change that helps and keeps the other rows, and it stays open as a layout change.
