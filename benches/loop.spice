nonquil loop: loop gain by double injection between amplifier and divider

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
vpd pdsource 0 0
rpd pdsource pd 1k
cload amplifier 0 10p

* vprobe injects in the first sweep and iprobe in the second
xamp vdd 0 vin fb amplifier ibias pd nonquil_amp
vprobe feedback amplifier dc 0 ac 1
iprobe 0 amplifier dc 0 ac 0
xfb feedback fb 0 feedback

.control
set wr_vecnames
set wr_singlescale
ac dec 50 1 1g
wrdata loop_voltage.dat v(amplifier) v(feedback)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
wrdata loop_current.dat i(vprobe)
.endc
.end
