nonquil model: folded_cascode at its ports, out1 held at the level that the output stage needs

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/bench.spice

* the stage with its bias and power-down blocks, vout parked at its target
xpd vdd 0 pd nobias pd_buf pdb hold holdb ntail nsink pfold cn cp out1 vout power_down
xbias vdd 0 inp ibias ntail nsink pfold cn cp pd_buf pdb hold holdb nobias bias
xfc vdd 0 inp inn out1 ntail pfold cn cp hold holdb folded_cascode
vpd pd 0 0
vvout vout 0 @VOUT@

* both inputs at the reference until inn is balanced
vinp inp 0 dc @VIN@ ac 1
vinn inn 0 dc @VIN@ ac 0

* out1 is held through a noiseless 1 kOhm, far below the stage's own resistance, so that its
* noise shows at out1 while the gain and the noise share the same load
rmeas out1 held 1k noisy=0
vhold held 0 dc @OUT1@ ac 0

.control
set wr_vecnames
set wr_singlescale

* inn swept coarse then fine for the point where the stage holds out1 with no current, so Vos1 = inn - vin
dc vinn @INN_LOW@ @INN_HIGH@ 1m
meas dc coarse_v when i(vhold)=0
let low = coarse_v - 1m
let high = coarse_v + 1m
dc vinn $&low $&high 10u
meas dc balanced_v when i(vhold)=0
print balanced_v
alter vinn dc = $&balanced_v
op
let balance_a = i(vhold)
print balance_a

* matched devices at this operating point
@DEVICES@

ac dec 20 10 100meg
wrdata stage_gm.dat v(out1) i(vhold)
alter vinp acmag = 0
alter vhold acmag = 1
ac dec 20 10 100meg
wrdata stage_y.dat v(out1) i(vhold)

alter vhold acmag = 0
alter vinn acmag = 1
ac dec 20 10 100meg
wrdata stage_input.dat i(vinn)

alter vinn acmag = 0
alter vinp acmag = 1
noise v(out1) vinp dec 20 1k 1meg
* the spectra are the plot before the integrated one
setplot previous
wrdata stage_noise.dat inoise_spectrum

* 0.1 V either way for the slewing currents
alter vinp dc = @VIN_HIGH@
alter vinn dc = @VIN_LOW@
op
let rising_a = i(vhold)
print rising_a
alter vinp dc = @VIN_LOW@
alter vinn dc = @VIN_HIGH@
op
let falling_a = i(vhold)
print falling_a
.endc
.end
