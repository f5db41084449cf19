include = "tests/cases/bench_corners.toml"

[[corner]]
name = "ff_125C_3v63"
process = "ff"
vdd = 3.63
temp = 125

[[spec]]
name = "delay"
figure = "read.delay_ns"
max = 2.0
samples = 40
corners = ["ss_125C_2v97", "tt_025C_3v30"]

[[spec]]
name = "delay_slow_sae"
figure = "read.delay_ns"
max = 2.0
samples = 40
corners = ["ss_125C_2v97"]
at = {tedge = "500p"}

[[spec]]
name = "kickback"
figure = "read.kickback_mv"
max = 20.0
samples = 40
corners = ["ff_n40C_3v63"]

[[spec]]
name = "disabled_current"
figure = "idle.current_na"
max = 10.0
samples = 40
corners = ["ff_125C_3v63"]

[[spec]]
name = "energy"
figure = "read.energy_pj"
max = 1.0
samples = 40

[[spec]]
name = "swing"
figure = "offset.offset_mv"
max = 10.0
statistic = "sigma"
samples = 40
