# Deliberate bad input for tests/mim.test: the counts of designs/wave_lp4.tcl with a prototype line
# and no cell line, so nothing says which cell's gamma*gm they were sized at
# prototype: fc 5 MHz, source 1, load 1, L1 series L 0.7654, C1 shunt C 1.8485, L2 series L 1.8485, C2 shunt C 0.7654

size gm_gamma_us 1053
size cd_l1_units 62   ;# wanted 12.827 pF, drawn 12.775 pF
size cd_c1_units 150  ;# wanted 30.979 pF, drawn 30.907 pF
size cd_l2_units 150  ;# wanted 30.979 pF, drawn 30.907 pF
size cd_c2_units 62   ;# wanted 12.827 pF, drawn 12.775 pF
