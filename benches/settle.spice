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

* a 0.15 mV band on 0.9 V needs reltol well under 1e-4. With pd high the well current of the
* 256 extracted M1p fingers jumps by about 40 pA from one time point to the next, and the run
* stops with 'timestep too small' at the default abstol of 1 pA, so currents converge to 100 pA.
.options method=gear reltol=1e-6 vntol=1e-7 abstol=1e-10

.control
set wr_vecnames
set wr_singlescale
save v(source) v(vout) v(xdut.xamp.xfc.fold_n) v(xdut.xamp.xfc.fold_p)
tran 1n 40u 0 1n
wrdata settle.dat v(source) v(vout)

* the folding nodes during the 150 mV steps against their settled level, so that a cascode
* branch cut off by slewing shows as a collapse
meas tran fold_n_settled_v find v(xdut.xamp.xfc.fold_n) at=9.9u
meas tran fold_p_settled_v find v(xdut.xamp.xfc.fold_p) at=9.9u
meas tran fold_n_least_v min v(xdut.xamp.xfc.fold_n) from=10u to=30u
meas tran fold_p_least_v min v(xdut.xamp.xfc.fold_p) from=10u to=30u
print fold_n_settled_v fold_p_settled_v fold_n_least_v fold_p_least_v
.endc
.end
