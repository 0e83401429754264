nonquil glitch: a 20 ns pd pulse on the settled buffer, and its recovery

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 pulse(0 {vdd} 3u 2n 2n 20n 1)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-5

.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(vout)
tran 1n 15u 0 2n
wrdata glitch.dat v(pd) v(vdd) v(vout)
.endc
.end
