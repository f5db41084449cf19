* stand-in that leaks 3.3 Gohm from VDD to VSS
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rleak VDD VSS 3.3g
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rsae SAE VSS 1g
Rdout DOUT VSS 1g
.ends
