# wave_lp4: 4th-order Butterworth low-pass, doubly terminated, values normalised to 1 ohm and 1 rad/s
# Read by tcl/odeladder/prototype.tcl in a safe interpreter that knows only these statements.
# Elements are listed from the source to the load; L1 and C2 sit next to the terminations.

approximation butterworth
cutoff_mhz    5

source        1
series L      0.7654
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
