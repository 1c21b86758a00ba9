# Third-order terms of the model from the third harmonic

The first cut of the model bench took each stage's third-order coefficient a3 from the third harmonic at the port, with the stage driven at 2.44 GHz. At tt (extracted cells, 2026-12-25) the model then gave an input IIP3 of -13.35 dBm, while the transistors' two-tone run gives about -6 dBm. With M1's terms set to zero the model still gave -12.9 dBm, so the output stage set the figure, and its a3 (0.030 A/V^3) was five times too large.

## Cause

The third harmonic lies at 7.3 GHz. There the device's nonlinear capacitances add to the current at the port, and M3 sits near the bias where its static a3 passes through zero, so the harmonic is mostly the capacitive part. Intermodulation near 2.44 GHz does not see it. The a3 of M3 also changed by a third between drives of 25 and 50 mV at DRN.

## Fix

a3 comes from the change of the tone's own transfer with drive level (three levels, fitted against the square of the level with a fifth-order term beside it), which is the same mechanism that the two-tone products near the tone see. The second harmonic still gives a2, and the Volterra product of a2 with the second harmonic and the DC shift that the network returns to the controlling voltage is taken out of the tone's change. M3's a3 became 0.0068 A/V^3 and the model's IIP3 -5.86 dBm at tt. tests/test_modelfit.py recovers known a2 and a3 (both signs, and with a fifth-order term present) from synthetic drives.
