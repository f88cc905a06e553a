# Deliberate bad input for tests/prototype.test: no cutoff_mhz statement, which the reader must refuse naming this file and its last line, 10.

approximation butterworth

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
