* sa_cross with a 150 mV source in series with BL, for the offset bench test
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Vseries BLI BL 0.15
Xcore BLI BLB SAE DOUT VDD VSS sa_cross_core
.ends
