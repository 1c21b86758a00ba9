# ensil_iref, the constant-gm reference

ensil_iref is a constant-gm beta multiplier built from the unit NMOS group of M1 (sg13_lv_nmos, w = 4 um, l = 0.13 um, ng = 4). Its narrow side runs at M1's current density, so the gm of one unit group follows 1/R of the rppd resistor over process, supply and temperature. A long-channel PMOS mirror copies the narrow side's current into IBC (1:1, about 640 uA at tt) and IBO (50 uA). A start-up path pulls the mirror gate down while the loop is off and is cut off once the loop runs. xschem/ensil_iref.sch is the circuit, with the reason for each size beside the device.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground |
| IBC | out | about 640 uA at tt into the bias replica of ensil_bias |
| IBO | out | 50 uA at tt into the mirror diode of ensil_out |

## Circuit

| Devices | Count | Size | Role |
|---|---|---|---|
| MNA | 16 | unit group | narrow side at M1's density, drain NARROW_DRAIN |
| MNB | 64 | unit group | wide side, diode at PAIR_GATE, source WIDE_SOURCE, at 1/16 of the narrow side's density |
| RB | 1 | rppd w = 8 um, l = 20 um (650 ohm) | wide side's source resistor, sets gm RB near 5.3 |
| MNR | 16 | unit group | gate NARROW_DRAIN, source WIDE_SOURCE, drain MIRROR_GATE |
| MPR | 4 | sg13_lv_pmos w = 80 um, l = 1 um, ng = 8 | mirror diode, 40 uA for MNR |
| MPA, MPB | 64, 16 | as MPR | feed the narrow (640 uA) and the wide side (160 uA) |
| MPC, MPO | 64, 5 | as MPR | IBC and IBO |
| MSU | 1 | sg13_lv_pmos w = 0.15 um, l = 10 um | weak pull-up on START, under 1 uA |
| MSD | 1 | sg13_lv_nmos w = 1 um, l = 1 um | pulls START low once PAIR_GATE is up |
| MSI | 1 | sg13_lv_nmos w = 4 um, l = 1 um | pulls MIRROR_GATE down while START is high |

Every PMOS unit carries 10 uA at tt. The loop settles where the narrow side's Vgs equals the wide side's Vgs plus the drop on RB, and this sets the narrow side's gm to a fixed multiple of 1/RB. The wide side at one sixteenth of the density keeps the drop on RB large against the pair's threshold mismatch. The first cut was a quarter of this size (160 uA into IBC, MNA 4 and MNB 16 groups, RB 2.6 kohm); the cell was scaled fourfold so that IBC feeds the replica that M1's mismatch needs (see the notes on the replica and on IBC's headroom).

MNR closes the loop. When NARROW_DRAIN rises, MNR pulls MIRROR_GATE down and every PMOS unit gives more current. MNR runs at the wide side's density and shares its source, so NARROW_DRAIN settles one wide-side Vgs above WIDE_SOURCE, close to PAIR_GATE, and the Vds of the two sides differ by about the drop on RB (see the note on the pair's Vds). MNR's source on WIDE_SOURCE also removes a second stable state at high current (see the note on the latch).

MSU holds START high while PAIR_GATE is low, and MSI then pulls MIRROR_GATE down until the loop carries current. Once PAIR_GATE is up, MSD holds START near ground and MSI is off.

## Results

iref_alone bench of signoff/ensil_iref.toml (1 us supply ramp, IBC and IBO held at their operating voltages), extracted cell and schematic, 2026-12-25:

| Corner | IBC (uA) | t90, extracted (us) | t90, schematic (us) |
|---|---|---|---|
| tt | 643 | 0.609 | 0.606 |
| ss_cold | 481 | 0.817 | 0.824 |
| ss_hot | 633 | 0.630 | 0.628 |
| ff_cold | 682 | 0.557 | 0.557 |
| ff_hot | 861 | 0.424 | 0.425 |

The start-up, startup_release, startup_mismatch, gm and saturation_margin rows of signoff/ensil.toml hold the cell inside the whole amplifier. MPC's and MPO's margins above vdss are part of saturation_margin. The README gives their figures with the run that made them.

## Stability and start-up of the first cut

These figures were taken on the first cut at 160 uA, whose nets were named PGATE (now MIRROR_GATE) and NDRAIN (now NARROW_DRAIN), and have not been repeated on the fourfold cell. The loop was broken at MNR's drain and PGATE swept from 0 V to the supply. The net current into PGATE crosses zero once, with a restoring slope, in each of 135 cases: tt with typical passives, ss with wcs and with bcs, ff with bcs and with wcs, at -40, 27 and 125 C, and at supplies of 0.5 to 1.32 V in nine steps. There is no second stable state, at any supply that a slow ramp passes through.

The loop gain at PGATE is 7.5 to 8 dB at low frequency, crosses 0 dB at 1.2 to 1.6 MHz and has a phase margin of 113 to 115 degrees at the five corners.

With PGATE held at VDD and NDRAIN at ground for 2 us and then released, the current reaches 90% within 0.14 to 0.34 us at the five corners. Without MSU, MSD and MSI the cell stays off at tt, ss_cold and ff_cold, and starts at 125 C only from leakage. With 100 us supply ramps at the five corners, and 1 ms ramps at ss_cold and ff_hot, the current follows the supply and reaches 90% of its final value before the supply reaches 90% of its own.

The crossings of the specification's ranges for the present cell are in doc/crossings.md.
