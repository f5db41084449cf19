* Stand-in for sa_cross with its output pMOS in two fingers and a gate on VDD
.subckt sa_cross BL BLB SAE DOUT VDD VSS
XNE SAEB SAE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XPE SAEB SAE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
XNO DOUT SAEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5
XPO_1 DOUT SAEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5
XPO_2 DOUT SAEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2.5 L=0.5
XPOB DOUT VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
Cload DOUT VSS 200f
.ends
