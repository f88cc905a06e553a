# A corner with a key the reader does not know (supply for vdd).
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
supply = 3.3
vdd = 3.3
temp = 27
