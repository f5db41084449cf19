[pair]
length_um = 0.5025
