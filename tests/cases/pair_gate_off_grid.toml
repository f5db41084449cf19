# Hand sizes for the first layout. The sizing step will write this file
# again from the bitline load, the precharge level and the yield target.
kit = "sky130A"

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 2.0
length_um = 0.7025
fingers = 4
# Pelgrom, per device 8.2 mV um: W L = 4 x 2.0 x 0.7 = 5.6 um2,
# so sigma(dVt) of the pair = sqrt(2) x 8.2 / sqrt(5.6) = 4.9 mV.
pair_sigma_mv = 4.9

[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 3.0
length_um = 1.0
fingers = 4
# Pelgrom, per device 12 mV um: W L = 4 x 3.0 x 1.0 = 12.0 um2,
# so sigma(dVt) of the pair = sqrt(2) x 12 / sqrt(12.0) = 4.9 mV.
pair_sigma_mv = 4.9
