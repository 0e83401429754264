* bias distribution from the bench current
.subckt bias vdd vss ibias ntail nsink pfold icn icp pd_buf pdb
* ibias gate, opened in power-down. A transmission gate, so that it conducts over the whole
* range of ntail; the pmos well rides on ibias.
xmsin ntail pdb ibias vss sg13_lv_nmos w=2u l=0.13u
xmsip ntail pd_buf ibias ibias sg13_lv_pmos w=10u l=0.13u ng=2

* nmos reference, one tail unit at 10 uA (i_f near 4)
xmbd ntail ntail srcb vss sg13_lv_nmos w=50u l=4u ng=10

* pfold sink, cascoded because pfold sits 0.4 V above ntail; the cascode is ten tail fingers
* in parallel, biased from ncas
xmbs1 dbs1 ntail srcb vss sg13_lv_nmos w=50u l=4u ng=10
xmbka1 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka2 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka3 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka4 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka5 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka6 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka7 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka8 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka9 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u
xmbka10 pfold ncas dbs1 vss sg13_lv_nmos w=5u l=4u

* M3p stack sink, five tail fingers for 5.9 uA at tt. Not cascoded, because icp sits only 0.41 V
* above vss at slow, under V_D1 of a method-biased cascode plus its V_DSsat. Its drain then runs
* 18 % over the reference's density at tt, and the M3p stack is sized on that current.
xmbs2 icp ntail srcb vss sg13_lv_nmos w=25u l=4u ng=5

* ncas diode, N = 4 series tail fingers on 5.2 uA (k = 1.92), the 5 phi_t margin. Its feed is a
* branch of its own, not cascoded, so that the bias holds no state without current; four tail
* fingers carry 5.1 uA at its 0.83 V drain.
xmbs3 dfeed ntail srcb vss sg13_lv_nmos w=20u l=4u ng=4
xmbr dfeed dfeed vddb vdd sg13_lv_pmos w=104u l=2.5u ng=13
xmbt ncas dfeed vddb vdd sg13_lv_pmos w=104u l=2.5u ng=13
xmb31 ncas ncas s3b1 vss sg13_lv_nmos w=5u l=4u
xmb32 s3b1 ncas s3b2 vss sg13_lv_nmos w=5u l=4u
xmb33 s3b2 ncas s3b3 vss sg13_lv_nmos w=5u l=4u
xmb34 s3b3 ncas srcb vss sg13_lv_nmos w=5u l=4u

* footer, 36 uA at a few mV
xmfb srcb pdb vss vss sg13_lv_nmos w=5u l=0.13u

* pmos reference, one folding-source unit at 10 uA, under a minimum-length header at the
* folding header's current density, so that both drops match
xmhb vddb pd_buf vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xmbp pfold pfold vddb vdd sg13_lv_pmos w=256u l=2.5u ng=32
* M3n stack source, 18 of the unit's 32 fingers for 5.8 uA at tt (k = 1.45 on the 8.4 uA branch)
xmbq icn pfold vddb vdd sg13_lv_pmos w=144u l=2.5u ng=18

* output sink gate, one square of rppd to ntail. A filter of rhigh here let M7's gate follow vout
* below 1 MHz, and the doublet that it made held every step's settling tail to 200 ns.
xrs ntail nsink vss rppd w=2u l=2u b=0

* estimated wire loads
xcw_nt ntail vss cparasitic c=30f
xcw_ns nsink vss cparasitic c=30f
xcw_pf pfold vss cparasitic c=30f
xcw_nc ncas vss cparasitic c=10f
.ends bias
