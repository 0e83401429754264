nonquil offset: vout - 1.5 vin of one mismatch sample

.include $ROOT/circuits/nonquil.spice
.param vdd=1.2

* supplies and bench bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref reference 0 10u
xmreference reference reference bench bench sg13_lv_pmos w=10u l=2u
xmbias bias reference bench bench sg13_lv_pmos w=10u l=2u
vibias bias ibias 0

* input, power-down and load
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k
cload vout 0 10p

xdut vdd 0 vin vout ibias pd nonquil

.control
op
let vos_mv = 1e3 * (v(vout) - 1.5 * v(vin))
print vos_mv
.endc
.end
