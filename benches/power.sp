ENSIL supply current and power, settled after a cold start
.include ensil_amp_lines.spice
.include lna_fixture.spice

rsource RFIN_BOARD 0 50

.control
tran 10n 4u
meas tran supply_a avg i(vdd) from=3.5u to=4u
meas tran supply_v find v(vdd_board) at=4u
let supply_ma = -supply_a * 1e3
let power_mw = -supply_a * supply_v * 1e3
print supply_ma power_mw
.endc
.end
