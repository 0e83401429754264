nonquil psrr: output-referred supply rejection at 100 kHz, loop closed

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* psrr_db is 20 log10 of |v(vdd)| over |v(vout)|, so it is referred to the output, not the input
.control
op
let vout_v = v(vout)
print vout_v
if abs(vout_v - 0.9) < 0.1
  alter vdd acmag=1
  ac dec 20 1k 10meg
  meas ac ripple_db find vdb(vout) at=100k
  let psrr_db = -ripple_db
  print psrr_db
else
  echo psrr: no figure because vout sits at $&vout_v V and not near 0.9 V
end
.endc
.end
