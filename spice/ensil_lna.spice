* ensil_lna: the amplifier with its three coils
.subckt ensil_lna VDD VSS RFIN OUT
xamp VDD VSS GIN SRC DRN OUT ensil_amp
xcoils RFIN GIN SRC VSS VDD DRN ensil_coils
.ends ensil_lna
