# Test input for tests/wave.test: the 2nd-order Butterworth low-pass at 5 MHz, series L first.
# g_k = 2 sin((2k - 1) pi / 4): g1 = g2 = 2 sin(45 deg) = 1.414214.
# L1 makes l1_b2, and C1, the last element, drives vout, so c1_b2 and l2_b2 are not there.

approximation butterworth
cutoff_mhz    5

source        1
series L      1.414214
shunt  C      1.414214
load          1
