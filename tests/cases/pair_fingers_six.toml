[pair]
fingers = 6
