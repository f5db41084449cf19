[pair]
finger_width_um = 0.415
