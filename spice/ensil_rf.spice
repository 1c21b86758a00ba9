* ensil_rf: bias, core and output stage
.subckt ensil_rf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT
xbias VDD VSS IBC VG VC REPLICA STACK ensil_bias
xcore VDD VSS GIN VG VC SRC DRN MID ensil_core
xout VDD VSS DRN IBO OUT LOAD ensil_out

* supply decoupling in the spare area of the layout
XCD1 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD2 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD3 VDD VSS cap_cmim w=19.5u l=19.5u m=1
XCD4 VDD VSS cap_cmim w=25u l=25u m=1
XCD5 VDD VSS cap_cmim w=16u l=28u m=1
.ends ensil_rf
