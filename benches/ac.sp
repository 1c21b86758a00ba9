ENSIL gain and input match, 1 to 5 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* 50 ohm source, 1 V available
vin P1 0 dc 0 ac 2
rsource P1 RFIN 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma

ac lin 401 1e9 5e9
wrdata ac.txt v(p1) v(rfin) v(out)

* gain from the supply to the output, input quiet
alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 2.44e9 2.44e9
let supply_gain_db = db(v(out))
print supply_gain_db

* the same bias from a settled start-up
tran 20n 4u
meas tran id_tran find i(vm1) at=3.9u
let drift = abs(id_tran * 1e3 / $id_op_ma - 1)
if drift > 0.2
  echo "Error: M1 draws $id_op_ma mA at the operating point, not what the transient settles to"
end
.endc
.end
