# A corner with a resistor corner and no cap corner. The kit's rescap files come as pairs
# (res_high__cap_high.spice and so on), so the reader must refuse line 11, the res line.
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
# the cap line of this corner is left out
res = "high"
