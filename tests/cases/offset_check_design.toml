kit = "sky130A"

[hand_sigma_mv.offset]
tt_025C_3v30 = 8.12
ss_125C_2v97 = 8.30
ff_n40C_3v63 = 8.40

[hand_sigma_mv.offset_slow_sae]
tt_025C_3v30 = 8.50
ss_125C_2v97 = 8.61
