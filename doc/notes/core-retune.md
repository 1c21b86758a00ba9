# Core retune after the cascode grew

When M2 went from 64 to 128 unit groups, its drain capacitance moved the load tank from 2.44 to 2.32 GHz at tt (2.25 GHz at ss_hot). Gain at 2.44 GHz fell from 26.4 to 26.1 dB at tt and from 24.4 to 23.0 dB at ss_hot, and NF rose from 2.86 to 2.97 dB at ss_hot (ac and noise decks with the stand-in reference, schematic, 2026-12-25).

## Cause

M2's drain is on DRN, so every added group adds to the tank's capacitance. Drawing M1 and M2 as vectored unit groups (see the note on M1's mismatch draw) added junction area on SRC and MID as well, because each group carries its own outer source diffusions. That moved the input match's minimum from 2.46 to 2.42 GHz at tt and raised NF by another 0.1 dB.

## Fix

CTR went from 24 x 24 um to 22 x 22 um, which brings the tank back to 2.41 GHz at tt, and CEX from 15.5 x 15.5 um to 14.5 x 14.5 um, which puts the match's minimum back at 2.46 GHz. The ac, noise and sp benches (`signoff sim`, schematic, stand-in reference, 2026-12-25) now give:

| Corner | gain_db | s11_db | nf_db | mu_min |
|---|---|---|---|---|
| tt | 26.23 | -24.1 | 2.00 | 1.093 |
| ss_cold | 25.20 | -21.0 | 1.79 | 1.087 |
| ss_hot | 24.01 | -25.7 | 2.95 | 1.091 |
| ff_cold | 27.02 | -19.7 | 1.50 | 1.084 |
| ff_hot | 26.27 | -17.1 | 2.41 | 1.082 |

Against the first cut, the wider cascode costs 0.04 to 0.09 dB of NF at the five corners and 0.2 to 0.5 dB of gain at tt and the slow corners (the fast corners gain 0.1 dB), and S11 stays below -17 dB.
