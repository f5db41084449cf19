[foot]
fingers = 0
