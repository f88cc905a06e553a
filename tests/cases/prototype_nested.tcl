# Deliberate bad input for tests/prototype.test: line 7 hides a shunt C inside the value of a series L, which the reader must refuse naming this file and line 7.

approximation butterworth
cutoff_mhz    5

source        1
series L      [shunt C 1.8485]
series L      1.8485
shunt  C      0.7654
load          1
