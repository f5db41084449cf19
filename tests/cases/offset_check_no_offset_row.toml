include = "tests/cases/bench_corners.toml"

[[cell]]
name = "sa_cross"
ports = "BL BLB SAE DOUT VDD VSS"

[[spec]]
name = "swing_6sigma"
figure = "offset.offset_mv"
max = 10.0
unit = "mV"
stretch = true
statistic = "sigma"
samples = 40
