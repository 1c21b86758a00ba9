* M1's drain current from the operating point against a settled start-up from a 1 us supply ramp.
* Included after a deck's own control block, which prints id_m1_ma and sets id_op_ma from its op.
* M1's gate settles through the bias filter with a time constant near 0.5 us, so at ss_cold the
* current is still 8% short at 3.9 us and 0.4% short at 5.9 us. Steps of up to 100 ns are enough for
* a settled current and cost less than 20 ns steps over 4 us.
.control
tran 100n 6u
meas tran id_tran find i(vm1) at=5.9u
let drift = abs(id_tran * 1e3 / $id_op_ma - 1)
if drift > 0.05
  echo "Error: M1 draws $id_op_ma mA at the operating point, not what the transient settles to"
end
.endc
