[hand_sigma_mv.offset]
tt_025C_3v30 = 10.0
ss_125C_2v97 = 10.0
ff_n40C_3v63 = 10.0

[hand_sigma_mv.offset_slow_sae]
tt_025C_3v30 = 10.0
ss_125C_2v97 = 10.0

[hand_sigma_mv.swing_6sigma]
tt_025C_3v30 = 10.0
ss_125C_2v97 = 10.0
ff_n40C_3v63 = 10.0
