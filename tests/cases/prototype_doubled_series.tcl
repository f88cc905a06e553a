# Deliberate bad input for tests/prototype.test: the series L on line 8 repeats the one on line 7, which the reader must refuse naming this file and line 8.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
