* ensil_lna: the amplifier with its three coils
.subckt ensil_lna VDD VSS VSSRF RFIN OUT
xamp VDD VSS VSSRF GIN SRC DRN OUT ensil_amp
xcoils RFIN GIN SRC VSSRF VSS VDD DRN ensil_coils
.ends ensil_lna
