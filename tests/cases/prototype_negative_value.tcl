# Deliberate bad input for tests/prototype.test: the shunt C on line 10 is negative, which the reader must refuse naming this file and line 10.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      -0.7654
load          1
