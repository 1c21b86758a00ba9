* ensil_rf: bias, core and output stage
.subckt ensil_rf VDD VSS IBC IBO GIN SRC DRN OUT
xbias VDD VSS IBC VG VC REPLICA STACK ensil_bias
xcore VDD VSS GIN VG VC SRC DRN MID ensil_core
xout VDD VSS DRN IBO OUT LOAD ensil_out

* estimated wire loads until the layout replaces them
xwgin GIN VSS cparasitic c=25f
xwsrc SRC VSS cparasitic c=40f
xwdrn DRN VSS cparasitic c=35f
xwout OUT VSS cparasitic c=20f
xwvg VG VSS cparasitic c=10f
xwvc VC VSS cparasitic c=10f
.ends ensil_rf
