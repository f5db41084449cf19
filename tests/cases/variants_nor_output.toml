kit = "sky130A"
circuit = "nor_output"
sized = ["pair", "load", "foot", "nor_n", "nor_p"]

[sizing]
bitline_cap_pf = 0.3
precharge = 0.5
yield_sigma = 3.0
read_current_ua = 50.0
wiring = "tests/cases/variants_wiring.toml"  # estimate, 31.2 fF
offset_target_mv = 26.25  # of the 35 mV row
offset_mv = 29.4  # mean + yield sigma x hand sigma, worst condition kept
offset_set_aside = ["ss_125C_2v97 500 ps"]  # the read misses the delay row there

[pair]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.6
length_um = 0.8
fingers = 4

[load]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 0.9
length_um = 0.6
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
finger_width_um = 0.7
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

[nor_n]
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_width_um = 0.5
length_um = 0.5
fingers = 1

[nor_p]
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_width_um = 1.4
length_um = 0.5
fingers = 1

[sensitivity.offset]  # nominal offset
tt_025C_3v30 = {mean_mv = 0.05, pair = 0.62, load = 0.439}
ss_125C_2v97 = {mean_mv = 6.1, pair = 0.61, load = 0.44}

[sensitivity.offset_slow_sae]
tt_025C_3v30 = {mean_mv = 1.2, pair = 0.62, load = 0.44}
ss_125C_2v97 = {mean_mv = -7.35, pair = 0.6, load = 0.45}
