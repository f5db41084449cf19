# Enable inverters with gates too long for their row in the 14 um width
[enable_n]
length_um = 13.0
