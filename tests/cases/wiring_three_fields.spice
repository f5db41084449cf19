* sa_cross, extracted by Magic
.subckt sa_cross BL BLB SAE DOUT VDD VSS
C1 q__a_1n2 qb__a_2n0 2.0e-16
C2 q__a_1t0 3.0e-16
.ends sa_cross
