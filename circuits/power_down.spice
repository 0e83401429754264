* power-down inverters and clamps
.subckt power_down vdd vss pd nobias pd_buf pdb hold holdb ntail nsink pfold icn icp out1 vout
* minimum inverters, their leakage counts in power-down
xmi1p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmi1n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi2p pd_buf pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n pd_buf pdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* hold, the internal power-down: pd or no bias current. pd pulls nobias high as well, through
* a switch far stronger than the detector's 1 uA, and two inverters sized like the pd ones make
* holdb and hold from it. With a nor gate in their place, whose stack node floated with pd high,
* the powerdown testbench did not finish at fast and 125 C.
xmhpd nobias pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmh1p holdb nobias vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmh1n holdb nobias vss vss sg13_lv_nmos w=0.3u l=0.13u
xmh2p hold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmh2n hold holdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* nmos gate lines to vss, minimum switches since they only hold gates. ntail and nsink, one
* rppd square from ntail, take pd alone: under hold they would short the reference diode.
xmcnt ntail pd_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmcns nsink pd_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmccn icn hold vss vss sg13_lv_nmos w=1u l=0.13u

* pmos gate lines to vdd, minimum switches since they only hold gates
xmcpf pfold holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmccp icp holdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmco1 out1 holdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* output park, wider to pull the divider and 10 pF down
xmcvo vout hold vss vss sg13_lv_nmos w=2u l=0.13u

* estimated wire loads
xcw_pdb pdb vss cparasitic c=20f
xcw_pdbuf pd_buf vss cparasitic c=20f
xcw_hold hold vss cparasitic c=20f
xcw_holdb holdb vss cparasitic c=20f
xcw_nb nobias vss cparasitic c=5f
.ends power_down
