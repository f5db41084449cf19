kit = "sky130A"

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 4
