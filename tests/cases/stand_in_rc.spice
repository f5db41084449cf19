* stand-in whose DOUT is SAE through 20 kohm into 10 fF
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rdelay SAE DOUT 20k
Cdelay DOUT VSS 10f
Rvdd VDD VSS 1g
.ends
