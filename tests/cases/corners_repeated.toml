# Two corners of one name.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt"
process = "ss"
vdd = 3.0
temp = 125
