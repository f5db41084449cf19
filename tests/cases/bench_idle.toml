include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross"]
layout = ""
schematic = "tests/cases/stand_in_leak.spice"

[[bench]]
name = "idle"
deck = "benches/idle.sp"
