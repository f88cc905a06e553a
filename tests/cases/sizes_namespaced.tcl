# Deliberate bad input for tests/sizes.test: the good sizes with one namespaced Tcl command (line 4), which the reader must refuse, naming this file and line 4.

size ib1_ua          15
::tcl::dict::create a b

# Signal-path NMOS unit: input pairs (Y, X and O pairs) and the NMOS signal mirrors.
size nsig_w_um       10   ;# width of one finger
size nsig_l_um       1
size nsig_nf         2
size pair_units      6    ;# units on each side of every input pair (common-centroid ABBA)
size nmir_units      4    ;# units of each NMOS signal mirror device

# Signal-path PMOS unit: the PMOS diodes and their copies.
size psig_w_um       10
size psig_l_um       1
size psig_nf         2
size pmir_units      4    ;# units of each PMOS mirror device

# Bias NMOS unit: the ib1 diode is one unit; the ib2 diode is 8 units; each tail is tail_units.
size nbias_w_um      20
size nbias_l_um      2
size nbias_nf        2
size tail_units      8    ;# units of each tail (Y pair, X pair, O pair): equal tail currents
