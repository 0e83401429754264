nonquil supply: vdd current from the released operating point, bench bias excluded

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pd 0 0

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

* the current is taken from a transient, since a failed operating point passes on silently
.control
set wr_vecnames
set wr_singlescale
save v(vout) i(vdd)
tran 10n 3u
wrdata supply.dat v(vout) i(vdd)
.endc
.end
