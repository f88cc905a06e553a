# A supply past the double range, which Tcl reads as Inf.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1e999
temp = 27
