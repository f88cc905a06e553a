# Deliberate bad input for tests/mim.test: C1 is given as half a unit more than a whole count
size gm_gamma_us 1053
size cd_l1_units 62  ;# wanted 12.827 pF, drawn 12.775 pF
size cd_c1_units 150.5
size cd_l2_units 150 ;# wanted 30.979 pF, drawn 30.907 pF
size cd_c2_units 62  ;# wanted 12.827 pF, drawn 12.775 pF
