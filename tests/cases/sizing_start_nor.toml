# A start file that sizes a role of another variant
kit = "sky130A"
sized = ["nor_p"]
