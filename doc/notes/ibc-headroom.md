# IBC's headroom

MPC, the PMOS output of ensil_iref that drives IBC, kept only 6 mV above its vdss at slow transistors, bcs passives, 1.08 V and 125 C, where IBC sat at 0.908 V (0.172 V below the supply). At ss_hot the node was at 0.868 V (operating points on the schematic with the first cut of ensil_bias, 2026-12-25).

## Cause

The IBC node is MR2's gate, so V(IBC) = Vds(MR1) + Vgs(MR2). Vds(MR1) is held near M1's, and MR2 ran at M1's density, where its Vgs at slow transistors, 125 C and bcs passives was 0.63 V with its body effect.

## Fix

M2 and MR2 run at half of M1's density (128 and 32 unit groups), which lowers Vgs(MR2) in that case from 0.63 to 0.56 V, while Vds(MR1) stays near 0.28 V. The level shift of RS and MS (see the note on the replica's saturation) keeps MR2 in saturation with the lower Vgs. With the stand-in reference of 640 uA (a scratch copy of ensil_iref scaled fourfold), VDD less V(IBC) at 1.08 V and 125 C is now at least 0.235 V, at slow transistors with bcs passives. The note on the cascode gate bias lists V(IBC) for every corner and crossing. MPC's margin in the stand-in at 1.08 V and 125 C is:

| Process and passives | MPC's margin (mV) |
|---|---|
| ss, wcs (ss_hot) | 112 |
| ss, bcs | 69 |
| tt, typical | 146 |
| ff, wcs | 228 |
| ff, bcs | 186 |

With the cascode at M1's density and the same level shift, the smallest headroom at 1.08 V and 125 C was 0.188 V (at ss and bcs passives). MPC's margins above are those of the stand-in, whose output units match today's MPC. They move with the reference's own design.
