ENSIL supply power, settled after a cold start
.include ensil_amp_lines.spice
.include ../spice/ensil_lna.spice

vdd VDD 0 dc 0 pwl(0 0 1u {vdd})
xlna VDD 0 RFIN OUT ensil_lna
rsource RFIN 0 50
cload OUT 0 200f
rload OUT 0 2k

.control
tran 10n 4u
meas tran supply_a avg i(vdd) from=3.5u to=4u
meas tran supply_v find v(vdd) at=4u
let power_mw = -supply_a * supply_v * 1e3
print power_mw
.endc
.end
