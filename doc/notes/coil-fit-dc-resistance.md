# DC resistance of a fitted coil

## Failure

While coil_ls was retuned for the package, a candidate of 225 um outer size, 12 um width, 2 um spacing and 1.5 turns built without an error (`python3 -m spiral build`, L 1.125 nH, Q 21.8, fit error 0.0273 in S to 72 GHz). Its fitted subcircuit has a DC resistance of 0.0007 ohm, while the computed series resistance at DC is 0.699 ohm. coil_ls carries M1's drain current, and the missing 0.7 ohm raised it at tt from 2.551 mA with the 14 um candidate (whose fit holds 0.589 ohm against 0.590 computed) to 2.607 mA. Both figures come from the ac bench's deck at tt on the extracted ensil_rf of commit 054387d, run by hand with each candidate's ensil_coils.spice.

## Cause

Each half of the fitted T is a series resistor (ra, rb) followed by one skin branch, a resistor in parallel with an inductor. Only ra and rb carry DC. The fit is judged on S over the sweep and on L and Q at 2.44 GHz, and none of these sees DC, so for this geometry the fit put almost all of the loss into the parallel resistor (0.69 ohm across 9.8 nH) and left ra and rb at 0.0003 ohm each.

## Fix

The candidate was not used, and the chosen coil_ls (16 um) holds 0.507 ohm against 0.508 computed. The coil tool does not check the fitted DC resistance. tests/test_spiral_fit.py checks it for coil_lg alone. A check in `spiral build` of ra + rb against the computed DC resistance, within the 2% of that test, would refuse such a fit.
