# Deliberate bad input for tests/prototype.test: the load (line 11) is 2 against a source of 1, which the reader must refuse as not supported yet, naming this file and line 11.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          2
