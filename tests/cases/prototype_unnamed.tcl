# Test input for tests/prototype.test: a four-element ladder with no approximation statement and values that are not Butterworth's, which the reader takes as given.

cutoff_mhz    5

source        1
series L      0.8
shunt  C      1.9
series L      1.9
shunt  C      0.8
load          1
