# Deliberate bad input for tests/prototype.test: wave_lp4's elements in the order L, L, C, C, which the reader must refuse at the second series L, naming this file and line 8.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
series L      1.8485
shunt  C      1.8485
shunt  C      0.7654
load          1
