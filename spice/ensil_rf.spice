* ensil_rf: bias, core and output stage
.subckt ensil_decap VDD VSS

* plain bank, 48 pF at about 12.5 fF per um2 of gate: with the MIM units it holds the die's supply
* near 1.2 ohm at 2.44 GHz. l=1u keeps the channel's own resistance near 0.25 ohm for the bank,
* which the quasi-static model leaves out.
XCP VDD VSS VDD VDD sg13_lv_pmos w=160u l=1u ng=16 m=24

* damped bank, 64 pF through 5 ohm: a Q near 3 against the bond wires at 0.3 to 0.35 GHz
XCD VDD DAMP VDD VDD sg13_lv_pmos w=160u l=1u ng=16 m=32
XRD DAMP VSS VSS rppd w=10u l=1.27u m=8 b=0
.ends ensil_decap

.subckt ensil_rf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT
xbias VDD VSS IBC VG VC REPLICA STACK ensil_bias
xcore VDD VSS GIN VG VC SRC DRN MID ensil_core
xout VDD VSS DRN IBO OUT LOAD ensil_out
xdecap VDD VSS ensil_decap

* MIM decoupling in the spare area of the layout
XCD1 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD2 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD3 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD4 VDD VSS cap_cmim w=25u l=25u m=1
XCD5 VDD VSS cap_cmim w=16u l=28u m=1
.ends ensil_rf
