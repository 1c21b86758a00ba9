* A kick into GIN of 3 mA for about 50 ps, 1 ns into a run of 25 ns that starts from the settled
* operating point. A deck includes the fixture and terminates RFIN_BOARD ahead of this file.

ikick 0 GIN dc 0 pulse(0 3m 1n 10p 10p 30p 1)

.control
set wr_singlescale
set wr_vecnames

* The ac bench checks this operating point against a settled start-up, so the kick decks leave
* that run out.
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma

* the board supply held at the operating point's value instead of the fixture's ramp
let supply = v(vdd_board)
set supply_v = $&supply
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]

* Gear's own damping takes about 4 dB off a 2.5 GHz ring over 20 ns at these steps, so the ring
* is integrated with the trapezoidal rule. 20 ps is a twentieth of its period. With RFIN shorted
* the bond wire carries about 1 pA, which against an abstol of 1 pA stops the run on the extracted
* cells with 'timestep too small' at xpackage.rfin_wire, so abstol is 100 pA.
option method=trap abstol=1e-10
tran 20p 25n 0 20p
wrdata kick.txt v(out) v(vss)
.endc
