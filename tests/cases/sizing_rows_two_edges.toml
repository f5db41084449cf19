include = "tests/cases/bench_corners.toml"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 35.0
statistic = "3sigma"
samples = 40
at = {tedge = ["100p", "500p"]}
