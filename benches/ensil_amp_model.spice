* ensil_amp with the Verilog-A model of ensil_rf. ensil_iref is left out, because the model takes its bias
* from its parameters and the reference's transistors would only slow every time step (a 300 ns two-tone
* run takes 11 minutes with them and seconds without). IBC and IBO keep the straps' estimated loads.

.subckt ensil_amp VDD VSS VSSRF GIN SRC DRN OUT
xrf VDD VSS VSSRF IBC IBO GIN SRC DRN OUT ensil_rf

xwibc IBC VSS cparasitic c=15f
xwibo IBO VSS cparasitic c=15f
.ends ensil_amp
