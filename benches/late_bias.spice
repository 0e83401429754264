nonquil late_bias: pd released without bench current, the current arriving 2 us later

.include $ROOT/circuits/nonquil.spice

vdd vdd 0 {vdd}
vbench bench 0 {vdd}
cload vout 0 10p

* the bench mirror, its reference current switched on by arrive
varrive arrive 0 pwl(0 0 2.5u 0 2.502u 1)
garrive reference 0 arrive 0 10u
xmreference reference reference bench bench sg13_lv_pmos w=10u l=2u
xmbias bias reference bench bench sg13_lv_pmos w=10u l=2u
vibias bias ibias 0

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 pulse({vdd} 0 0.5u 2n 2n 1 2)
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* abstol as in the wakeup testbench, for the M1p well current while the buffer is held
.options method=gear reltol=1e-5 abstol=1e-10

* the transient starts from power-up with pd high (uic), as in the wakeup testbench, whose
* power-down operating point left the transient stalled for 30 minutes at slow
.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(arrive) v(vout) i(vibias)
tran 1n 12.6u 0 2n uic
wrdata late_bias.dat v(pd) v(vdd) v(arrive) v(vout) i(vibias)
.endc
.end
