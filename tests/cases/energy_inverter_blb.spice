* Stand-in for sa_cross: DOUT follows SAE through two inverters into 200 fF,
* with a leak from VDD to BLB that draws more in the read of a one
.subckt sa_cross BL BLB SAE DOUT VDD VSS
XNE SAEB SAE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XPE SAEB SAE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XNO DOUT SAEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XPO DOUT SAEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5
Cload DOUT VSS 200f
RLEAK VDD BLB 50k
.ends
