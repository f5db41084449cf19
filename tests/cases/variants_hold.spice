* stand-in whose DOUT is SAE delayed by {hold} through a matched line
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Tdelay SAE VSS NLATE VSS Z0=1k TD={hold}
Rmatch NLATE VSS 1k
Eout DOUT VSS NLATE VSS 1
Rbl BL VSS 1g
Rblb BLB VSS 1g
Rvdd VDD VSS 1g
.ends
