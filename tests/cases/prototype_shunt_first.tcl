# Test input for tests/prototype.test: wave_lp4's values on a ladder that starts with a shunt C, which reads because the Butterworth values do not depend on the first arm.

approximation butterworth
cutoff_mhz    5

source        1
shunt  C      0.7654
series L      1.8485
shunt  C      1.8485
series L      0.7654
load          1
