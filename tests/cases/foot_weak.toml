[foot]
finger_width_um = 0.42
length_um = 4.0
