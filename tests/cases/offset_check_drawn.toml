# The offset check's test configuration with a layout for every cell
include = "tests/cases/offset_check.toml"

[library]
layout = "build/gds/{cell}.gds"
