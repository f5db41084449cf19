# A few nets' wiring, for the split of the real schematic
cell = "sa_cross"
kind = "extracted"

# Capacitance between each pair of nets, fF
[capacitance_ff]
"BL VDD" = 0.95
"Q QB" = 6.6
"Q VDD" = 3.3
"SAE VSS" = 3.0
"SAEB VDD" = 1.1
