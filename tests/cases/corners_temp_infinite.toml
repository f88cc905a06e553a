# A temperature past the double range, which Tcl reads as Inf.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 1e999
