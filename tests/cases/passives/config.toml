# A made-up signoff configuration for birsa's tests
kind = "analog"
kit = "sky130"

[[cell]]
name = "sa_cross"
ports = "A B VSS"
parasitics = "rc"

[[cell]]
name = "sa_cross_pair"
ports = "Q QB F VSS"
