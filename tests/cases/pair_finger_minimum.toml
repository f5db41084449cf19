# Hand sizes of sa_cross. The sizing step will write this file again from
# the bitline load, the precharge level and the yield target.
kit = "sky130A"

# Input pair, N1 and N2. Pelgrom, per device 8.2 mV um: W L = 4 x 1.0 x 0.5
# = 2.0 um2, so sigma(dVt) of the pair = sqrt(2) x 8.2 / sqrt(2.0) = 8.2 mV,
# 25 mV at 3 sigma against the 35 mV row. The first hand size, 5.6 um2
# (4.9 mV), put the read energy at 1.45 pJ at ff_125C_3v63, because the
# latch nodes carry the pair's gate capacitance.
[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.42
length_um = 0.5
fingers = 4

# Load pair, P1 and P2. W L = 4 x 0.7 x 0.5 = 1.4 um2, so sigma(dVt) of the
# pair = sqrt(2) x 12 / sqrt(1.4) = 14 mV. The head turns on only after the
# foot, when the input pair has already built most of the split, so the
# load adds little: the schematic study finds a sigma of at most 7.5 mV
# for the whole amplifier.
[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 4

# Transmission gates from BL to Q and BLB to QB, on while SAE is low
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

# Foot and head, after the transmission gates are off
[foot]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.5
fingers = 1

[head]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.0
length_um = 0.5
fingers = 1

# SAE inverter and the two inverters that time the foot and the head
[enable_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 1

[enable_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.7
length_um = 0.5
fingers = 1

# NAND of each latch node with SAE, matched on Q and QB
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

# Output inverter after each NAND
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
