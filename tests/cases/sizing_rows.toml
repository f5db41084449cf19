include = "tests/cases/bench_corners.toml"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 35.0
statistic = "3sigma"
samples = 40

[[spec]]
name = "offset_slow"
figure = "offset.offset_mv"
max = 35.0
statistic = "3sigma"
samples = 40
corners = ["tt_025C_3v30"]
at = {tedge = "500p"}

[[spec]]
name = "swing"
figure = "offset.offset_mv"
max = 10.0
statistic = "sigma"
samples = 40
