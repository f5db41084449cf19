include = "tests/cases/bench_corners.toml"

[[cell]]
name = "sa_cross"
ports = "BL BLB SAE DOUT VDD VSS"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -35.0
max = 35.0
unit = "mV"
statistic = "3sigma"
samples = 40

[[spec]]
name = "offset_slow_sae"
figure = "offset.offset_mv"
min = -35.0
max = 35.0
unit = "mV"
statistic = "3sigma"
samples = 40
corners = ["tt_025C_3v30", "ss_125C_2v97"]
at = {tedge = "500p"}

[[spec]]
name = "swing_6sigma"
figure = "offset.offset_mv"
max = 10.0
unit = "mV"
stretch = true
statistic = "sigma"
samples = 40

[[spec]]
name = "delay"
figure = "read.delay_ns"
max = 2.0
unit = "ns"
