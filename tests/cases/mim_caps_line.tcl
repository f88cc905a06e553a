# Deliberate bad input for tests/mim.test: L2 is written as an assignment, not a size line
size gm_gamma_us 1053
size cd_l1_units 62
size cd_c1_units 150
cd_l2_units = 150
size cd_c2_units 62
