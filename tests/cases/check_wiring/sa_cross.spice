* sa_cross, a balanced latch written as a case for birsa check wiring, in the format of Magic's extraction
* Q and QB each total 20.7 fF; Q QB is the large entry (10 fF), SAE SAEB the small one (2 fF)
.subckt sa_cross BL BLB SAE DOUT VDD VSS
X0 f__a_3_1 qb__a_3_4 q__a_1_2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.087 pd=0.89 as=0.174 ps=1.78 w=0.6 l=0.8
Rw0 q__a_1_2 q__a_1_3 12.5
Cqqb1 q__a_1_2 qb__a_3_4 6.0e-15
Cqqb2 qb__a_3_5 q__a_1_3 4.0e-15
Cqvss1 q__a_1_2 VSS 2.0e-15
Cqvss2 q__a_1_3 VSS 1.0e-15
Cqbvss qb__a_3_4 VSS 3.0e-15
Cqvdd q__a_1_2 VDD__label2xt3 1.5e-15
Cqbvdd VDD qb__a_3_4 1.5e-15
Cblq BL__label3xt0 q__a_1_3 1.7e-15
Cblbqb BLB qb__a_3_5 1.7e-15
Cblqb BL qb__a_3_5 2.0e-17
Cblbq BLB q__a_1_2 2.0e-17
Csaeq SAE q__a_1_2 7.0e-16
Csaeqb SAE qb__a_3_4 7.0e-16
Cdoutq DOUT q__a_1_3 1.8e-16
Cdoutbqb doutb__a_7_8 qb__a_3_5 1.8e-16
Cxq x__a_5_6 q__a_1_2 1.3e-15
Cxbqb xb__a_6_5 qb__a_3_4 1.3e-15
Cfq f__a_3_1 q__a_1_2 2.3e-15
Cfqb f__a_3_1 qb__a_3_5 2.3e-15
Csaeb SAE saeb__a_9_1 2.0e-15
Chvdd h__a_2_2 VDD 1.0e-15
Cblvss BL VSS 7.0e-16
Cblbvss BLB VSS 7.0e-16
Cqq q__a_1_2 q__a_1_3 5.0e-16
Crails VDD__label2xt3 VSS 5.0e-15
.ends sa_cross
