# Test input for tests/wave.test: the 2nd-order Butterworth low-pass at 5 MHz, shunt C first.
# g1 = g2 = 2 sin(45 deg) = 1.414214 (as in wave_butterworth2.tcl).
# C1 makes c1_b2, and L1, the last element, drives vout, so l1_b2 and l2_b2 are not there.

approximation butterworth
cutoff_mhz    5

source        1
shunt  C      1.414214
series L      1.414214
load          1
