# Test input: a third-order ladder whose first element is a series C, which the wave emitter
# does not realise yet. No approximation is named, so the reader takes the values as given.
cutoff_mhz    5

source        1
series C      1.0
shunt  L      0.5
series C      1.0
load          1
