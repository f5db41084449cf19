include = "tests/cases/bench_corners.toml"

[library]
cells = ["sa_cross"]
layout = ""
schematic = "cells/{cell}.spice"

[[cell]]
name = "sa_cross"
schematic = "tests/cases/stand_in_dout_low.spice"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -2000.0
max = 2000.0
unit = "mV"
corners = ["tt_025C_3v30"]
reason = "a bench test at one corner, with no mismatch"
