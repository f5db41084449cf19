kit = "sky130A"
circuit = "nor_output
[sizing]
wiring = tests/cases/variants_wiring.toml
