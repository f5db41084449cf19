[pair]
finger_width = 1.0
