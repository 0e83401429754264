* bias distribution from the bench current
.subckt bias vdd vss ibias ntail nsink pfold icn icp pd_buf pdb
* ibias gate, opened in power-down. It is a transmission gate because ncas sits near 0.6 V
* when cold, where an nmos switch alone would be off. The pmos well rides on ibias.
xmsin ncas pdb ibias vss sg13_lv_nmos w=2u l=0.13u
xmsip ncas pd_buf ibias ibias sg13_lv_pmos w=10u l=0.13u ng=2

* nmos reference, one tail unit at 10 uA (i_f near 4) under a cascode diode
xmbc ncas ncas ntail vss sg13_lv_nmos w=50u l=4u ng=10
xmbd ntail ntail srcb vss sg13_lv_nmos w=50u l=4u ng=10
* pmos diode feed, cascoded because pfold sits 0.4 V above ntail
xmbs1 dbs1 ntail srcb vss sg13_lv_nmos w=50u l=4u ng=10
xmbk1 pfold ncas dbs1 vss sg13_lv_nmos w=50u l=4u ng=10
* M3p stack sink, seven fingers of the unit for 7 uA (k = 1.2 on the 8.4 uA branch), which
* lands V_D1 of the pmos stack on the method's 4 phi_t margin with N = 3. Cascoded like the
* pfold sink so that M3p keeps its current when fast and hot; when cold the cascode runs in
* triode, and the sink then sits near the reference's own V_DS anyway.
xmbs2 dbs2 ntail srcb vss sg13_lv_nmos w=35u l=4u ng=7
xmbk2 icp ncas dbs2 vss sg13_lv_nmos w=35u l=4u ng=7
* footer at the tail footer's current density, 30 uA
xmfb srcb pdb vss vss sg13_lv_nmos w=5u l=0.13u

* pmos reference, one folding-source unit at 10 uA, under a minimum-length header
xmhb vddb pd_buf vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmbp pfold pfold vddb vdd sg13_lv_pmos w=256u l=2.5u ng=32
* M3n stack source, 20 of the unit's 32 fingers for 6.3 uA (k = 1.34 on the 8.4 uA branch), which
* lands V_D1 of the nmos stack on the method's 4 phi_t margin with N = 3
xmbq icn pfold vddb vdd sg13_lv_pmos w=160u l=2.5u ng=20

* output sink gate, one square of rppd to ntail. A filter of rhigh here let M7's gate follow vout
* below 1 MHz, and the doublet that it made held every step's settling tail to 200 ns.
xrs ntail nsink vss rppd w=2u l=2u b=0

* estimated wire loads
xcw_nt ntail vss cparasitic c=30f
xcw_ns nsink vss cparasitic c=30f
xcw_pf pfold vss cparasitic c=30f
xcw_nc ncas vss cparasitic c=10f
.ends bias
