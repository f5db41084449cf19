# The foot of the tail_shrunk fault: every finger at the kit's minimum W and
# four times the design's L, longer than the room between the transmission
# gates at their own x

[foot]
finger_width_um = 0.42
length_um = 2.0
