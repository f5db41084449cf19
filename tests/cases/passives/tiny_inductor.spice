* sa_cross, extracted by Magic (made up for birsa's tests)
.subckt sa_cross A B VSS
X0 A__a_5_5t0 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.5
Rw0 A A__a_5_5t0 100
Cw0 A__a_5_5t0 VSS 2e-15
L1 A B 1n
.ends sa_cross
