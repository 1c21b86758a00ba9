* ensil_amp: reference and signal path
.include ensil_rf.spice

.subckt ensil_amp VDD VSS GIN SRC DRN OUT
xiref VDD VSS IBC IBO ensil_iref
xrf VDD VSS IBC IBO GIN SRC DRN OUT ensil_rf

* bias lines between the two cells
xwibc IBC VSS cparasitic c=15f
xwibo IBO VSS cparasitic c=15f
.ends ensil_amp
