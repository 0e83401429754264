nonquil model: output_stage at its ports, out1 driven at the buffer's level

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/bench.spice

* the stage with its bias and power-down blocks, loaded by the divider and 10 pF
xpd vdd 0 pd pd_buf pdb ntail nsink pfold cn cp out1 vout power_down
xbias vdd 0 ibias ntail nsink pfold cn cp pd_buf pdb bias
xout stage_vdd stage_vss out1 vout nsink pd_buf pdb output_stage
xfb vout fb 0 feedback
vpd pd 0 0
vstage_vdd stage_vdd 0 {vdd}
vstage_vss stage_vss 0 0

* the cascode bias stacks in folded_cascode carry part of the bias block's current, so the first
* stage stays in, with its inputs at the buffer's levels and its own out1 held apart
xfc vdd 0 inp inn first_out ntail pfold cn cp pd_buf pdb folded_cascode
vinp inp 0 @VIN@
vinn inn 0 @VFB@
vfirst_out first_out 0 @OUT1@

vdrive out1 0 dc @OUT1@ ac 1

* 1 F behind vsense holds vout at AC ground and leaves its DC free; 1 aF frees it
vsense vout shunt dc 0 ac 0
cshunt shunt 0 1

.control
set wr_vecnames
set wr_singlescale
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
