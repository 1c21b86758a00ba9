ENSIL die supply impedance with every bond wire 30% longer, and the leakage of the decoupling
.include ensil_amp_lines.spice
.include lna_fixture.spice

* signoff keeps ensil_decap from this file and drops its ensil_rf, which the cells already hold
.include ../spice/ensil_rf.spice

* RF port terminated on the board
rsource RFIN_BOARD 0 50

* 1 A across the die's supply, VSS to VDD
itest VSS VDD dc 0 ac 1

* the decoupling alone, between a supply and ground
vleak LEAK 0 dc {vdd}
xleak LEAK 0 ensil_decap

.control
set wr_singlescale
set wr_vecnames
alterparam ensil_package bond = 1.3
reset

op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma
let decap_leak_ua = -i(vleak) * 1e6
print decap_leak_ua

ac dec 50 1e6 20e9
wrdata supply_z.txt v(vdd) v(vss)
.endc
.include bias_check.spice
.end
