# Test input for tests/bias_tree.test: a first-order prototype, one series L, so the cascade has
# four cells and the bias tree four ib1 and four ib2 outputs; it keeps the check's runs short.

approximation butterworth
cutoff_mhz    5

source        1
series L      2
load          1
