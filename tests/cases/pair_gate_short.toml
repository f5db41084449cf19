[pair]
length_um = 0.495
