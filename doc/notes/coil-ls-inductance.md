# Source coil inductance

## Failure

With coil_ls at 0.705 nH (210 um outer, 1.5 turns), as budgeted, the input impedance at 2.44 GHz at tt was 25 + j7 ohm and the worst S11 in the band was -9.3 dB (ac bench, schematic, coils' fitted models). The real part gm Ls / Ct that the budget assumed is not reached, because part of the current into the gate node returns through the wire load on GIN, the ESD pair on RFIN and Cgd to the cascode node rather than through Cgs and Cex.

## Fix

A scratch sweep with extra source inductance showed that about 1.35 nH in total with CEX at 15.5 um gives 43 + j0 ohm and a worst S11 near -21 dB. coil_ls is now 225 um outer with 2.5 turns (1.354 nH, Q 33 at tt), and CEX went from 17 um to 15.5 um square. Gain at tt fell from 27.4 to 26.1 dB, and the noise figure is unchanged within 0.05 dB. The architecture's range of 0.6 to 0.9 nH for coil_ls no longer holds.
