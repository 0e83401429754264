nonquil wakeup: release from power-down with the bias parked

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 pulse({vdd} 0 1u 2n 2n 1 2)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* with pd high the well current of the 512 extracted M1p fingers, gates held at vdd, jumps by
* about 40 pA from one time point to the next, and the run stops with 'timestep too small' at the
* default abstol of 1 pA. 100 pA is a ten-thousandth of the power-down limit.
.options method=gear reltol=1e-5 abstol=1e-10

* the transient starts from power-up with pd high (uic): from the power-down operating point
* the wakeup testbench stalled for 30 minutes at slow. Its wake-up times run up to 70 ns
* longer than from the operating point at the other corners.
.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(vout)
tran 1n 7.5u 0 2n uic
wrdata wakeup.dat v(pd) v(vdd) v(vout)
.endc
.end
