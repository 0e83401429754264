nonquil headroom: stack voltages, saturation margins and branch currents at 0.6 V and at 0.5 V input, schematic only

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

* each margin is V_DS less the PSP instance's own vdss, on the output side
let m1p_margin_mv = 1e3 * (v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p) - @n.xdut.xamp.xfc.xm1pb1.nsg13_lv_pmos[vdss])
let m2p_margin_mv = 1e3 * (v(xdut.xamp.xfc.fold_p) - v(xdut.xamp.out1) - @n.xdut.xamp.xfc.xm2pb1.nsg13_lv_pmos[vdss])
let m1n_margin_mv = 1e3 * (v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir) - @n.xdut.xamp.xfc.xm1nb1.nsg13_lv_nmos[vdss])
let m2n_margin_mv = 1e3 * (v(xdut.xamp.out1) - v(xdut.xamp.xfc.mir_out) - @n.xdut.xamp.xfc.xm2n1.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1e3 * (v(xdut.xamp.xfc.tail) - v(xdut.xamp.xfc.srct) - @n.xdut.xamp.xfc.xmt1.nsg13_lv_nmos[vdss])
print m1p_margin_mv m2p_margin_mv m1n_margin_mv m2n_margin_mv tail_margin_mv

* V_D1 of each stack, the M3 diode currents and the cascode branch currents
let vd1_pmos_v = v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p)
let vd1_nmos_v = v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir)
let foot_pmos_v = v(vdd) - v(xdut.xamp.xfc.vdd_fold)
let foot_nmos_v = v(xdut.xamp.xfc.foot_mir)
let diode_pmos_ua = 1e6 * @n.xdut.xamp.xfc.xm3p1.nsg13_lv_pmos[ids]
let diode_nmos_ua = 1e6 * @n.xdut.xamp.xfc.xm3n1.nsg13_lv_nmos[ids]
let m2pa_ua = 1e6 * (@n.xdut.xamp.xfc.xm2pa1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa8.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa9.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa10.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa11.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa12.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa13.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa14.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa15.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa16.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa17.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa18.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa19.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa20.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa21.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa22.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa23.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa24.nsg13_lv_pmos[ids])
let branch_pmos_ua = 1e6 * (@n.xdut.xamp.xfc.xm2pb1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb8.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb9.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb10.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb11.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb12.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb13.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb14.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb15.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb16.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb17.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb18.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb19.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb20.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb21.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb22.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb23.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb24.nsg13_lv_pmos[ids])
let branch_nmos_ua = 1e6 * (@n.xdut.xamp.xfc.xm2n1.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n2.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n3.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n4.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n5.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n6.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n7.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n8.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n9.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n10.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n11.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n12.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n13.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n14.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n15.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n16.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n17.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n18.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n19.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n20.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n21.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n22.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n23.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n24.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n25.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n26.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n27.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n28.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n29.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n30.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n31.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n32.nsg13_lv_nmos[ids])
print vd1_pmos_v vd1_nmos_v foot_pmos_v foot_nmos_v
print diode_pmos_ua diode_nmos_ua m2pa_ua branch_pmos_ua branch_nmos_ua

* the tail and folding currents, for the drawn stage's rails
let tail_ua = 1e6 * (@n.xdut.xamp.xfc.xmt1.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt2.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt3.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt4.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt5.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt6.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt7.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt8.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt9.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt10.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt11.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xmt12.nsg13_lv_nmos[ids])
let fold_ua = 1e6 * (@n.xdut.xamp.xfc.xm1pa1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pa8.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm1pb8.nsg13_lv_pmos[ids])
print tail_ua fold_ua

* the bias block's own stack, the pfold sink, and the uncascoded icp sink
let vd1_bias_v = v(xdut.xamp.xbias.dbs1) - v(xdut.xamp.xbias.srcb)
let foot_bias_v = v(xdut.xamp.xbias.srcb)
let vds_mbka_v = v(xdut.xamp.pfold) - v(xdut.xamp.xbias.dbs1)
let vds_mbs2_v = v(xdut.xamp.cp) - v(xdut.xamp.xbias.srcb)
let diode_bias_ua = 1e6 * @n.xdut.xamp.xbias.xmb31.nsg13_lv_nmos[ids]
let branch_bias_ua = 1e6 * (@n.xdut.xamp.xbias.xmbka1.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka2.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka3.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka4.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka5.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka6.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka7.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka8.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka9.nsg13_lv_nmos[ids] + @n.xdut.xamp.xbias.xmbka10.nsg13_lv_nmos[ids])
let mbs1_margin_mv = 1e3 * (vd1_bias_v - @n.xdut.xamp.xbias.xmbs1.nsg13_lv_nmos[vdss])
let mbka_margin_mv = 1e3 * (vds_mbka_v - @n.xdut.xamp.xbias.xmbka1.nsg13_lv_nmos[vdss])
let mbs2_margin_mv = 1e3 * (vds_mbs2_v - @n.xdut.xamp.xbias.xmbs2.nsg13_lv_nmos[vdss])
print vd1_bias_v foot_bias_v vds_mbka_v vds_mbs2_v diode_bias_ua branch_bias_ua
print mbs1_margin_mv mbka_margin_mv mbs2_margin_mv

