nonquil supply: vdd current after wake-up, bench bias excluded

.include $ROOT/circuits/nonquil.spice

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
vpd pdsource 0 pulse({vdd} 0 1u 2n 2n 1 2)
rpd pdsource pd 1k
cload vout 0 10p

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(vout) i(vdd)
tran 10n 21u
wrdata supply.dat v(vout) i(vdd)
.endc
.end
