# An input pair with longer fingers, whose cell is wider than the sized one

[pair]
finger_width_um = 0.6
length_um = 0.8
