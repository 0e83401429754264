nonquil settle: 100 mV input steps up and down from the released operating point, then 6.667 mV steps

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
* the small steps make 10 mV at vout, where the loop stays linear. Steps are 2 us apart, not 1 us,
* because 1 us after a step the output still lies up to 25 uV from its final value (slow), which
* moves the 0.15 mV band's centre and leaves the next 10 mV step starting on that tail.
vsource source 0 pwl(0 0.5 1u 0.5 1.002u 0.6 3u 0.6 3.002u 0.5
+ 5u 0.5 5.002u 0.506667 7u 0.506667 7.002u 0.5)
rsource source vin 10k
vpd pd 0 0

xdut vdd 0 vin vout ibias pd nonquil

* a 0.15 mV band on 0.9 V needs reltol well under 1e-4
.options method=gear reltol=1e-6 vntol=1e-7

.control
set wr_vecnames
set wr_singlescale
save v(source) v(vout) v(xdut.xamp.xfc.fold_n) v(xdut.xamp.xfc.fold_p)
tran 1n 9u 0 1n
wrdata settle.dat v(source) v(vout)

* the folding nodes during the 150 mV steps against their settled level, so that a cascode
* branch cut off by slewing shows as a collapse
meas tran fold_n_settled_v find v(xdut.xamp.xfc.fold_n) at=0.99u
meas tran fold_p_settled_v find v(xdut.xamp.xfc.fold_p) at=0.99u
meas tran fold_n_least_v min v(xdut.xamp.xfc.fold_n) from=1u to=5u
meas tran fold_p_least_v min v(xdut.xamp.xfc.fold_p) from=1u to=5u
print fold_n_settled_v fold_p_settled_v fold_n_least_v fold_p_least_v
.endc
.end
