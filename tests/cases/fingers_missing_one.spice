* pair, extracted, with one finger of b missing
.subckt pair vdd vss a b bias
X0 a bias tail vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X1 tail bias a vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=1u
X2 a bias tail vss sg13_lv_nmos w=2u l=1u
X3 tail bias a vss sg13_lv_nmos w=2u l=1u
X4 b bias tail vss sg13_lv_nmos w=2u l=1u
X5 tail bias b vss sg13_lv_nmos w=2u l=1u
X6 b bias tail vss sg13_lv_nmos w=2u l=1u
X8 tail bias vss vss sg13_lv_nmos w=2u l=2u
X9 vss bias tail vss sg13_lv_nmos w=2u l=2u
X10 vss vss vss vss sg13_lv_nmos w=2u l=1u
X11 vss vss vss vss sg13_lv_nmos w=2u l=2u
Cw0 a b 1.2e-15
.ends pair
