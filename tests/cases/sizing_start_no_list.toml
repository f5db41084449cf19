kit = "sky130A"
