nonquil settle: 100 mV input steps up and down after wake-up, then 6.667 mV steps

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
* the small steps make 10 mV at vout, where the loop stays linear
vsource source 0 pwl(0 0.5 10u 0.5 10.002u 0.6 20u 0.6 20.002u 0.5
+ 30u 0.5 30.002u 0.506667 35u 0.506667 35.002u 0.5)
rsource source vin 10k
vpd pdsource 0 pulse({vdd} 0 1u 2n 2n 1 2)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* a 0.15 mV band on 0.9 V needs reltol well under 1e-4
.options method=gear reltol=1e-6 vntol=1e-7

.control
set wr_vecnames
set wr_singlescale
save v(source) v(vout)
tran 1n 40u 0 1n
wrdata settle.dat v(source) v(vout)
.endc
.end
