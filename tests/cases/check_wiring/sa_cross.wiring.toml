# Test case for birsa check wiring: the wiring of sa_cross.spice beside it, in the format that
# birsa wiring writes. Its sums, as a hand calculation: Q QB 6 + 4 = 10 fF, Q VSS 2 + 1 = 3 fF.
cell = "sa_cross"
kind = "extracted"

# Capacitance between each pair of nets, fF
[capacitance_ff]
"BL Q" = 1.7
"BL QB" = 0.02
"BL VSS" = 0.7
"BLB Q" = 0.02
"BLB QB" = 1.7
"BLB VSS" = 0.7
"DOUT Q" = 0.18
"DOUTB QB" = 0.18
"F Q" = 2.3
"F QB" = 2.3
"H VDD" = 1.0
"Q QB" = 10.0
"Q SAE" = 0.7
"Q VDD" = 1.5
"Q VSS" = 3.0
"Q X" = 1.3
"QB SAE" = 0.7
"QB VDD" = 1.5
"QB VSS" = 3.0
"QB XB" = 1.3
"SAE SAEB" = 2.0
