[pair]
finger_width_um = "wide"
