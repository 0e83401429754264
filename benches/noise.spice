nonquil noise: input-referred from the source, 1 kHz to 1 MHz

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 dc 0.6 ac 1
rsource source vin 10k noisy=0
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.control
set wr_vecnames
set wr_singlescale
noise v(vout) vsource dec 50 1k 1meg 1
setplot noise1
wrdata noise.dat all
.endc
.end
