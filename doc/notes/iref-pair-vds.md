# The pair's Vds in ensil_iref

The first cut of ensil_iref was a plain beta multiplier, with the narrow side diode-connected and the wide side's drain on the PMOS mirror diode. Its narrow-side gm moved by -21% at ss_cold and +21% at ff_hot against tt, while 1/R moves by -9% and +8% only.

## Cause

The wide side's drain sat at VDD less the PMOS diode's Vsg, and the narrow side's at its own Vgs. The wide side's Vds was thus 0.06 V lower than the narrow side's at ss_cold and 0.36 V higher at ff_hot. At L = 0.13 um, DIBL turns such a difference into a threshold shift that is comparable to the drop on the resistor, so the constant-gm condition no longer held. A cascode on the wide side was not possible, because its gate would need about 1.1 V, above the lowest supply.

## Fix

The wide side is now the diode, so its Vds is its own Vgs. The narrow side's drain is held by MNR, which runs at the wide side's density from the same source node, so NDRAIN settles within 0.04 V of NGATE at every corner. The product of gm and R then stays within 1.5% of its typical value over the five corners.
