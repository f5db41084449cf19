include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross"]
layout = ""
schematic = "tests/cases/stand_in_reset.spice"

[[bench]]
name = "read"
deck = "benches/read.sp"
