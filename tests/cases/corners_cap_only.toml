# A corner with a cap corner and no resistor corner, after a complete tt corner. The reader
# must refuse line 16, the cap line of ff_cold.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
cap = "low"
