ENSIL stability factor, 1 MHz to 20 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* 50 ohm ports, RFIN on the board's ground and OUT on the die's
vport1 RFIN_BOARD 0 dc 0 ac 1 portnum 1 z0 50
vport2 OUT VSS dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma

sp dec 100 1e6 20e9
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.include bias_check.spice
.end
