# M1's mismatch draw

With the replica grown to 16 groups and the stand-in reference scaled fourfold, 30 fixed-seed samples at ff_cold still spread with a sigma of 2.9% and reached +18.0%, while ss_hot gave 1.6% and -15.8% (gm bench deck run by hand, schematic, 2026-12-25). M1 and M2 were then each one device of w = 256 um and ng = 256.

## Cause

The kit's mismatch model draws a threshold shift that scales with the gate area, and also a length deviation with a sigma of 2 nm for each instance, whatever its size. One instance for all of M1 therefore carries a full 2 nm length draw (1.5% of L) that 64 separate groups would average, and at ff_cold that draw moves M1's current more than anything in the replica.

## Fix

M1 and M2 are vectored instances of the unit group (M1[63:0], M2[127:0]), as the replica is, so each group keeps its own draw. The same samples at ff_cold then spread with a sigma of 1.5% and reached +15.1%. The junction area that this adds is covered in the note on the core retune.

The figures of the final circuit, which include the reference's own mismatch, are in the note on the cascode gate bias.
