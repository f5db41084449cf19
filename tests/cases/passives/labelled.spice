* sa_cross, extracted by Magic (made up for birsa's tests)
.subckt sa_cross BL VSS
X0 q BL__label3xn0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
Rw0 BL BL__label3xn0 10
Rw1 q__a_7_7n0 q 20
Cw0 BL__label3xn0 q__a_7_7n0 1e-16
.ends sa_cross
