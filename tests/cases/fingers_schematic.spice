* two matched units and a cascode of two fingers
.subckt pair vdd vss a b bias
xma a bias tail vss sg13_lv_nmos w=8u l=1u ng=4
xmb b bias tail vss sg13_lv_nmos w=8u l=1u ng=4
xmc tail bias vss vss sg13_lv_nmos w=4u l=2u ng=2
.ends pair
