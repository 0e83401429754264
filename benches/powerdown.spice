nonquil powerdown: vdd and ibias pin currents with pd asserted from the running state

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 pulse(0 {vdd} 1u 2n 2n 1 2)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(vout) i(vdd) i(vibias)
tran 10n 7u
wrdata powerdown.dat v(pd) v(vdd) v(vout) i(vdd) i(vibias)
.endc
.end
