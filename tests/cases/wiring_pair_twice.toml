cell = "sa_cross"
kind = "extracted"

[capacitance_ff]
"Q QB" = 0.35
"QB Q" = 0.2
