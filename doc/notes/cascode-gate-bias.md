# Cascode gate bias

The gates of M1 and M2 in ensil_core are biased from a self-biased cascode replica in ensil_bias. The replica is a stack of MR2 over MR1, built from the unit group of M1 (sg13_lv_nmos, w = 4 um, l = 0.13 um, ng = 4) and run at the core's current densities, so that MR1 and M1 see the same gate voltage, the same current density and nearly the same drain voltage. The reference current enters at IBC, flows through RC into STACK (the drain of MR2) and down the stack. MR1 takes its gate from STACK through RS, so the loop through MR2 sets MR1's gate to whatever voltage carries the current. MR2's gate sits at IBC, one drop on RC above STACK.

M1's gate follows GATE through the low-pass RF, CF and the series resistor RG. M2's gate follows IBC through RV, decoupled by CVC in the core. Since M2 and MR2 run at the same density from the same gate voltage, M1's drain (MID) sits at the replica's lower drain (REPLICA) except for the DIBL of M2, whose drain is at the supply.

| Device | Size | Role |
|---|---|---|
| MR1 | 16 unit groups | a quarter of M1, at M1's density and Vds |
| MR2 | 32 unit groups | the replica's cascode, at M2's density |
| RC | rppd w = 6 um, l = 5 um (228 ohm) | sets the replica's Vds |
| RS | rppd w = 0.5 um, l = 10 um (5.2 kohm) | lifts STACK above GATE |
| MS | sg13_lv_nmos w = 1 um, l = 0.13 um, ng = 1 | diode at GATE, draws the current of RS |
| RF, CF | rppd w = 0.5 um, l = 150 um (76 kohm), cap_cmim 50 x 50 um (3.7 pF) | gate low-pass, 0.29 us |
| RG | rppd w = 0.5 um, l = 40 um (21 kohm) | keeps CF off M1's gate at RF |
| RV | rppd w = 0.5 um, l = 40 um (21 kohm) | cascode bias to VC, with CVC (3.7 pF) in the core |
| M1 | 64 unit groups | input device, 2.6 mA at tt |
| M2 | 128 unit groups | cascode at half of M1's density |

IBC is about 640 uA at tt. M1 carries four times the replica's current, which is IBC less the 10 to 16 uA of MS, so M1 runs about 2% below four times IBC.

## Operating point

With I the replica's current and Vs the drop on RS (59 to 77 mV over the corners), the stack obeys:

- Vds(MR1) = Vgs(MR1) + Vs + I RC - Vgs(MR2)
- Vds(MR2) = Vgs(MR2) - I RC
- V(IBC) = Vds(MR1) + Vgs(MR2)

The two drains share Vgs(MR1) + Vs, and RC decides how it is split. Without RS the sum is Vgs(MR1) alone, which is too small at fast transistors and 125 C (see the note on the replica's saturation). Every device of the bias path must keep at least 50 mV of Vds above the model's vdss at every corner and crossing. The cascode devices run at half of M1's density because a lower vdss of MR2 and a lower Vgs of MR2 both help (see the note on IBC's headroom).

## Results

Operating points of ensil_amp on the schematic (2026-12-25), with a scratch copy of ensil_iref scaled fourfold (every NMOS group, the width of RB and the PMOS mirror) as the stand-in for the reference that feeds 640 uA. Margins are Vds less vdss of one unit of each group. The crossings use the same coil sheet resistance as the passives' corner. M1's Vds is taken with SRC on ground.

| Case | IBC (uA) | V(IBC) (V) | VDD - V(IBC) (V) | Vds M1 (V) | Vds REPLICA (V) | MR1 (mV) | MR2 (mV) | M1 (mV) | M2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 644 | 0.785 | 0.415 | 0.276 | 0.247 | 77 | 245 | 106 | 786 |
| ss_cold | 481 | 0.820 | 0.260 | 0.229 | 0.214 | 75 | 374 | 90 | 743 |
| ss_hot | 632 | 0.808 | 0.272 | 0.294 | 0.268 | 79 | 214 | 105 | 626 |
| ff_cold | 684 | 0.755 | 0.565 | 0.265 | 0.234 | 75 | 247 | 105 | 933 |
| ff_hot | 861 | 0.733 | 0.587 | 0.327 | 0.280 | 70 | 85 | 118 | 818 |
| ss, -40 C, 1.08 V, bcs | 631 | 0.851 | 0.229 | 0.243 | 0.228 | 80 | 374 | 95 | 724 |
| ss, 125 C, 1.08 V, bcs | 819 | 0.845 | 0.235 | 0.309 | 0.284 | 86 | 218 | 111 | 607 |
| ff, 125 C, 1.08 V, wcs | 660 | 0.693 | 0.387 | 0.298 | 0.261 | 61 | 82 | 98 | 608 |
| ff, 125 C, 1.08 V, bcs | 849 | 0.729 | 0.351 | 0.313 | 0.277 | 68 | 87 | 104 | 590 |
| ss, -40 C, 1.32 V, wcs | 490 | 0.824 | 0.496 | 0.239 | 0.217 | 77 | 373 | 100 | 975 |
| tt, 125 C, 1.08 V | 741 | 0.772 | 0.308 | 0.307 | 0.276 | 73 | 144 | 105 | 601 |

The gm bench (`signoff sim signoff/ensil.toml gm`, schematic, same stand-in, 2026-12-25):

| Corner | gm (mS) | gm_dev_pct | vds_m1_v | vds_replica_v | 30 samples, gm_dev_pct |
|---|---|---|---|---|---|
| tt | 30.65 | 0 | 0.276 | 0.247 | -2.6 to +2.3, sigma 1.26 |
| ss_cold | 27.32 | -10.87 | 0.229 | 0.214 | |
| ss_hot | 26.82 | -12.50 | 0.294 | 0.268 | -14.4 to -10.7, sigma 0.98 |
| ff_cold | 34.16 | +11.44 | 0.265 | 0.234 | +8.3 to +14.1, sigma 1.47 |
| ff_hot | 33.18 | +8.24 | 0.327 | 0.280 | |

The 30-sample rows at ss_hot and ff_cold are gm_mismatch_corners in signoff/ensil.toml. The gm bench's own deck, run by hand at the crossings with the same stand-in, gave gm_dev_pct of +6.5 (ss, -40 C, bcs), +3.9 (ss, 125 C, bcs), -10.7 (ff, 125 C, 1.08 V, wcs), +6.1 (ff, 125 C, 1.08 V, bcs) and -9.1 (ss, -40 C, 1.32 V).

## Limits

M1's drain sits 15 to 47 mV above REPLICA (47 mV at ff_hot), because M2 sees 0.6 to 1.0 V while MR2 sees 0.26 to 0.49 V. Each unit of M1 then carries 1.5 to 4.9% more than a unit of MR1. A longer cascode would shrink the gap but loads MID further.

The level shift is set by one finger (MS), whose threshold mismatch (about 11 mV, one sigma) moves Vs by roughly 10 mV and so moves both margins. The margins above are for the corners without mismatch.
