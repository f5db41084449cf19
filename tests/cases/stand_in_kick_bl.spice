* stand-in that couples the SAE step onto BL through 2 fF and onto BLB through 1 fF
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Ckick SAE BL 2f
Cother SAE BLB 1f
Rdelay SAE DOUT 20k
Rvdd VDD VSS 1g
.ends
