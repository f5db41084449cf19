* sa_cross, extracted by Magic
.subckt sa_cross BL BLB SAE DOUT VDD VSS
X0 f__a_3t0 qb__a_2t1 q__a_1t0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.8
X1 q__a_1t3 SAE BL__label3xt0 VDD__label2xt3 sky130_fd_pr__pfet_g5v0d10v5 ad=0.294 pd=2.24 as=0.294 ps=2.24 w=0.7 l=0.5
X2 qb__a_2t0 q__a_1t2 f__a_3t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.087 ps=0.89 w=0.6 l=0.8
Rw0 q__a_1t0 q__a_1n2 12.5
Rw1 qb__a_2t1 qb__a_2n0 14.0
Rw2 VDD VDD__label2xt3 3.1
Rw3 BL BL__label3xt0 1.2
C1 q__a_1n2 qb__a_2n0 2.0e-16
C2 qb__a_2t1 q__a_1t0 1.5e-16
C3 q__a_1t0 VSS 3.0e-16
C4 q__a_1n2 VSS 1.0e-16
C5 qb__a_2n0 VSS 2.5e-16
C6 VDD__label2xt3 q__a_1t3 5.0e-17
C7 VDD q__a_1n2 2.5e-17
C8 BL__label3xt0 SAE 8.0e-17
C9 q__a_1t0 q__a_1n2 9.9e-16
C10 VDD__label2xt3 VSS 7.7e-16
.ends sa_cross
