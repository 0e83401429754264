nonquil no_bias: the ibias pin left open, pd low from the start

.include $ROOT/circuits/nonquil.spice

vdd vdd 0 {vdd}
cload vout 0 10p

* input and power-down, with nothing on ibias
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* pfold stays clamped to vdd without bias as in power-down, so the M1p well current needs the
* same abstol as the other transients that start in power-down
.options method=gear reltol=1e-4 abstol=1e-10

.control
set wr_vecnames
set wr_singlescale
save v(pd) v(vdd) v(vout) i(vdd)
tran 10n 5u
wrdata no_bias.dat v(pd) v(vdd) v(vout) i(vdd)
.endc
.end
