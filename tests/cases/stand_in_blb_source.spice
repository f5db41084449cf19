* sa_cross with a 150 mV source in series with BLB, for the offset bench test
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Vseries BLBI BLB 0.15
Xcore BL BLBI SAE DOUT VDD VSS sa_cross_core
.ends
