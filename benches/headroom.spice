nonquil headroom: stack voltages at 0.6 V and at 0.5 V input

.include $ROOT/circuits/nonquil.spice
.include $ROOT/benches/bench.spice

* input and power-down
vsource source 0 0.6
rsource source vin 10k
vpd pdsource 0 0
rpd pdsource pd 1k

xdut vdd 0 vin vout ibias pd nonquil

.control
op
let vsg6_v = v(xdut.xamp.xout.src6) - v(xdut.xamp.out1)
let out1_v = v(xdut.xamp.out1)
let vsd_m1p_v = v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p)
let vsd_m2p_v = v(xdut.xamp.xfc.fold_p) - v(xdut.xamp.out1)
let vds_m1n_v = v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir)
let vds_m2n_v = v(xdut.xamp.out1) - v(xdut.xamp.xfc.mir_out)
let mir_in_v = v(xdut.xamp.xfc.mir_in)
let mir_out_v = v(xdut.xamp.xfc.mir_out)
let tail_v = v(xdut.xamp.xfc.tail)
let cp_v = v(xdut.xamp.cp)
let cn_v = v(xdut.xamp.cn)
let vout_v = v(vout)
print vsg6_v out1_v vsd_m1p_v vsd_m2p_v vds_m1n_v vds_m2n_v mir_in_v mir_out_v tail_v cp_v cn_v vout_v

alter vsource dc=0.5
op
let vsg6_v_lowin = v(xdut.xamp.xout.src6) - v(xdut.xamp.out1)
let out1_v_lowin = v(xdut.xamp.out1)
let vsd_m1p_v_lowin = v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p)
let vsd_m2p_v_lowin = v(xdut.xamp.xfc.fold_p) - v(xdut.xamp.out1)
let vds_m1n_v_lowin = v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir)
let vds_m2n_v_lowin = v(xdut.xamp.out1) - v(xdut.xamp.xfc.mir_out)
let mir_in_v_lowin = v(xdut.xamp.xfc.mir_in)
let mir_out_v_lowin = v(xdut.xamp.xfc.mir_out)
let tail_v_lowin = v(xdut.xamp.xfc.tail)
let vout_v_lowin = v(vout)
print vsg6_v_lowin out1_v_lowin vsd_m1p_v_lowin vsd_m2p_v_lowin vds_m1n_v_lowin vds_m2n_v_lowin
print mir_in_v_lowin mir_out_v_lowin tail_v_lowin vout_v_lowin
.endc
.end
