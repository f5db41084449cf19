* stand-in whose DOUT is SAE divided to 9 % by 9.1k ohm and 900 ohm in the read of a zero, and SAE through the first in the read of a one
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rtop SAE DOUT 9.1k
Sdivide DOUT VSS BLB BL divider
.model divider sw vt=0 vh=0 ron=900 roff=1e15
Cdout DOUT VSS 10f
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
