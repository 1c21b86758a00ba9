* ensil_amp: reference and signal path
.subckt ensil_amp VDD VSS VSSRF GIN SRC DRN OUT
xiref VDD VSS IBC IBO ensil_iref
xrf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT ensil_rf
.ends ensil_amp
