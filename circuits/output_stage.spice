* pmos common-source output stage with Miller RC compensation
.subckt output_stage vdd vss out1 vout nsink pd_buf pdb
* header, under 6 mV at 435 uA when fast and hot, since M6 is at the edge of saturation there
xmh6 src6 pd_buf vdd vdd sg13_lv_pmos w=150u l=0.13u ng=30
* M6 short for its threshold, V_SG of 0.57 V at slow and 0.47 V at fast_hot, which centers
* out1 between the two stacks at 1.08 V and 125 C, 5 um fingers
xm6 vout out1 src6 vdd sg13_lv_pmos w=75u l=0.2u ng=15
* sink, half the reference length to keep its gate load down, 18 units of W/L. The divider
* takes 200 uA of M6's 380 uA.
xm7 vout nsink src7 vss sg13_lv_nmos w=450u l=2u ng=90
* footer, minimum length for its threshold when fast and hot
xmf7 src7 pdb vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* Rz of 2.2 kOhm puts its zero below crossover, where it offsets the folding and mirror poles.
* Cc is 12.5 pF in three units with the bottom plate on vout. It grew less than gm1 so that the
* crossover rose: supply rejection at 100 kHz is the loop gain there. 10 pF left the extracted
* stage 55.3 degrees at fast, where the phase margin is least.
xrz out1 nz vss rppd w=2u l=17u b=0
xcc1 nz vout cap_cmim w=52.67u l=52.67u
xcc2 nz vout cap_cmim w=52.67u l=52.67u
xcc3 nz vout cap_cmim w=52.67u l=52.67u

* estimated wire loads
xcw_vo vout vss cparasitic c=50f
xcw_s6 src6 vss cparasitic c=20f
xcw_nz nz vss cparasitic c=10f
.ends output_stage