* the replica of the cascode branch at an eighth of its scale, which feeds both M3 stacks
let replica_ua = 1e6 * @n.xdut.xamp.xbias.xmrd.nsg13_lv_nmos[ids]
let replica_ratio = 8 * replica_ua / branch_pmos_ua
let k_pmos = branch_pmos_ua / diode_pmos_ua
let k_nmos = branch_nmos_ua / diode_nmos_ua
let foot_vddb_v = v(vdd) - v(xdut.xamp.xbias.vddb)
let foot_tail_v = v(xdut.xamp.xfc.srct)
let replica_fold_v = v(xdut.xamp.xbias.frep) - v(xdut.xamp.xfc.fold_n)
let replica_tail_v = v(xdut.xamp.xbias.trep) - v(xdut.xamp.xfc.tail)
let replica_mirror_v = v(xdut.xamp.xbias.drep) - v(xdut.xamp.xfc.mir_in)
print replica_ua replica_ratio k_pmos k_nmos foot_vddb_v foot_tail_v replica_fold_v replica_tail_v replica_mirror_v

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

let m1p_margin_mv_lowin = 1e3 * (v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p) - @n.xdut.xamp.xfc.xm1pb1.nsg13_lv_pmos[vdss])
let m2p_margin_mv_lowin = 1e3 * (v(xdut.xamp.xfc.fold_p) - v(xdut.xamp.out1) - @n.xdut.xamp.xfc.xm2pb1.nsg13_lv_pmos[vdss])
let m1n_margin_mv_lowin = 1e3 * (v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir) - @n.xdut.xamp.xfc.xm1nb1.nsg13_lv_nmos[vdss])
let m2n_margin_mv_lowin = 1e3 * (v(xdut.xamp.out1) - v(xdut.xamp.xfc.mir_out) - @n.xdut.xamp.xfc.xm2n1.nsg13_lv_nmos[vdss])
let tail_margin_mv_lowin = 1e3 * (v(xdut.xamp.xfc.tail) - v(xdut.xamp.xfc.srct) - @n.xdut.xamp.xfc.xmt1.nsg13_lv_nmos[vdss])
print m1p_margin_mv_lowin m2p_margin_mv_lowin m1n_margin_mv_lowin m2n_margin_mv_lowin tail_margin_mv_lowin

let vd1_pmos_v_lowin = v(xdut.xamp.xfc.vdd_fold) - v(xdut.xamp.xfc.fold_p)
let vd1_nmos_v_lowin = v(xdut.xamp.xfc.mir_out) - v(xdut.xamp.xfc.foot_mir)
let foot_pmos_v_lowin = v(vdd) - v(xdut.xamp.xfc.vdd_fold)
let foot_nmos_v_lowin = v(xdut.xamp.xfc.foot_mir)
let diode_pmos_ua_lowin = 1e6 * @n.xdut.xamp.xfc.xm3p1.nsg13_lv_pmos[ids]
let diode_nmos_ua_lowin = 1e6 * @n.xdut.xamp.xfc.xm3n1.nsg13_lv_nmos[ids]
let m2pa_ua_lowin = 1e6 * (@n.xdut.xamp.xfc.xm2pa1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa8.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa9.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa10.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa11.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pa12.nsg13_lv_pmos[ids])
let branch_pmos_ua_lowin = 1e6 * (@n.xdut.xamp.xfc.xm2pb1.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb2.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb3.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb4.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb5.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb6.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb7.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb8.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb9.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb10.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb11.nsg13_lv_pmos[ids] + @n.xdut.xamp.xfc.xm2pb12.nsg13_lv_pmos[ids])
let branch_nmos_ua_lowin = 1e6 * (@n.xdut.xamp.xfc.xm2n1.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n2.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n3.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n4.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n5.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n6.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n7.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n8.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n9.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n10.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n11.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n12.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n13.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n14.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n15.nsg13_lv_nmos[ids] + @n.xdut.xamp.xfc.xm2n16.nsg13_lv_nmos[ids])
print vd1_pmos_v_lowin vd1_nmos_v_lowin foot_pmos_v_lowin foot_nmos_v_lowin
print diode_pmos_ua_lowin diode_nmos_ua_lowin m2pa_ua_lowin branch_pmos_ua_lowin branch_nmos_ua_lowin
.endc
.end
