ENSIL stability factor, 0.1 to 20 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* 50 ohm ports at RFIN and OUT
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 OUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma

sp lin 400 0.1e9 20e9
wrdata sp.txt s_1_1 s_1_2 s_2_1 s_2_2

* the same bias from a settled start-up
tran 20n 4u
meas tran id_tran find i(vm1) at=3.9u
let drift = abs(id_tran * 1e3 / $id_op_ma - 1)
if drift > 0.2
  echo "Error: M1 draws $id_op_ma mA at the operating point, not what the transient settles to"
end
.endc
.end
