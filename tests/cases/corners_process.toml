# A corner whose process is not a section of the kit.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "odd"
process = "nosection"
vdd = 3.3
temp = 27
