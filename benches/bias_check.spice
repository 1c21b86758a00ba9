* M1's drain current from the operating point against a settled start-up from a 1 us supply ramp.
* Included after a deck's own control block, which prints id_m1_ma and sets id_op_ma from its op.
.control
tran 20n 4u
meas tran id_tran find i(vm1) at=3.9u
let drift = abs(id_tran * 1e3 / $id_op_ma - 1)
if drift > 0.05
  echo "Error: M1 draws $id_op_ma mA at the operating point, not what the transient settles to"
end
.endc
