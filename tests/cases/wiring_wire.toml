kind = "analog"
kit = "sky130"

[library]
cells = ["wire"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

# Capacitance only, because Magic's resistance extraction can fail on a cell
# with no transistor
[[cell]]
name = "wire"
ports = "A"
parasitics = "c"
