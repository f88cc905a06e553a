# Deliberate bad input for tests/prototype.test: the source is 2 against a load (line 11) of 1, which the reader must refuse as not supported yet, naming this file and line 11.

approximation butterworth
cutoff_mhz    5

source        2
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
