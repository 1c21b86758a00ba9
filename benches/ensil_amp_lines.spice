* ensil_amp as the models configuration simulates it, with the estimated loads of the two bias straps
* between its cells. spice/ensil_amp.spice holds the same two instances without the loads, because it is
* the schematic that LVS compares with ensil_amp's layout, and LVS refuses ideal elements. signoff
* supplies ensil_iref and ensil_rf, extracted or as schematics.

.subckt ensil_amp VDD VSS VSSRF GIN SRC DRN OUT
xiref VDD VSS IBC IBO ensil_iref
xrf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT ensil_rf

xwibc IBC VSS cparasitic c=15f
xwibo IBO VSS cparasitic c=15f
.ends ensil_amp
