ENSIL reference start-up from its zero-current state with the supply already up

vdd VDD 0 dc {vdd}

* the reference drives the signal path through a probe in IBC
xiref VDD 0 IBC IBO ensil_iref
vprobe IBC IBCRF 0
xrf VDD 0 0 IBCRF IBO GIN SRC DRN OUT ensil_rf
xcoils RFIN GIN SRC 0 0 VDD DRN ensil_coils
rsource RFIN 0 50
cload OUT 0 200f
rload OUT 0 2k

* released at t = 0 from zero current with the supply already up and no supply edge, so only the
* start-up path (or leakage when hot) can start the loop. The loop nodes start where an off loop sits
* and every other node at 0 V (uic), because a transient from the held operating point stops on a
* time step too small once the start-up path is miswired.
.ic v(xiref.MIRROR_GATE)={vdd} v(xiref.NARROW_DRAIN)=0 v(xiref.PAIR_GATE)=0

.save i(vprobe)

.control
tran 10n 3u uic
meas tran settled_a avg i(vprobe) from=2.5u to=3u
meas tran early_a find i(vprobe) at=1u

* a loop that stays off leaks well under 100 uA, so the settled value is floored there
* to keep an off loop from reading as settled
let reference_a = settled_a
if reference_a < 100e-6
  let reference_a = 100e-6
end
let iref_fraction = early_a / reference_a
let iref_ua = settled_a * 1e6
print iref_fraction iref_ua
.endc
.end
