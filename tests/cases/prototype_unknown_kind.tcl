# Deliberate bad input for tests/prototype.test: line 8 is a series R, an element kind the wave method has no equivalent for, which the reader must refuse naming this file and line 8.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
series R      1.8485
series L      1.8485
shunt  C      0.7654
load          1
