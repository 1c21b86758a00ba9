# Two-tone levels of the model run without a reset

The model's two-tone run first ran its three levels one after the other in one ngspice session, each as its own transient. The third-order slope came out at 3.69 and 4.42 with two settings of accuracy, and the fundamental moved by 1.1 dB at -36 dBm between them.

## Cause

A second transient in the same session does not start from the operating point unless the circuit is reset, so only the first level was right. The transistors' two-tone deck already resets before each level.

## Fix

Each level resets the circuit, sets the supply flat and then sets the tones. The slopes became 2.98 and 2.97 and the fundamental's slope 1.004 (tt, 2026-12-25).
