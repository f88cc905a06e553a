# Deliberate bad input for tests/prototype.test: a shunt L on line 9 right after the shunt C on line 8, which the reader must refuse naming this file and line 9.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
shunt  C      1.8485
shunt  L      1.8485
series L      0.7654
load          1
