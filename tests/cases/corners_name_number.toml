# A corner named by a number.
kit = "sky130"

[[corner]]
name = 3.3
process = "tt"
vdd = 3.3
temp = 27
