* supplies and bench bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
iref reference 0 10u
xmreference reference reference bench bench sg13_lv_pmos w=10u l=2u
xmbias bias reference bench bench sg13_lv_pmos w=10u l=2u
vibias bias ibias 0

* load
cload vout 0 10p
