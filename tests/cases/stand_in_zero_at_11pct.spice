* stand-in whose DOUT is SAE divided to 11 % by 8.9k ohm and 1.1k ohm in the read of a zero, and SAE through the first in the read of a one
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rtop SAE DOUT 8.9k
Sdivide DOUT VSS BLB BL divider
.model divider sw vt=0 vh=0 ron=1.1k roff=1e15
Cdout DOUT VSS 10f
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
