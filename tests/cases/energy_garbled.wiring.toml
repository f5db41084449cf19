cell = "sa_cross"
kind = "extracted"

[capacitance_ff
"BL VDD" = 0.95
