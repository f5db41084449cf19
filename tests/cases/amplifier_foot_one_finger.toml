# A foot of one finger, where the floorplan draws two about the centre line
[foot]
fingers = 1
