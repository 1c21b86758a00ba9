# ensil_iref, the constant-gm reference

ensil_iref is a constant-gm beta multiplier built from the unit NMOS group of M1 (sg13_lv_nmos, w = 4 um, l = 0.13 um, ng = 4). Its narrow side runs at M1's current density, so the gm of one unit group follows 1/R of the rppd resistor over process, supply and temperature. A long-channel PMOS mirror copies the narrow side's current into IBC (1:1, 160 uA at tt) and IBO (50 uA). A start-up path pulls the mirror gate down while the loop is off and is cut off once the loop runs.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| IBC | out | 160 uA at tt into the bias replica of ensil_bias |
| IBO | out | 50 uA at tt into the mirror diode of ensil_out |

## Circuit

| Devices | Count | Size | Role |
|---|---|---|---|
| MNA | 4 | unit group | narrow side, gate NGATE, drain NDRAIN |
| MNB | 16 | unit group | wide side, diode at NGATE, source RTOP |
| RB | 1 | rppd w = 2 um, l = 20 um (2.6 kohm) | wide side's source resistor |
| MNR | 4 | unit group | gate NDRAIN, source RTOP, drain PGATE |
| MPR | 1 | sg13_lv_pmos w = 80 um, l = 2 um, ng = 8 | mirror diode at PGATE |
| MPA, MPB | 16, 4 | as MPR | feed the narrow and the wide side |
| MPC, MPO | 16, 5 | as MPR | IBC and IBO |
| MSU | 1 | sg13_lv_pmos w = 0.15 um, l = 10 um | weak pull-up on START |
| MSD | 1 | sg13_lv_nmos w = 1 um, l = 1 um | pulls START low once NGATE is up |
| MSI | 1 | sg13_lv_nmos w = 1 um, l = 1 um | pulls PGATE down while START is high |

Every PMOS unit carries 10 uA. The narrow side gets 16 units and the wide side 4, so the wide side runs at one sixteenth of the narrow side's density. The loop settles where the narrow side's Vgs equals the wide side's Vgs plus the drop on RB, and this sets the narrow side's gm to a fixed multiple of 1/RB. The small wide-side current keeps the cell near 0.43 mA at tt, and the larger drop on RB (0.13 V at tt) lowers the weight of the pair's mismatch.

