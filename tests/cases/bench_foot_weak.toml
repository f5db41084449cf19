include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross", "sa_cross_pair", "sa_cross_load"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "sa_cross"
schematic = "build/cases/sa_cross_foot_weak.spice"

[[bench]]
name = "read"
deck = "benches/read.sp"
