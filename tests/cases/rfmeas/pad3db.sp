matched 3 dB resistive T pad at 27 C, noiseless source and load
vin P1 0 dc 0 ac 1
rsource P1 IN 50 noisy=0
rseries1 IN MID 8.5786
rshunt MID 0 141.421
rseries2 MID OUT 8.5786
rload OUT 0 50 noisy=0
.temp 27
.control
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 1 2.44e9 2.44e9
setplot noise1
wrdata pad3db.txt inoise_spectrum
.endc
.end
