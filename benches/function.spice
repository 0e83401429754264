nonquil function: settled vout from the released operating point

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pd 0 0

xdut vdd 0 vin vout ibias pd nonquil

.options method=gear reltol=1e-4

* vout is given only when it stays within 0.09 mV over the last microsecond, a tenth of the
* wake-up band, so that an operating point that had not settled gives no figure
.control
save v(vout)
tran 10n 2u
meas tran vout_pp pp v(vout) from=1u to=2u
if vout_pp < 9e-5
  meas tran out_v avg v(vout) from=1u to=2u
else
  echo "function: no figure, because vout moves by more than 0.09 mV from 1 to 2 us"
end
.endc
.end
