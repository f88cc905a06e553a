# Test input for tests/wave.test: wave_lp4's ladder moved to 2 MHz. The elements, arms and
# values are those of designs/wave_lp4.tcl, so every net the benches probe is there, but the
# counts of wave_lp4 (sized at 5 MHz) are 2.5 times too small for it.

approximation butterworth
cutoff_mhz    2

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
