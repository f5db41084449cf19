# Enable inverters long enough to push the NAND gates and output inverters
# beside them outward past the cell's edge
[enable_n]
length_um = 4.0
