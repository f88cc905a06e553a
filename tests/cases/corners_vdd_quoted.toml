# A supply written as a string.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = "3.3"
temp = 27
