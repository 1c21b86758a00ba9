# Supply to OUT in the package

## Failure

With ensil_rf's drawn decoupling in place, the ac bench's gain from the board side of VDD to OUT at 2.44 GHz is +2.86 to +4.98 dB over the corners (+4.70 dB at tt), where -10 dB or less was the aim for the package (`signoff sim signoff/ensil.toml ac`, commit 9e17333, extracted). The coils hardly move it: +4.06 dB at tt with the coils of commit 277e249 on the same cells.

## Cause

At 2.44 GHz the decoupling holds the die's VDD and VSS together, so the VDD and VSS wires form a divider for the drive, and the whole die moves by L_VSS / (L_VDD + L_VSS) of it against the board's ground. RFIN and VSSRF return to that ground, while M2's gate, the tank, the output stage and the load are referred to the die's VSS, so the amplifier takes the move as an input. The figure follows the ratio of the two wires and not their length. Scratch copies of the ac deck at tt, on the extracted cells of commit 054387d with the coils of commit 9e17333:

| VDD wire (nH) | VSS wire (nH) | VSSRF wires (nH) | Supply to OUT (dB) | Input at 2.44 GHz (ohm) |
|---|---|---|---|---|
| 1 | 1 | 0.5 | +4.70 | 38.7 + j12.1 |
| 0.7 | 0.7 | 0.35 | +4.75 | |
| 1.3 | 1.3 | 0.65 | +4.72 | |
| 1 | 0.5 | 0.5 | +1.28 | |
| 1 | 0.5 | 0.25 | +1.74 | |
| 1 | 1 | 0.25 | +5.18 | |
| 0 | 1 | 0.5 | +10.31 | |
| 1 | 0 | 0.5 | -13.31 | 44.5 + j12.0 |

The rows with all wires scaled come from the bond-wire spread runs (bond-wire-spread.md). With the old coils and the stand-in decoupling the same move took 7 ohm off the real part of the input (43.0 against 49.9 ohm without the VSS wire), which the retune of coil_ls makes up (package-retune.md). Moving the RFIN ESD diode's return from VSSRF to VSS changed the figure by 0.35 dB, so that path is not the cause.

## Fix

Open. A lower VSS inductance against VDD's reduces the move (halving the VSS wire gives +1.28 dB), and in these runs only a VSS wire of zero reaches -10 dB or less. No row holds the figure, and the coils cannot change it.
