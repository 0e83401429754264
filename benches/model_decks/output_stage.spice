nonquil model: output_stage at its ports, out1 driven where vout meets its target

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/bench.spice

* the stage with its bias and power-down blocks, loaded by the divider and 10 pF
xpd vdd 0 pd nobias pd_buf pdb hold holdb ntail nsink pfold cn cp out1 vout power_down
xbias vdd 0 inp ibias ntail nsink pfold cn cp pd_buf pdb hold holdb nobias bias
xout stage_vdd stage_vss out1 vout nsink hold holdb output_stage
xfb vout fb 0 feedback
vpd pd 0 0
vstage_vdd stage_vdd 0 {vdd}
vstage_vss stage_vss 0 0

* the cascode bias stacks in folded_cascode carry part of the bias block's current, so the first
* stage stays in, with its inputs at the reference and its own out1 held apart
xfc vdd 0 inp inn first_out ntail pfold cn cp hold holdb folded_cascode
vinp inp 0 @VIN@
vinn inn 0 @VIN@
vfirst_out first_out 0 {vdd/2}

vdrive out1 0 dc {vdd/2} ac 1

* 1 F behind vsense holds vout at AC ground and leaves its DC free; 1 aF frees it
vsense vout shunt dc 0 ac 0
cshunt shunt 0 1

.control
set wr_vecnames
set wr_singlescale

* out1 over the whole supply, then finely about the level that puts vout at its target
dc vdrive 0 @VDD@ 10m
meas dc coarse_v when v(vout)=@VOUT@
let low = coarse_v - 10m
let high = coarse_v + 10m
dc vdrive $&low $&high 0.1m
meas dc drive_v when v(vout)=@VOUT@
print drive_v
alter vdrive dc = $&drive_v
alter vfirst_out dc = $&drive_v
op
let vout_v = v(vout)
let sink_a = i(vstage_vss)
print vout_v sink_a

ac dec 20 10 100meg
wrdata output_y21.dat v(out1) i(vdrive) i(vsense)
alter vdrive acmag = 0
alter vsense acmag = 1
ac dec 20 10 100meg
wrdata output_y22.dat v(vout) i(vdrive) i(vsense)

alter cshunt = 1e-18
alter vdrive acmag = 1
alter vsense acmag = 0
ac dec 20 10 100meg
wrdata output_gain.dat v(out1) v(vout)
noise v(vout) vdrive dec 20 1k 1meg
* the spectra are the plot before the integrated one
setplot previous
wrdata output_noise.dat inoise_spectrum
.endc
.end
