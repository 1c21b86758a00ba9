ENSIL gain and input match, 1 to 5 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* 50 ohm source on the board, 1 V available
vin P1 0 dc 0 ac 2
rsource P1 RFIN_BOARD 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma

ac lin 401 1e9 5e9
wrdata ac.txt v(p1) v(rfin_board) v(out,vss)

* gain from the board side of VDD to OUT across the load, input quiet
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let supply_gain_db = db(v(out,vss))
print supply_gain_db
.endc
.include bias_check.spice
.end
