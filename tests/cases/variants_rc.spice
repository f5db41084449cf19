* stand-in whose DOUT is SAE through 10 kohm into 10 fF, and which draws
* VDD / 33 kohm in the read of a one and VDD / 66 kohm in the read of a zero
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rdelay SAE DOUT 10k
Cdelay DOUT VSS 10f
Rone VDD NONE 33k
Sone NONE VSS BL BLB data
Rzero VDD NZERO 66k
Szero NZERO VSS BLB BL data
.model data sw vt=0 vh=0 ron=1 roff=1e15
Rbl BL VSS 1g
Rblb BLB VSS 1g
.ends
