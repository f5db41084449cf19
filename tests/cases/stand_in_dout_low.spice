* stand-in whose DOUT never rises
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rsae SAE VSS 1g
Rdout DOUT VSS 1k
Rvdd VDD VSS 1g
.ends
