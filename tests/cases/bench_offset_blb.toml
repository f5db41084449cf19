include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross", "sa_cross_core", "sa_cross_pair", "sa_cross_load"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "sa_cross"
schematic = "tests/cases/stand_in_blb_source.spice"

[[cell]]
name = "sa_cross_core"
schematic = "build/cases/sa_cross_core.spice"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
