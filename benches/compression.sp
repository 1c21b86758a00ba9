ENSIL gain compression of a 2.44 GHz tone
.include ensil_amp_lines.spice
.include lna_fixture.spice

* one tone behind 50 ohm on the board, level set below
vin P1 0 dc 0 sin(0 0 2.44e9)
rsource P1 RFIN_BOARD 50

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let supply_ma = -i(vdd) * 1e3
print supply_ma
set supply_op_ma = $&supply_ma
let supply_v = v(vdd_board)
set supply_v = $&supply_v

* the same bias from a settled start-up
tran 20n 8u
meas tran supply_tran avg i(vdd) from=7.5u to=8u
let drift = abs(-supply_tran * 1e3 / $supply_op_ma - 1)
if drift > 0.05
  echo "Error: the supply draws $supply_op_ma mA at the operating point, not what the start-up settles to"
end

* available power from -36 to -10 dBm, each level from the operating point after a reset
foreach level -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10
  reset
  alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
  let emf = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vin[sin] = [ 0 $&emf 2.44e9 ]
  tran 5p 100n 74n
  wrdata compression{$level}.txt v(p1) v(out,vss)
  destroy
end
.endc
.end
