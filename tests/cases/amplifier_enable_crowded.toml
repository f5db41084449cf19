# Enable inverters long enough to run into the NAND gates beside them
[enable_n]
length_um = 3.0
