include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross"]
layout = ""
schematic = "tests/cases/stand_in_rc_latch_fast.spice"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
