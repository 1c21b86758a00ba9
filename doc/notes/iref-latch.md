# A second stable state in ensil_iref

With MNR's source on VSS, the reference had a second stable state once the PMOS units were widened to 80 um. An operating point at ss_cold landed there, with PGATE near 0.2 V, NGATE near the supply, NDRAIN near 1 V and about 5.8 mA drawn from the supply. A sweep of PGATE with the loop broken at MNR's drain showed three crossings at every corner (stable near 0.2 V, unstable near 0.35 V, and the wanted one).

## Cause

In that state every PMOS unit is fully on. MNA, even with its gate near the supply, cannot pull NDRAIN below MNR's threshold against 16 such units, and MNR keeps PGATE low. With 40 um units the state came and went with the mirror ratio and the resistor, and the mirror needs wide units for a low Vdsat at IBC.

## Fix

MNR's source is on RTOP. At high current the wide side's current lifts RTOP and takes MNR's gate drive away, so PGATE cannot be held low. The broken-loop sweep now crosses zero once in each of 135 cases of process, passives, temperature and supply, with 40 um and with 80 um units alike.
