kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss_125C_2v97"
process = "ss"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_n40C_3v63"
process = "ff"
vdd = 3.63
temp = -40
res = "low"
cap = "low"
