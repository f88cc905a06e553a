# A corner name with a space in it.
kit = "sky130"

[[corner]]
name = "ss hot"
process = "tt"
vdd = 3.3
temp = 27
