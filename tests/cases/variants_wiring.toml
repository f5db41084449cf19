cell = "sa_cross"
kind = "estimate"

[capacitance_ff]
"DOUT VSS" = 3.0
"Q VSS" = 14.0
"QB VSS" = 14.0
"YM VSS" = 0.2
