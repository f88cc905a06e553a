# A corner line without its equals sign.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd 3.3
temp = 27
