[pair]
finger_width_um = 1.0
length_um = 0.5
fingers = 4
