# Test input for tests/bias_tree.test: a specification whose only corner, fs_hot, is one that
# signoff/wave_lp4.limits.toml does not have, so the bias tree check must run it from this file.
kind = "analog"
kit = "sky130"

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 3.3
temp = 125
