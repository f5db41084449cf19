# Start sizes of the sizing tests: the first hand sizes of every role, with the
# head and enable inverters doubled.
kit = "sky130A"
sized = ["pair", "load", "foot"]

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 4

[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 4

[gate_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 1

[gate_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 1

[foot]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.5
fingers = 1

[head]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.5
fingers = 1

[enable_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 1.4
length_um = 0.5
fingers = 1

[enable_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.4
length_um = 0.5
fingers = 1

[nand_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.5
length_um = 0.5
fingers = 1

[nand_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.5
length_um = 0.5
fingers = 1

[output_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.5
length_um = 0.5
fingers = 1

[output_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1
