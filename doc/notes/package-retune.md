# Input match in the package

In the package the input loop runs from the board through the RFIN bond wire (1 nH), the pad with its ESD pair, coil_lg, M1 and coil_ls to VSSRF, and back to the board through the two VSSRF wires (0.5 nH together). coil_lg and coil_ls are sized for that loop with ensil_rf's drawn decoupling (48 pF plain and 64 pF through 5 ohm) in place. Both keep their outer size and the fraction of their last turn, so the placement, the leads and the sides on which the inner ends leave are unchanged.

| Coil | Outer, width, spacing, turns | L | Q | R | Self-resonance | Fit error in S | DC resistance, fitted and computed |
|---|---|---|---|---|---|---|---|
| coil_lg, before | 220, 10, 2 um, 5.75 | 6.459 nH | 16.7 | 5.94 ohm | 14.37 GHz | 0.0215 to 28.8 GHz | 2.40, 2.40 ohm |
| coil_lg | 220, 8.75, 2 um, 4.75 | 6.024 nH | 16.9 | 5.45 ohm | 15.00 GHz | 0.0168 to 31.2 GHz | 2.53, 2.53 ohm |
| coil_ls, before | 225, 24, 2 um, 2.5 | 1.354 nH | 33.4 | 0.62 ohm | 31.20 GHz | 0.0231 to 62.4 GHz | 0.461, 0.457 ohm |
| coil_ls | 225, 16, 2 um, 1.5 | 0.997 nH | 26.2 | 0.58 ohm | 37.55 GHz | 0.0264 to 76.8 GHz | 0.507, 0.508 ohm |

L, Q and R are at 2.44 GHz, tt and 27 C, as `make coils` prints them. The mutuals at the placement are 23.20 pH between coil_lg and coil_ls (22.99 before), -0.57 pH between coil_lg and coil_ld (-0.40) and -2.20 pH between coil_ls and coil_ld (1.58).

## Results

The figures come from `signoff sim signoff/ensil.toml ac noise sp` at commit 9e17333 on the extracted cells (Magic, capacitance only), with the coils' fitted models. At ss_cold the bias cross-check of that commit stopped the benches (bias-check-ss-cold.md), and the ss_cold row comes from the same benches at commit 5f21e92, whose cross-check settles longer and whose cells and coils are those of 9e17333.

| Corner | Gain (dB) | Worst S11 in band (dB) | S11 minimum (GHz) | NF (dB) | mu_min | mu_band_min (GHz) | Supply to OUT (dB) |
|---|---|---|---|---|---|---|---|
| tt | 20.68 | -14.59 | 2.43 | 2.28 | 1.051 | 1.495 (1.62) | +4.70 |
| ss_cold | 19.66 | -13.23 | 2.39 | 2.10 | 1.051 | 1.669 (1.70) | +3.74 |
| ss_hot | 18.44 | -14.69 | 2.39 | 3.43 | 1.051 | 1.712 (1.74) | +2.86 |
| ff_cold | 21.26 | -14.54 | 2.46 | 1.67 | 1.051 | 1.427 (1.58) | +4.98 |
| ff_hot | 20.57 | -14.78 | 2.50 | 2.69 | 1.051 | 1.433 (1.62) | +4.50 |

The design targets are met at every corner with these margins:

| Target | Worst | Corner |
|---|---|---|
| NF at most 3.5 dB | 3.43 dB | ss_hot |
| gain at least 18 dB | 18.44 dB | ss_hot |
| S11 at most -12 dB | -13.23 dB | ss_cold |
| mu at least 1 from 1 MHz to 20 GHz | 1.051 at 1 MHz | every corner |
| S11 minimum at tt within 2.40 to 2.48 GHz | 2.43 GHz | tt |

The specification's limits (NF 5 dB, gain 10 dB, S11 -8 dB) hold with at least 1.57, 8.44 and 5.23 dB to spare. mu_min lies at 1 MHz at every corner, where the mixer's 2 kohm sets it. Where the amplifier has gain, the smaller of mu and mu' is 1.427 or more. M1 draws 2.559 mA at tt. The model bench at tt (`signoff sim signoff/ensil.toml model --corner tt`, same commit, extracted) runs with the package fixture and gives gain_error_db 0.257 dB (transistors 20.68 dB, model 20.93 dB) and iip3_dbm -5.37.

With the three K couplings of the coils removed from ensil_coils.spice, the worst S11 in the band is 0.2 to 0.5 dB worse over the corners, the gain 0.05 to 0.07 dB higher and NF 0.01 dB lower (scratch decks, same cells).

## Failure in the package

With the coils sized for an ideal package, the first runs in the package model gave a match far below the band and lost gain and noise figure (`signoff sim signoff/ensil.toml ac noise sp`, commit 5321194, extracted, no decoupling beyond the old 3.34 pF):

