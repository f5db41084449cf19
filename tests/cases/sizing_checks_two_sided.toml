include = "tests/cases/sizing_checks.toml"

[[spec]]
name = "glitch"
figure = "read.glitch_pct"
min = -10.0
max = 10.0
samples = 40
