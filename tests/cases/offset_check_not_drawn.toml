# A layout for every cell but sa_cross, which is not drawn yet
include = "tests/cases/offset_check_drawn.toml"

[[cell]]
name = "sa_cross"
layout = ""
