# The output inverter's nMOS wider than the NAND's, which shares its diffusion
[output_n]
finger_width_um = 0.7
