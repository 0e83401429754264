nonquil offset: vout - 1.5 vin of one mismatch sample

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

* the detector's weak pull-up leaves nobias nearly floating for gmin stepping, which took 381 s on
* one sample at slow_cold against 11 s with this hint and the same offset to 2 nV
.nodeset v(xdut.xamp.nobias)=0 v(xdut.xamp.hold)=0 v(xdut.xamp.holdb)={vdd}

* a dead or railed output would give a small spread about a large offset, so it gives no figure
.control
op
let vout_v = v(vout)
print vout_v
if abs(vout_v - 0.9) < 0.1
  let vos_mv = 1e3 * (v(vout) - 1.5 * v(vin))
  print vos_mv
else
  echo offset: no figure because vout sits at $&vout_v V and not near 0.9 V
end
.endc
.end
