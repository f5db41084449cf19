* stand-in whose latch nodes follow the bitlines through 20 kohm into 10 fF
.subckt sa_cross BL BLB SAE DOUT VDD VSS
Rq BL Q 20k
Cq Q VSS 10f
Rqb BLB QB 20k
Cqb QB VSS 10f
Rsae SAE VSS 1g
Rdout DOUT VSS 1g
Rvdd VDD VSS 1g
.ends
