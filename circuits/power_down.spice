* power-down inverters and clamps
.subckt power_down vdd vss pd pd_buf pdb ntail nsink pfold icn icp out1 vout
* minimum inverters, their leakage counts in power-down
xmi1p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmi1n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi2p pd_buf pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n pd_buf pdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* nmos gate lines to vss, minimum switches since they only hold gates
xmcnt ntail pd_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmcns nsink pd_buf vss vss sg13_lv_nmos w=1u l=0.13u
xmccn icn pd_buf vss vss sg13_lv_nmos w=1u l=0.13u

* pmos gate lines to vdd, minimum switches since they only hold gates
xmcpf pfold pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmccp icp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmco1 out1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* output park, wider to pull the divider and 10 pF down
xmcvo vout pd_buf vss vss sg13_lv_nmos w=2u l=0.13u

* estimated wire loads
xcw_pdb pdb vss cparasitic c=20f
xcw_pdbuf pd_buf vss cparasitic c=20f
.ends power_down
