# The sizes of design/sa_cross.chosen.toml with only the input and load pairs to size: a start
# whose pairs already hold the offset target, for 'make pair-starts'.
kit = "sky130A"
circuit = "short_enable"
sized = ["pair", "load"]

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.7
fingers = 4

[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.6
length_um = 0.6
fingers = 8

[gate_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

[gate_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 1

[foot]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 2

[head]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 2

[enable_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

[enable_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

[nand_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

[nand_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.5
length_um = 0.5
fingers = 1

[output_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 1

[output_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.5
fingers = 1
