nonquil openloop with the first stage alone drawn: DC gain from the input pair to vout

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/output_stage.spice
.include $ROOT/circuits/power_down.spice
.include $ROOT/circuits/feedback.spice
.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

* the loop is closed at DC through lbreak and open at AC, where cbreak drives fb
xamp vdd 0 vin fb vout ibias pd nonquil_amp
xfb vout divided 0 feedback
lbreak divided fb 1e9
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

.control
ac dec 10 0.1 1e9
meas ac output_db find vdb(vout) at=0.1
meas ac input_db find vdb(fb) at=0.1
let gain_db = output_db - input_db
print gain_db
.endc
.end
