# Test input for tests/wave.test: the 3rd-order Butterworth low-pass at 2 MHz, series L first.
# g_k = 2 sin((2k - 1) pi / 6): g1 = 2 sin(30 deg) = 1, g2 = 2 sin(90 deg) = 2, g3 = 1.
# Its cascade of 12 cells ends in L2, whose B2 is vout, so it has no net l2_b2.

approximation butterworth
cutoff_mhz    2

source        1
series L      1
shunt  C      2
series L      1
load          1
