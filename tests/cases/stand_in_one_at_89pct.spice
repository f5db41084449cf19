* stand-in whose DOUT is SAE divided to 89 % by 1.1k ohm and 8.9k ohm in the read of a one, and held low in the read of a zero
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rtop SAE DOUT 1.1k
Sdivide DOUT VSS BL BLB divider
Shold DOUT VSS BLB BL hold
.model divider sw vt=0 vh=0 ron=8.9k roff=1e15
.model hold sw vt=0 vh=0 ron=1 roff=1e15
Cdout DOUT VSS 10f
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