| Corner | Gain (dB) | Worst S11 (dB) | S11 minimum (GHz) | NF (dB) | Supply to OUT (dB) |
|---|---|---|---|---|---|
| tt | 17.40 | -9.43 | 2.26 | 3.08 | +8.49 |
| ss_hot | 16.94 | -9.57 | 2.22 | 4.17 | +7.97 |
| ff_cold | 16.55 | -10.24 | 2.31 | 2.48 | +7.83 |
| ff_hot | 16.13 | -10.76 | 2.33 | 3.80 | +7.56 |

ss_cold gave no figure, because the bias cross-check stopped the benches there.

## Cause

The RFIN and VSSRF wires add 1.5 nH to the input loop and pull its series resonance down. The VDD wire resonates with the die's 3.34 pF near 2.76 GHz and costs gain and noise figure, which the on-die decoupling removes. With a stand-in for the decoupling (50 pF plain and 60 pF through 4 ohm between VDD and VSS in local copies of the three benches, never committed), the old coils gave at tt gain 20.21 dB, worst S11 -14.61 dB with its minimum at 2.33 GHz, NF 2.43 dB, and an input impedance of 43.0 + j14.1 ohm at 2.44 GHz.

Shrinking each coil by its own wire does not centre the match, because the real part of the input falls with coil_ls. It follows the source inductance, whether coil_ls or the VSSRF wires, by about 17 to 20 ohm per nH at 2.44 GHz. The RFIN wire leaves it unchanged, and the die's VSS wire takes about 7 ohm of it. Trials at tt with the stand-in, on scratch copies of the ac and noise decks that signoff wrote for commit 5321194 (extracted, bias cross-check left out):

| coil_lg | coil_ls | Input impedance at 2.44 GHz (ohm) | S11 minimum (GHz) | Worst S11 (dB) | Gain (dB) | NF (dB) |
|---|---|---|---|---|---|---|
| 6.459 nH (before) | 1.354 nH (before) | 43.0 + j14.1 | 2.33 | -14.61 | 20.21 | 2.43 |
| 5.428 nH (220, 11 um, 5.25) | 0.831 nH (225, 28 um, 1.75) | 31.9 + j4.6 | 2.59 | -12.22 | 21.38 | 2.14 |
| 6.153 nH (220, 8.5 um, 4.75) | 0.797 nH (225, 24 um, 1.5) | 33.3 + j15.2 | 2.36 | -11.35 | 21.29 | 2.20 |
| 5.897 nH (220, 9 um, 4.75) | 1.354 nH (225, 24 um, 2.5) | 42.1 + j6.2 | 2.43 | -18.82 | 20.31 | 2.34 |
| 5.897 nH (220, 9 um, 4.75) | 1.295 nH (225, 25 um, 2.5) | 41.2 + j6.9 | 2.43 | -17.93 | 20.41 | 2.32 |

In the same decks with coil_lg at 5.428 nH and coil_ls at 1.354 nH, the real part at 2.44 GHz was 40.9 ohm. Without the VSSRF wires it fell to 32.3 ohm, and without the RFIN wire it stayed at 40.9 ohm. With the old coils and the VSS wire set to zero it rose from 43.0 to 49.9 ohm.

## Fix

The last row of the trials was committed first (277e249). On the stand-in it met every target, with NF 3.42 dB and gain 18.67 dB at ss_hot and a worst S11 of -15.51 dB at ss_cold. On the drawn decoupling (commit 054387d) the same coils gave NF 3.500 dB and gain 18.05 dB at ss_hot, and their worst S11 was -16.60 dB at ss_cold (scratch decks of that commit's extracted cells). The drawn cell puts 104 fF from DRN to VSS against 61 fF before, so the gain peaks at 2.41 GHz at tt (2.45 GHz on the old cell with the stand-in) and at 2.34 GHz at ss_hot. A smaller CTR gains little there (19 um: 18.27 dB and 3.48 dB at ss_hot, 18.5 um: 18.38 dB and 3.48 dB, scratch decks), so the match gave up some of its margin instead. A smaller coil_ls lowers the real part and raises the gain, and coil_lg grows to keep the minimum at tt near 2.44 GHz. Worst figures over the five corners on the drawn decoupling (scratch decks of commit 054387d):

| coil_lg | coil_ls | Worst NF (dB) | Worst gain (dB) | Worst S11 (dB) | S11 minimum at tt (GHz) |
|---|---|---|---|---|---|
| 5.897 nH | 1.295 nH (25 um, 2.5) | 3.500 | 18.05 | -16.60 | 2.43 |
| 6.024 nH | 1.058 nH (14 um, 1.5) | 3.464 | 18.33 | -13.75 | 2.42 |
| 6.024 nH | 0.997 nH (16 um, 1.5) | 3.429 | 18.44 | -13.23 | 2.43 |
| 6.153 nH | 0.941 nH (18 um, 1.5) | 3.428 | 18.51 | -12.23 | 2.39 |

The third row is the committed design. A coil_ls of 2.0 turns was not used, because its inner end moves to the other side and its mutual with coil_ld rose to 8 to 10 pH, the harmful sign.
