# Test input: a second-order ladder that starts with a shunt L, which the wave emitter does not
# realise yet. No approximation is named, so the reader takes the values as given.
cutoff_mhz    5

source        1
shunt  L      1.4142
series C      1.4142
load          1
