[hand_sigma_mv]
offset = 8.12
offset_slow_sae = 8.50
