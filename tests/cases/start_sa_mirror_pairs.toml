# The sizes of design/sa_mirror.chosen.toml with only the input and load pairs to size: a start
# whose pairs already hold the offset target, for 'make pair-starts'.
kit = "sky130A"
sized = ["pair", "load"]

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.6
length_um = 0.5
fingers = 8

[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.8
length_um = 0.7
fingers = 8

[tail]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.5
length_um = 0.5
fingers = 1

[output_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

[output_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.5
fingers = 1

[reset_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 1
