ENSIL noise figure at 2.44 GHz
.include ensil_amp_lines.spice
.include lna_fixture.spice

* the source resistor is noiseless, so the input noise excludes it
vin P1 0 dc 0 ac 1
rsource P1 RFIN_BOARD 50 noisy=0

.control
set wr_singlescale
set wr_vecnames

* operating point
op
let id_m1_ma = i(vm1) * 1e3
print id_m1_ma
set id_op_ma = $&id_m1_ma

noise v(out,vss) vin lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum

* the same across 1 to 5 GHz, for the datasheet's curve
noise v(out,vss) vin lin 41 1e9 5e9
setplot noise2
wrdata noise_sweep.txt inoise_spectrum
.endc
.include bias_check.spice
.end
