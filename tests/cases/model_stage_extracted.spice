* folded_cascode as extracted: one device a finger, drain and source in either order, a dummy and wiring
.subckt folded_cascode vdd vss inp inn out1 ntail pfold icn icp pd_buf pdb
X0 vdd_fold pfold fold_n vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2.5u pre_layout=0
X1 fold_p pfold vdd_fold vdd sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2.5u pre_layout=0
X2 fold_n inn tail vss sg13_lv_nmos ad=0.95p pd=6.38u as=0.95p ps=6.38u w=5u l=2u pre_layout=0
X3 tail inp fold_p vss sg13_lv_nmos ad=0.95p pd=6.38u as=0.95p ps=6.38u w=5u l=2u pre_layout=0
X4 foot_mir mir_in mir_in vss sg13_lv_nmos ad=0.8p pd=5.3u as=0.8p ps=5.3u w=4.5u l=3u pre_layout=0
X5 mir_out mir_in foot_mir vss sg13_lv_nmos ad=0.8p pd=5.3u as=0.8p ps=5.3u w=4.5u l=3u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.95p pd=6.38u as=0.95p ps=6.38u w=5u l=2u pre_layout=0
Cw0 fold_n fold_p 4.6677e-14
.ends folded_cascode
