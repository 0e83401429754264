nonquil bias_threshold: the pin current at which hold releases, pd low

.include $ROOT/circuits/nonquil.spice

vdd vdd 0 {vdd}
cload vout 0 10p
vin vin 0 0.6
vpd pd 0 0
ipin vdd ibias 0

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

.control
dc ipin 0 12u 0.02u
meas dc release when v(xdut.xamp.hold)=0.5 fall=1
meas dc nobias_open_v find v(xdut.xamp.nobias) at=0
meas dc nobias_nominal_v find v(xdut.xamp.nobias) at=10u
let release_ua = release * 1e6
print release_ua nobias_open_v nobias_nominal_v
.endc
.end