MNR closes the loop. When NDRAIN rises, MNR pulls PGATE down and every PMOS unit gives more current. MNR runs at the wide side's density and shares its source, so NDRAIN settles one wide-side Vgs above RTOP, which is within 0.04 V of NGATE at every corner. The Vds of the two sides then differ by about the drop on RB (0.12 V at tt), where a plain beta multiplier, with the wide side's drain on a PMOS diode, lets them differ by up to 0.36 V (see the note on the pair's Vds). MNR's source on RTOP also removes a second stable state at high current (see the note on the latch).

MSU holds START high while NGATE is low, and MSI then pulls PGATE down until the loop carries current. Once NGATE is up, MSD holds START at 3 to 9 mV. MSI then leaks at most 44 nA into PGATE (ff_hot), and MSU draws 0.3 to 1.1 uA.

## Results

All figures are from the schematic, with the stand-in loads of the start-up bench on IBC and IBO. t90_us and iref_ua come from the startup bench under `signoff sim`, the rest from operating points of the same circuit with the kit's corner libraries.

| Corner | IBC (uA) | IBO (uA) | narrow side (uA) | unit gm (mS) | gm against tt | gm x RB, narrow side | supply (uA) | t90 (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 160.7 | 51.2 | 164.1 | 0.509 | 0 | 5.338 | 428 | 0.825 |
| ss_cold | 119.5 | 38.6 | 123.5 | 0.461 | -9.6% | 5.259 | 321 | 1.064 |
| ss_hot | 156.1 | 50.4 | 161.4 | 0.451 | -11.5% | 5.287 | 419 | 0.902 |
| ff_cold | 170.9 | 54.3 | 174.2 | 0.569 | +11.7% | 5.327 | 454 | 0.755 |
| ff_hot | 215.4 | 68.2 | 218.6 | 0.551 | +8.1% | 5.302 | 571 | 0.694 |

The product of the narrow side's gm and RB stays within 1.5% of its typical value, so the gm moves with RB alone (rppd is 10% low at bcs and 10% high at wcs). The supply current includes both outputs and the start-up path.

IBC's compliance margin is the source-drain voltage of MPC less the model's Vdsat, with the stand-in replica on IBC.

| Corner | IBC node (V) | MPC Vsd (V) | MPC Vdsat (V) | margin (V) | IBO margin (V) |
|---|---|---|---|---|---|
| tt | 0.882 | 0.318 | 0.126 | +0.192 | +0.505 |
| ss_cold | 0.894 | 0.186 | 0.098 | +0.088 | +0.346 |
| ss_hot | 0.910 | 0.170 | 0.160 | +0.009 | +0.346 |
| ff_cold | 0.849 | 0.471 | 0.103 | +0.368 | +0.665 |
| ff_hot | 0.860 | 0.460 | 0.165 | +0.294 | +0.669 |

## Stability and start-up

The loop was broken at MNR's drain and PGATE swept from 0 V to the supply. The net current into PGATE crosses zero once, with a restoring slope, in each of 135 cases: tt with typical passives, ss with wcs and with bcs, ff with bcs and with wcs, at -40, 27 and 125 C, and at supplies of 0.5 to 1.32 V in nine steps. There is no second stable state, at any supply that a slow ramp passes through.

The loop gain at PGATE is 7.5 to 8 dB at low frequency, crosses 0 dB at 1.2 to 1.6 MHz and has a phase margin of 113 to 115 degrees at the five corners.

With PGATE held at VDD and NDRAIN at ground for 2 us and then released, the current reaches 90% within 0.14 to 0.34 us at the five corners. Without MSU, MSD and MSI the cell stays off at tt, ss_cold and ff_cold, and starts at 125 C only from leakage. With 100 us supply ramps at the five corners, and 1 ms ramps at ss_cold and ff_hot, the current follows the supply and reaches 90% of its final value before the supply reaches 90% of its own.

| Crossing | IBC (uA) | t90 (us) | IBC margin (V) |
|---|---|---|---|
| ff, 125 C, 1.08 V | 211.3 | 0.834 | +0.063 |
| ss, -40 C, 1.32 V | 122.5 | 0.924 | +0.321 |
| ss, 125 C, 1.08 V, bcs passives | 197.3 | 0.920 | -0.031 |
| ff, -40 C, 1.32 V, wcs passives | 131.2 | 0.778 | +0.411 |

## Mismatch

Thirty samples with seeds 1 to 30 at tt, with the kit's mismatch libraries for MOS and rppd, gave the figures below.

| Figure | Mean | Sigma | Lowest | Highest |
|---|---|---|---|---|
| IBC (uA) | 161.5 | 4.7 (2.9%) | 151.0 | 169.0 |
| IBO (uA) | 51.5 | 1.6 (3.1%) | 47.9 | 54.0 |
| unit gm (mS) | 0.517 | 0.027 (5.1%) | 0.458 | 0.578 |

By estimate, the threshold mismatch of the pair (about 3 mV for both sides together) against the 0.13 V on RB accounts for about 2.2% of IBC's 2.9%.

## Limits

MPC keeps only 9 mV above Vdsat at ss_hot, because the replica's top node sits 0.17 V below the 1.08 V supply. A wider MPC gains almost nothing, since the PMOS is already near weak inversion and its Vdsat at 125 C stays near 0.15 V. At the crossing of slow transistors, bcs passives and 125 C, IBC is 197 uA and MPC is 31 mV short of saturation, so IBC lies 5.5% below its value with a stiff load. This crossing is listed and not mended. A top node below about 0.88 V at ss_hot would give MPC 40 mV of margin.

The figures above were taken with the stand-in replica, whose RC was 2 kohm. The replica of ensil_bias now has RC = 1.7 kohm, and with the whole signal path on IBC the node sits at 0.868 V at ss_hot, 0.21 V below the supply (startup bench, schematic, printed as ibc_headroom_v), about 50 mV above MPC's Vdsat there.

IBC is 2% below the narrow side's current at tt and 3% below at the ss corners, because MPC sees 0.17 to 0.32 V while MPA sees 0.46 to 0.66 V.
