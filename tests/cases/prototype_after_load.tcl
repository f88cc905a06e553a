# Deliberate bad input for tests/prototype.test: a shunt C on line 11, after the load on line 10, which the reader must refuse naming this file and line 11.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
load          1
shunt  C      0.7654
