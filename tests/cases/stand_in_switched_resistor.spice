* stand-in that draws from VDD through 10 kohm while SAE is above VDD/2
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Sload VDD VSS SAE VSS enable
.model enable sw vt=1.65 vh=0 ron=10k roff=1e15
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rdelay SAE DOUT 20k
.ends
