nonquil psrr: output-referred supply rejection at 100 kHz, loop closed

.include $ROOT/circuits/nonquil.spice

* supplies and bench bias
vdd vdd 0 dc {vdd} ac 1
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

* psrr_db is 20 log10 of |v(vdd)| over |v(vout)|, so it is referred to the output, not the input
.control
op
let vout_v = v(vout)
print vout_v
if abs(vout_v - 0.9) < 0.1
  ac dec 20 1k 10meg
  meas ac ripple_db find vdb(vout) at=100k
  let psrr_db = -ripple_db
  print psrr_db
else
  echo psrr: no figure because vout sits at $&vout_v V and not near 0.9 V
end
.endc
.end
