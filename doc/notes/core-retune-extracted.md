# Core retune for the drawn wiring

CTR and CEX were sized on the schematic, which carries no wiring on DRN, VG or SRC. On the first extracted ensil_rf the load tank peaked at 2.30 GHz at tt against 2.51 GHz on the schematic, and the gain at 2.44 GHz fell to 16.98 dB at ss_hot and 17.98 dB at ss_cold. The design aims at 18 dB or more at every corner on the extracted transistors (the specification's limit is 10 dB), so both slow corners missed it (ac bench, `signoff run signoff/ensil_rf.toml`, extracted cell, 2026-12-25).

## Cause

The drawn cell adds 223 fF of wiring on DRN (86 fF of it to MID, 61 fF to VSS and 39 fF to VC), and G3 loads DRN further through CC. Added to CTR, this pulls the tank about 8% lower at every corner (2.30 GHz at tt, 2.24 GHz at the slow corners with wcs MIM, 2.37 GHz at the fast ones with bcs MIM), so the slow corners sit well below the band on the tank's skirt. The gate side moves less. VG carries 139 fF of wiring, of which 16 fF to SRC lies directly across CEX and adds to Ct.

## Fix

CTR goes from 22 to 19.5 um square and CEX from 14.5 to 13.5 um square, in xschem/ensil_core.sch and in layout/ensil_rf.tcl. CTR now sits against the right edge, centred on the DRN pad as before, and CEX keeps its upper right corner so that its two connections are unchanged. The DRN and VDD straps to CTR were extended to its new plates. The extracted wiring is the same within 1 fF on every net (1282 fF in all).

The sizes come from scratch sweeps in ngspice on the extracted netlist of the 22 um layout, with the two capacitors resized in the netlist (ac and noise decks of the benches, five corners, 2026-12-25). With CEX at 14.5 um, the gain at 2.44 GHz against CTR was:

| CTR (um) | 22 | 20 | 19 | 18 | 17 | 16 |
|---|---|---|---|---|---|---|
| gain at tt (dB) | 20.11 | 21.05 | 20.88 | 20.37 | 19.68 | 18.91 |
| gain at ss_hot (dB) | 16.98 | 18.83 | 19.19 | 19.09 | 18.61 | 17.92 |
| tank peak at tt (GHz) | 2.30 | 2.41 | 2.46 | 2.52 | 2.57 | 2.63 |

19.5 um centres the extracted tank on 2.44 GHz at tt, and its least gain over the corners lies within 0.15 dB of the best in the sweep. A smaller CEX then raised the gain and lowered the noise figure at every corner, while the input match's minimum moved up. With CTR at 19.5 um:

| CEX (um) | 15 | 14 | 13.5 | 13 | 12 | 10 |
|---|---|---|---|---|---|---|
| S11 minimum at tt (GHz) | 2.41 | 2.46 | 2.48 | 2.49 | 2.52 | 2.57 |
| worst S11 over the corners and the band (dB) | -13.4 | -15.3 | -15.4 | -14.9 | -14.0 | -12.2 |
| NF at tt (dB) | 2.31 | 2.23 | 2.20 | 2.17 | 2.13 | 2.07 |
| NF at ss_hot (dB) | 3.45 | 3.32 | 3.27 | 3.22 | 3.14 | 3.03 |

13.5 um is the smallest CEX that keeps the S11 minimum at tt inside 2.40 to 2.48 GHz (at 2.478 GHz), and its worst S11 is that of 14 um within 0.1 dB. At 14 um the noise figure at both fast corners would have stayed 0.01 dB above its value before the retune.

## Results

Extracted figures come from `signoff run signoff/ensil_rf.toml` (DRC with no violation, LVS matching 284 devices and 8 ports, ac bench at the five corners, 2026-12-25). Schematic figures come from the same ac bench through `signoff sim` with --schematic (build/spice/ensil_rf.spice, no wire loads) on the same day. The noise figure comes from the noise bench (benches/noise.sp) through `signoff sim` on the extracted and on the schematic cell, in a scratch configuration equal to signoff/ensil_rf.toml with the noise and sp benches of signoff/ensil.toml added, on the same day. ensil_iref is its schematic in every run, and M1 draws the same current in all of them (2.56 mA at tt).

| Corner | Gain, extracted (dB) | Gain, schematic (dB) | S11, extracted (dB) | S11, schematic (dB) | NF, extracted (dB) | NF, schematic (dB) | Gain peak, extracted (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 21.24 | 19.32 | -17.34 | -15.08 | 2.20 | 2.26 | 2.44 |
| ss_cold | 20.55 | 19.44 | -16.38 | -19.30 | 1.99 | 1.96 | 2.38 |
| ss_hot | 19.32 | 18.80 | -18.49 | -17.16 | 3.27 | 3.19 | 2.37 |
| ff_cold | 21.49 | 18.98 | -15.98 | -13.38 | 1.64 | 1.75 | 2.50 |
| ff_hot | 20.88 | 18.60 | -15.38 | -11.82 | 2.63 | 2.80 | 2.50 |

Before the retune the same runs gave these figures on the extracted cell:

| Corner | Gain (dB) | S11 (dB) | NF (dB) |
|---|---|---|---|
| tt | 20.11 | -21.09 | 2.31 |
| ss_cold | 17.98 | -17.15 | 2.22 |
| ss_hot | 16.98 | -19.43 | 3.61 |
| ff_cold | 21.70 | -20.46 | 1.65 |
| ff_hot | 20.96 | -20.56 | 2.65 |

The extracted cell now gives 18 dB or more at every corner, with 1.3 dB to spare at ss_hot. The noise figure is lower than before at every corner (0.35 dB at ss_hot, 0.01 to 0.02 dB at the fast corners), and the worst S11 in the band is -15.4 dB at ff_hot against the specification's -8 dB. The schematic alone now peaks at 2.61 to 2.77 GHz and gives 18.6 to 19.4 dB, because it lacks the wiring that the sizes allow for. The least stability factor (sp bench, 0.1 to 20 GHz) stays at 1.064 to 1.074 on both, at 0.1 GHz, as before the retune.

The ac bench's gain from the supply to OUT on the extracted cell rose from between 3.3 and 6.4 dB to between 6.0 and 7.0 dB over the corners, because the tank is now tuned to the band. No row holds this figure, and the bench drives VDD from an ideal source, so the cell's own decoupling does not enter it.
