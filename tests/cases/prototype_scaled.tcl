# Test input for tests/caps.test: wave_lp4 with both terminations at 2, so each L is doubled and each C halved; its capacitors equal wave_lp4's.

approximation butterworth
cutoff_mhz    5

source        2
series L      1.5308
shunt  C      0.92425
series L      3.697
shunt  C      0.3827
load          2
