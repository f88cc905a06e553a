# Two corners; TOML allows the spaces inside the second one's brackets.
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[ corner ]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
