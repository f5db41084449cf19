* stand-in whose DOUT is SAE through 5 kohm into 10 fF, divided to half of SAE by a second 5 kohm when BLB is above BL
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rtop SAE DOUT 5k
Szero DOUT VSS BLB BL divider
.model divider sw vt=0 vh=0 ron=5k roff=1e15
Cdout DOUT VSS 10f
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
