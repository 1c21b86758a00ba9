# Cascode gate bias

## Failure

With the gate of M2 on a decoupled VDD, the drain of M1 sits at VDD less the Vgs of M2, which is 0.54 V or more at 1.32 V. The diode-connected replica cannot follow, because its lower device's drain is held below VG (about 0.55 V). The replica's cascode is then in triode, and M1 and the replica differ in Vds by 0.2 V or more at the fast corners. At L = 0.13 um that difference alone moves gm by 10 to 15% through DIBL, on top of the 12% that rppd contributes, so the gm rows could not hold at ff_cold.

## Fix

The replica in ensil_bias is a self-biased cascode. The reference current enters at IBC, flows through RC (2 kohm) into the drain of MR2, and the lower device MR1 takes its gate from that drain. The gate of MR2 sits at IBC, one I RC above VG. The core's cascode M2 takes its gate from the same node, through RV and the decoupling capacitor CVC (port VC). Since M2 and MR2 run at the same current density, both lower devices see the same drain voltage, about 0.3 V, at every supply. The product I RC follows the overdrive of the constant-gm reference, so the margin above Vdsat holds over the corners. ensil_bias gains the port VC and ensil_core takes VC in place of its decoupled VDD.

The fix costs no current. The PMOS output of the reference that feeds IBC must now stand 0.9 V at its drain, which leaves it about 0.18 V at 1.08 V.

## Shown by

The gm bench prints vds_m1_v and vds_replica_v side by side at every corner (see the README's table of results).
