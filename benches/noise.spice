nonquil noise: input-referred from the source, 1 kHz to 1 MHz

.include $ROOT/circuits/nonquil.spice

* supplies and bench bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref reference 0 10u
xmreference reference reference bench bench sg13_lv_pmos w=10u l=2u
xmbias bias reference bench bench sg13_lv_pmos w=10u l=2u
vibias bias ibias 0

* input, power-down and load
vsource source 0 dc 0.6 ac 1
rsource source vin 10k noisy=0
vpd pdsource 0 0
rpd pdsource pd 1k
cload vout 0 10p

xdut vdd 0 vin vout ibias pd nonquil

.control
set wr_vecnames
set wr_singlescale
noise v(vout) vsource dec 50 1k 1meg 1
setplot noise1
wrdata noise.dat all
.endc
.end
