ENSIL two-tone intermodulation at 2.44 and 2.45 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* two equal tones behind 50 ohm on the board, levels set below
vlow P1 P2 dc 0 sin(0 0 2.44e9)
vhigh P2 0 dc 0 sin(0 0 2.45e9)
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

* Each level restarts from the operating point with a flat supply, because a second transient in
* the same run starts from a wrong operating point unless the circuit is reset.
foreach level -40 -36 -32
  reset
  alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
  let emf = sqrt(8 * 50 * 1e-3 * 10^($level / 10))
  alter @vlow[sin] = [ 0 $&emf 2.44e9 ]
  alter @vhigh[sin] = [ 0 $&emf 2.45e9 ]
  tran 5p 300n 99n
  wrdata twotone{$level}.txt v(p1) v(out,vss)
  destroy
end
.endc
.end
