include = "tests/cases/bench_corners.toml"

[[spec]]
name = "delay"
figure = "read.delay_ns"
max = 2.0
unit = "ns"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -35.0
max = 35.0
unit = "mV"
statistic = "3sigma"
samples = 40

[[spec]]
name = "pair_width"
figure = "sa_cross_pair.width_um"
max = 14.0
unit = "um"
