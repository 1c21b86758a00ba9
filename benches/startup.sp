ENSIL reference start-up from a 1 us supply ramp

* supply ramp from zero in 1 us
vdd VDD 0 dc 0 pwl(0 0 1u {vdd})

* the reference drives the signal path through a probe in IBC
xiref VDD 0 IBC IBO ensil_iref
vprobe IBC IBCRF 0
xrf VDD 0 0 IBCRF IBO GIN SRC DRN OUT ensil_rf
xcoils RFIN GIN SRC 0 0 VDD DRN ensil_coils
rsource RFIN 0 50
cload OUT 0 200f
rload OUT 0 2k

.save i(vprobe) v(IBC) v(VDD)

.control
tran 10n 3u
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vprobe) v(vdd)
meas tran iref_a avg i(vprobe) from=2.5u to=3u
let threshold = 0.9 * iref_a
meas tran t90_s when i(vprobe)=$&threshold rise=last
let t90_us = t90_s * 1e6
let iref_ua = iref_a * 1e6
print t90_us iref_ua

* what is left across the reference's IBC output
meas tran ibc_v find v(IBC) at=2.9u
meas tran supply_v find v(VDD) at=2.9u
let ibc_headroom_v = supply_v - ibc_v
print ibc_headroom_v
.endc
.end
