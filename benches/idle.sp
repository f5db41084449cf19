* sa_cross disabled supply current
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vbl BL 0 {vdd/2+0.05}
Vblb BLB 0 {vdd/2-0.05}
Vsae SAE 0 0
Xdut BL BLB SAE DOUT VDD VSS sa_cross

.control
op
let current_na = abs(i(Vdd)) * 1e9
print current_na
.endc
.end
