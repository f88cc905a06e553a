# Test input for tests/bias_tree.test: the corners tt and ss_hot of signoff/wave_lp4.limits.toml
# without ss_cold, ff_cold, sf and fs, so the bias tree check must run exactly tt and ss_hot.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"
