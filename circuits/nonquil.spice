* buffer levels above the leaf blocks
.subckt nonquil_amp vdd vss vin fb vout ibias pd
xpd vdd vss pd nobias pd_buf pdb hold holdb ntail nsink pfold cn cp out1 vout power_down
xbias vdd vss vin ibias ntail nsink pfold cn cp pd_buf pdb hold holdb nobias bias
xfc vdd vss vin fb out1 ntail pfold cn cp hold holdb folded_cascode
xout vdd vss out1 vout nsink hold holdb output_stage
.ends nonquil_amp

.subckt nonquil vdd vss vin vout ibias pd
xamp vdd vss vin fb vout ibias pd nonquil_amp
xfb vout fb vss feedback
.ends nonquil
