# The replica's cascode in triode

In the first cut of ensil_bias (four groups each of MR1 and MR2, RC of 1.7 kohm, MR1's gate directly on MR2's drain), MR2 left saturation at the fast, hot cases. Its Vds less vdss was -17 mV at ff_hot, -11 mV at fast, 125 C, 1.08 V with wcs passives and -13 mV with bcs passives. M1's drain then sat 55 mV above the replica's at ff_hot, against 32 mV at tt (operating points on the schematic, 2026-12-25).

## Cause

With MR1's gate on MR2's drain, the two drains of the stack share exactly Vgs(MR1): Vds(MR1) + Vds(MR2) = Vgs(MR1). At fast transistors and 125 C, Vgs(MR1) is 0.46 V while vdss is 0.20 V for MR1 and 0.17 to 0.22 V for MR2 (depending on its width), so no choice of RC leaves 50 mV on both. A wider cascode lowers MR2's vdss, but only towards its weak-inversion floor. With IBC at 640 uA the sum of the two margins, which RC only shares out, at fast, 125 C, 1.08 V and wcs passives was:

| M2 and MR2 against M1 and MR1 | 1x | 2x | 4x | 8x | 16x |
|---|---|---|---|---|---|
| sum of the two margins (mV) | 50 | 70 | 81 | 85 | 87 |

Both margins at 50 mV need 100 mV.

## Fix

MR1's gate (GATE) is taken from STACK through RS (5.2 kohm), and MS, one finger of the unit, draws 10 to 16 uA from GATE. STACK then sits 59 to 77 mV above GATE, which adds to the voltage that the two drains share. RC was lowered to 228 ohm so that the extra voltage goes to MR2, and the cascode runs at half of M1's density (see the note on IBC's headroom). The smallest margins over the five corners and the crossings are now 61 mV (MR1) and 82 mV (MR2) at fast, 125 C, 1.08 V and wcs passives, 90 mV (M1) at ss_cold and 590 mV (M2) at fast, 125 C, 1.08 V and bcs passives. The gap between M1's drain and the replica's is 47 mV at ff_hot.
