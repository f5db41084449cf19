include = "tests/cases/bench_corners.toml"

[[corner]]
name = "ff_125C_3v63"
process = "ff"
vdd = 3.63
temp = 125

[[spec]]
name = "kickback"
figure = "read.kickback_mv"
max = 20.0
samples = 40
