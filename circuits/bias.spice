* bias distribution from the bench current
.subckt bias vdd vss vin ibias ntail nsink pfold icn icp pd_buf pdb hold holdb nobias
* ibias gate, opened in power-down. A transmission gate, so that it conducts over the whole
* range of ntail; the pmos well rides on ibias. It, the reference's drain switch and the srcb
* footer take pd alone, never hold, since the detector waits for the current that they pass.
xmsin ntail pdb ibias vss sg13_lv_nmos w=2u l=0.13u
xmsip ntail pd_buf ibias ibias sg13_lv_pmos w=10u l=0.13u ng=2

* nmos reference, one tail unit at 10 uA (i_f near 4). Its drain switch opens in power-down:
* with ntail clamped to vss, srcb would otherwise drain through the diode backwards, and every
* sink on srcb would leak at zero V_GS, which passes about 0.3 uA a unit when fast and hot.
xmsd ntail pdb dbd vss sg13_lv_nmos w=5u l=0.13u
xmbd dbd ntail srcb vss sg13_lv_nmos w=50u l=4u ng=10

* bias-presence detector, one finger of the reference on the same srcb (1 uA at 10 uA) against
* a weak pull-up of three minimum-width pmos 4 um long in series, so that nobias falls at 1.7 to
* 6.4 uA in the pin over the corners. The pull-up needs no pd gate, since the mirror is off
* whenever ntail is clamped.
xmdm nobias ntail srcb vss sg13_lv_nmos w=5u l=4u
xmdp1 nobias vss dpu1 vdd sg13_lv_pmos w=0.15u l=4u
xmdp2 dpu1 vss dpu2 vdd sg13_lv_pmos w=0.15u l=4u
xmdp3 dpu2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u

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

* replica of one half of the folded cascode near an eighth of its currents, so that the M3
* feeds follow the cascode branch, the folding current less half the tail, which moves 4.6 times
* as much as either. 30 folding-source fingers against 7 tail fingers (the stage's 256 to 60
* within 0.5 %), 9 input fingers on vin and 3 cascode units on icp, its folding and tail nodes
* within 3 mV of the stage's own. Half-width tail fingers carried 15 % under their share, so only
* whole ones are used.
xmrp frep pfold vddb vdd sg13_lv_pmos w=240u l=2.5u ng=30
xmri frep vin trep vss sg13_lv_nmos w=45u l=2u ng=9
xmrt trep ntail srcb vss sg13_lv_nmos w=35u l=4u ng=7
xmrc1 drep icp frep vdd sg13_lv_pmos w=8u l=1u ng=2
xmrc2 drep icp frep vdd sg13_lv_pmos w=8u l=1u ng=2
xmrc3 drep icp frep vdd sg13_lv_pmos w=8u l=1u ng=2
* replica diode, 8 um long and with 0.14 V across its source resistor, since the sinks that it
* drives sit 0.1 to 0.4 V higher and this kit's nmos gains 3 % a 100 mV of V_DS even when long
xmsr drep holdb drd vss sg13_lv_nmos w=2u l=0.13u
xmrd drd drep srd vss sg13_lv_nmos w=25u l=8u ng=5
xrd srd srcb vss rhigh w=1u l=56u b=0
* power-down clamps of the replica. Its diode and the pmos diode of the M3n feed are gate lines
* like any other, and the diode has a drain switch like the reference's. Its tail node goes to
* srcb, not vss, since the tail fingers would otherwise pass about 0.3 uA backwards from srcb
* at zero V_GS when fast and hot.
xmcr drep hold vss vss sg13_lv_nmos w=1u l=0.13u
xmct trep hold srcb vss sg13_lv_nmos w=1u l=0.13u
xmcq dq holdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* M3p feed, 13 fingers on the replica diode's 5 with a source resistor of 5 to 13, and one tail
* finger from ntail (1.2 uA, a fifth of the feed) that starts the replica, whose cascode is off
* while icp sits at vdd. A start finger of 2 um by 8 um (0.23 uA) took icp 2 us to fall far
* enough at slow_cold, and the wake-up 3.2 us.
xmfp1 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfp2 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfp3 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfp4 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfp5 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfp6 icp drep sfp vss sg13_lv_nmos w=10u l=8u ng=2
xmfpodd icp drep sfp vss sg13_lv_nmos w=5u l=8u
xrfp sfp srcb vss rhigh w=1u l=21.5u b=0
xmbs2 icp ntail srcb vss sg13_lv_nmos w=5u l=4u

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

* footer at the tail footer's current density, 47 uA, so that srcb and the tail's source match
xmfb srcb pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
* srcb bleeder. In power-down every device on srcb is off, and srcb, held only by leakage, made
* the powerdown testbench take 15,000 Newton iterations in 8 us at the kit's default abstol
* against 3,900 before the drain switch. The diode holds srcb near 0.28 V there and carries
* nothing at its 4 mV in operation.
xmsb srcb srcb vss vss sg13_lv_nmos w=1u l=0.13u

* pmos reference under a minimum-length header at the folding header's current density, so that
* both drops match within 0.15 mV. 33 folding-source fingers at 10 uA: a 32-finger unit then gives
* 9.25 uA at the stage's V_D1, which takes the branch from 16.8 to 14 uA for more DC gain at
* fast_hot, where the method's margin leaves M2p only 55 mV.
xmhb vddb hold vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4
xmbp pfold pfold vddb vdd sg13_lv_pmos w=264u l=2.5u ng=33

* M3n feed, a fifth from the replica diode through a pmos mirror and the rest from 14
* folding-source fingers on pfold. The nmos stack needs 18 % more k hot than cold, which the
* pfold share gives, since it falls against the branch when hot; the replica's share alone left
* the stack 0.65 phi_t higher at slow than at slow_cold and M2n in triode at slow.
xmfn dq drep sfn vss sg13_lv_nmos w=25u l=8u ng=5
xrfn sfn srcb vss rhigh w=1u l=56u b=0
xmqd dq dq vddb vdd sg13_lv_pmos w=40u l=4u ng=5
xmbq1 icn dq vddb vdd sg13_lv_pmos w=16u l=4u ng=2
xmbq2 icn dq vddb vdd sg13_lv_pmos w=8u l=4u
xmbf icn pfold vddb vdd sg13_lv_pmos w=112u l=2.5u ng=14

* output sink gate, one square of rppd to ntail. A filter of rhigh here let M7's gate follow vout
* below 1 MHz, and the doublet that it made held every step's settling tail to 200 ns.
xrs ntail nsink vss rppd w=2u l=2u b=0

* estimated wire loads
xcw_nt ntail vss cparasitic c=30f
xcw_ns nsink vss cparasitic c=30f
xcw_pf pfold vss cparasitic c=30f
xcw_nc ncas vss cparasitic c=10f
xcw_fr frep vss cparasitic c=20f
xcw_dr drep vss cparasitic c=20f
xcw_dq dq vss cparasitic c=10f
.ends bias
