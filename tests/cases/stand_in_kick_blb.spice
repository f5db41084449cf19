* stand-in that couples the SAE step onto BLB through 2 fF and onto BL through 1 fF
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Ckick SAE BLB 2f
Cother SAE BL 1f
Rdelay SAE DOUT 20k
Rvdd VDD VSS 1g
.ends
