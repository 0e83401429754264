nonquil model: the whole buffer's output and input-referred noise, 1 kHz to 1 MHz

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/nonquil.spice
.include @ROOT@/benches/bench.spice

* input and power-down, as in the noise testbench
vsource source 0 dc @VIN@ ac 1
rsource source vin 10k noisy=0
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.control
set wr_vecnames
set wr_singlescale
op
let vin_v = v(vin)
let vout_v = v(vout)
print vin_v vout_v
noise v(vout) vsource dec 50 1k 1meg
* the spectra are the plot before the integrated one
setplot previous
wrdata buffer_noise.dat inoise_spectrum
.endc
.end
