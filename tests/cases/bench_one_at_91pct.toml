include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "sa_cross"
schematic = "tests/cases/stand_in_one_at_91pct.spice"

[[bench]]
name = "read"
deck = "benches/read.sp"
