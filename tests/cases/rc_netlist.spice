.subckt folded_cascode vdd vss out1
Rw0 out1 out1__1 12.5
Rw1 out1__1 out1__2 3.1
Cw0 out1 vss 1e-15
.ends folded_cascode
.subckt output_stage vdd vss out1 vout
R1 out1 vout 1k
.ends output_stage
