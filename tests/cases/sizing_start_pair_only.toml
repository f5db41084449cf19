# A start file that sizes the input pair without its load
kit = "sky130A"
sized = ["pair"]
