nonquil loop: loop gain by double injection between amplifier and divider

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

* vprobe injects in the first sweep and iprobe in the second
xamp vdd 0 vin fb vout ibias pd nonquil_amp
vprobe feedback vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0
xfb feedback fb 0 feedback

.control
set wr_vecnames
set wr_singlescale
ac dec 50 1 1g
wrdata loop_voltage.dat v(vout) v(feedback)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
wrdata loop_current.dat i(vprobe)
.endc
.end
