* stand-in whose 30 fF latch node is held at VDD while SAE is high and shares its charge with BL when SAE falls
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Sbitline N BL VSS SAE open_high
Ssupply N VDD SAE VSS open_low
.model open_high sw vt=-1.65 vh=0 ron=100 roff=1e15
.model open_low sw vt=1.65 vh=0 ron=100 roff=1e15
Cnode N VSS 30f
Rblb BLB VSS 1g
Rdelay SAE DOUT 20k
.ends
