* Stand-in for sa_cross whose subcircuit is cut short
.subckt sa_cross BL BLB SAE DOUT VDD VSS
XNE SAEB SAE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
XPE SAEB SAE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5
