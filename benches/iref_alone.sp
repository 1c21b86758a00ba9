ENSIL reference alone, start-up from a 1 us supply ramp into its operating loads

vdd VDD 0 dc 0 pwl(0 0 1u {vdd})
xiref VDD 0 IBC IBO ensil_iref

* IBC and IBO end at the voltages that ensil_rf holds them at (startup bench, tt), and rise
* with the supply so that no output is driven above VDD during the ramp
vibc IBC 0 dc 0 pwl(0 0 1u 0.785)
vibo IBO 0 dc 0 pwl(0 0 1u 0.631)

.save i(vibc) i(vibo)

.control
tran 2n 4u
meas tran iref_a avg i(vibc) from=3.5u to=4u
meas tran ibo_a avg i(vibo) from=3.5u to=4u
let threshold = 0.9 * iref_a
meas tran t90_s when i(vibc)=$&threshold rise=last
let t90_us = t90_s * 1e6
let iref_ua = iref_a * 1e6
let ibo_ua = ibo_a * 1e6
print t90_us iref_ua ibo_ua
.endc
.end
