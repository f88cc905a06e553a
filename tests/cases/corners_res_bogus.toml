# A resistor corner that the kit does not have.
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "bogus"
cap = "high"
