* sa_cross_pair, extracted by Magic
.subckt sa_cross_pair Q QB F VSS
C1 q__a_1n2 qb__a_2n0 2.0e-16
.ends sa_cross_pair
