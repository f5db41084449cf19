* sa_cross
.subckt sa_cross BL BLB SAE DOUT VDD VSS
XPAIR Q QB F VSS sa_cross_pair
XTP1 BL SAE Q VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.7 L=0.5
XTP2 BLB SAE QB VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.7 L=0.5
.ends
