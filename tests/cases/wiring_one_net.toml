cell = "sa_cross"
kind = "extracted"

[capacitance_ff]
"Q QB" = 0.35
"Q" = 0.4
