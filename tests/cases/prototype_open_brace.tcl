# Deliberate bad input for tests/prototype.test: the value on line 6 opens a brace that never closes, which the reader must refuse naming this file and line 6.

approximation butterworth
cutoff_mhz    5
source        1
series L      {0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
