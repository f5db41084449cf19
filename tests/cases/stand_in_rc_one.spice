* stand-in whose DOUT is SAE through 20 kohm into 10 fF when BL is above BLB, and held low otherwise
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Sone SAE N BL BLB data
Szero N VSS BLB BL data
.model data sw vt=0 vh=0 ron=1 roff=1e15
Rdelay N DOUT 20k
Cdelay DOUT VSS 10f
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
