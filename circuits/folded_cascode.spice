* nmos-input folded cascode with pmos folding and ACM cascode bias
.subckt folded_cascode vdd vss inp inn out1 ntail pfold icn icp pd_buf pdb
* input pair, 800 um2 a side for flicker, i_f near 1.5 at 60 uA
xmia1 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia2 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia3 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia4 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia5 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia6 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia7 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia8 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia9 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia10 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia11 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia12 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia13 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia14 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia15 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia16 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia17 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia18 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia19 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia20 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib1 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib2 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib3 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib4 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib5 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib6 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib7 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib8 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib9 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib10 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib11 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib12 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib13 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib14 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib15 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib16 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib17 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib18 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib19 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib20 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4

* tail, twelve reference units for 120 uA, 4 um long so its current holds at 0.45 V drain
xmt1 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt2 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt3 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt4 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt5 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt6 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt7 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt8 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt9 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt10 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt11 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xmt12 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
* minimum-length footers and header break every path in power-down, sized for a few mV
xmft srct pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* folding sources M1p, eight units a side (74 uA at their 0.22 V drain), i_f near 2 for headroom
* and 5120 um2 a side for flicker
xmhf vdd_fold pd_buf vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16
xm1pa1 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa2 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa3 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa4 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa5 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa6 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa7 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pa8 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb1 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb2 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb3 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb4 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb5 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb6 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb7 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb8 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32

* pmos cascodes M2p, M = 24 units on the 14 uA branch, weak inversion for a low V_DSsat
xm2pa1 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa2 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa3 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa4 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa5 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa6 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa7 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa8 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa9 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa10 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa11 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa12 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa13 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa14 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa15 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa16 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa17 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa18 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa19 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa20 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa21 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa22 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa23 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pa24 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb1 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb2 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb3 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb4 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb5 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb6 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb7 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb8 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb9 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb10 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb11 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb12 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb13 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb14 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb15 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb16 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb17 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb18 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb19 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb20 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb21 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb22 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb23 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb24 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2

* M3p, N = 4 series units of the M2p unit, diode on 5.6 uA (k = 2.50), the 5 phi_t margin
xm3p1 s3p1 icp vdd_fold vdd sg13_lv_pmos w=8u l=1u ng=2
xm3p2 s3p2 icp s3p1 vdd sg13_lv_pmos w=8u l=1u ng=2
xm3p3 s3p3 icp s3p2 vdd sg13_lv_pmos w=8u l=1u ng=2
xm3p4 icp icp s3p3 vdd sg13_lv_pmos w=8u l=1u ng=2

* nmos mirror M1n, eight units a side for i_f near 4, which lowers V_D1 of the nmos stack
* while the plain diode still keeps about 0.13 V of V_DS when fast and hot
xm1na1 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na2 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na3 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na4 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na5 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na6 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na7 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1na8 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb1 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb2 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb3 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb4 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb5 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb6 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb7 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb8 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xmfm foot_mir pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* output-side cascode M2n, M = 32 units, i_f near 1.6; 4 um long because the unit's
* gm/gds was only about 25 at 2 um and set the first stage's gain at slow
xm2n1 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n2 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n3 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n4 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n5 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n6 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n7 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n8 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n9 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n10 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n11 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n12 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n13 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n14 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n15 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n16 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n17 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n18 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n19 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n20 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n21 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n22 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n23 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n24 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n25 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n26 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n27 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n28 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n29 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n30 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n31 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
xm2n32 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u

* M3n, N = 4 series units of the M2n unit, diode on 5.4 uA (k = 2.58), the 5 phi_t margin
xm3n1 icn icn s3n1 vss sg13_lv_nmos w=8u l=4u
xm3n2 s3n1 icn s3n2 vss sg13_lv_nmos w=8u l=4u
xm3n3 s3n2 icn s3n3 vss sg13_lv_nmos w=8u l=4u
xm3n4 s3n3 icn foot_mir vss sg13_lv_nmos w=8u l=4u
.ends folded_cascode
