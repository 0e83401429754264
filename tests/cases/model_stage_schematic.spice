* folded_cascode as the schematic writes it, one line continued, beside a block that also gates pfold
.subckt bias vdd vss ntail pfold
xmbp pfold pfold vdd vdd sg13_lv_pmos w=256u l=2.5u ng=32
.ends bias

.subckt folded_cascode vdd vss inp inn out1 ntail pfold icn icp pd_buf pdb
xmia1 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmia2 fold_n inn tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib1 fold_p inp tail vss sg13_lv_nmos w=20u l=2u ng=4
xmib2 fold_p inp tail vss sg13_lv_nmos
+ w=20u l=2u ng=4
xmt1 tail ntail srct vss sg13_lv_nmos w=50u l=4u ng=10
xm1pa1 fold_n pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm1pb1 fold_p pfold vdd_fold vdd sg13_lv_pmos w=256u l=2.5u ng=32
xm2pa1 mir_in icp fold_n vdd sg13_lv_pmos w=8u l=1u ng=2
xm2pb1 out1 icp fold_p vdd sg13_lv_pmos w=8u l=1u ng=2
xm1na1 mir_in mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm1nb1 mir_out mir_in foot_mir vss sg13_lv_nmos w=9u l=3u ng=2
xm2n1 out1 icn mir_out vss sg13_lv_nmos w=8u l=4u
.ends folded_cascode
