# Start-up release bench under a miswired injector

The planted fault that moves the start-up injector's drain from MIRROR_GATE to PAIR_GATE must fail the startup_release row. On the extracted cells the faulted copy gave no value at three of the five corners: the transient stopped on a time step too small (2.5e-21 s) within the first 40 ns, with ngspice naming the branch of the IBC probe. The faults check counts a run that gives no value as no catch, so the fault was reported as not caught (`signoff run signoff/ensil.toml --only faults`, 2026-12-25).

## Cause

The bench found the operating point with the three loop nodes held by .ic at the values of an off loop and then released them. With the injector on PAIR_GATE, the released circuit sits in a state where the reference, the replica and IBC carry almost no current, and the Newton steps after release did not converge on the nearly floating IBC node. Smaller maximum steps, method=trap, rshunt, a looser reltol and a 100 Mohm load on IBC all stopped in the same way at ss_cold.

## Fix

The transient starts with uic: the three loop nodes start where an off loop sits and every other node at 0 V, with the supply already at its value. Without a supply edge only the start-up path (or leakage when hot) can start the loop, as before. The faulted copy now gives 0.0003 to 0.001 of the settled current at 1 us and fails the row, while the design gives 0.9988 or more at every corner. The run was also shortened to 3 us with steps of up to 10 ns, and its settled current is averaged from 2.5 to 3 us.
