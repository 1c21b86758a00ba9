* ensil_lna: the amplifier with its three coils
.include ensil_amp.spice

.subckt ensil_lna VDD VSS RFIN OUT
xamp VDD VSS GIN SRC DRN OUT ensil_amp
xlg RFIN GIN VSS coil_lg
xls SRC VSS VSS coil_ls
xld VDD DRN VSS coil_ld
.ends ensil_lna
