# Two different kits at the top of the file.
kind = "analog"
kit = "sky130"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
