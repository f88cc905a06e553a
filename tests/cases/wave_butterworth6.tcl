# Test input for tests/wave.test: the 6th-order Butterworth low-pass at 5 MHz, series L first,
# 24 cells. g_k = 2 sin((2k - 1) pi / 12): 2 sin(15 deg) = 0.517638, 2 sin(45 deg) = 1.414214,
# 2 sin(75 deg) = 1.931852, then the same backwards. It drives every net the benches probe, so
# it reaches the checks of the bias tree (16 cells in the committed tree) and of the counts.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.517638
shunt  C      1.414214
series L      1.931852
shunt  C      1.931852
series L      1.414214
shunt  C      0.517638
load          1
