# Deliberate bad input for tests/prototype.test: line 6 computes a value with a namespaced Tcl command, which the reader must refuse naming this file and line 6.

approximation butterworth
cutoff_mhz    5
source        1
series L      [::tcl::mathop::* 0.5 1.5308]
shunt  C      1.8485
series L      1.8485
shunt  C      0.7654
load          1
