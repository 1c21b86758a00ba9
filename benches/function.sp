ENSIL amplifies a 2.44 GHz tone after a cold start
.include ensil_amp_lines.spice
.include ../spice/ensil_lna.spice
.include package.spice

* supply ramp from zero in 1 us, on the board
vdd VDD_BOARD 0 dc 0 pwl(0 0 1u {vdd})
xpackage RFIN_BOARD VDD_BOARD RFIN VDD VSS VSSRF ensil_package
xlna VDD VSS VSSRF RFIN OUT ensil_lna

* -40 dBm available from 50 ohm (3.162 mV), tone from 2.9 us, before M1's bias has settled
vin P1 0 dc 0 sin(0 6.3246m 2.44e9 2.9u)
rsource P1 RFIN_BOARD 50
xesdp VDD RFIN VSS diodevdd_2kv
xesdn VDD RFIN VSSRF diodevss_2kv

* mixer input on the die's ground
cload OUT VSS 200f
rload OUT VSS 2k

.control
set wr_singlescale
set wr_vecnames
* steps up to 10 ns, shortened by the error control, whose steps in the fit window damp the tone
tran 10n 3u 2.98u 10n
wrdata tone.txt v(out,vss)

* headroom of M1 and M3
meas tran drain_m1 find v(xlna.xamp.xrf.mid) at=2.99u
meas tran source_m1 find v(xlna.src) at=2.99u
let vds_m1_v = drain_m1 - source_m1
print vds_m1_v
meas tran load_m3 find v(xlna.xamp.xrf.load) at=2.99u
meas tran source_m3 find v(vss) at=2.99u
let vds_m3_v = load_m3 - source_m3
print vds_m3_v
.endc
.end
