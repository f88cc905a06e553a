# Test input for tests/prototype.test: the third-order 0.5 dB Chebyshev ladder, an approximation the tool does not make, so the reader takes its values as given.

approximation chebyshev
cutoff_mhz    5

source        1
series L      1.5963
shunt  C      1.0967
series L      1.5963
load          1
