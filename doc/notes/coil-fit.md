# Coil fit

## Failure

The phase lag lowers the series inductance of the computed pi model as the frequency rises (coil_lg falls from 6.26 nH to 4.64 nH at 20 GHz), while its arm capacitances rise. A single pi section cannot follow this with positive elements, because a bridging capacitance across the series branch raises the apparent inductance with frequency rather than lowering it.

Once the subcircuit had a middle node, the first fit weighted the S error over the whole sweep and the input impedance below self-resonance equally. coil_ls, whose sweep runs to 94 GHz, then missed the inductance limit (`spiral: error: coil_ls: fitted L at 2.44 GHz is 2.1% off (limit 2%)`). Weighting the band below 5 GHz ten times moved its largest S error to 0.047 to 0.048, just inside the limit of 0.05.

Inductor B of Krafesik and Dawson resonates near 1.9 GHz. Its sweep to 20 GHz runs ten times past resonance, where the computed arm capacitance and inductance swing far beyond what the lumped circuit can follow, and the fit ends at 0.62 in S.

## Fix

The subcircuit is a T of two series halves with a shunt branch at the middle node, which gives L (1 - omega^2 L Cm / 4) in the series branch and a rising capacitance in the arms. The fit makes up to three passes, each weighting up the frequencies with the largest S error, and keeps the pass that is furthest inside the three limits. coil_ls now fits to 0.031 in S with its L 1.4% and its Q 1.3% off at 2.44 GHz.

The fit of inductor B is not forced. Its build stops with a fit error, and a test keeps that as the case for the error path.

The first fit took 9 to 15 s per coil with a finite-difference Jacobian over log parameters. Scaled linear parameters and a Jacobian that evaluates every parameter step in one array call bring the sweep and fit of coil_lg to about 0.3 s.

## Shown by

`make coils` prints the fit error of each coil, and tests/test_spiral_fit.py compares ngspice with the computed two-port up to 20 GHz. tests/test_spiral_input.py builds inductor B and expects the fit error.
