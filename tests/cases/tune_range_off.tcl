# Deliberate bad input for tests/tune.test: the low end of the range is 3.0 uA, so nominal (15 uA) is not one of the 13 log-spaced tune points and the points must be refused.
# Parsed line by line by tcl/odeladder/sizes.tcl, never evaluated. A line is 'size NAME VALUE' (a trailing ';# note' is allowed), a comment or blank.
# Units are in each name: um for widths and lengths, ua for currents; counts are plain integers.
# A unit is one device of nf fingers; a device of the tree is a number of equal units.

# Reference current into the iref pin: nominal, and the ends of the tuning range
size iref_ua         15
size iref_lo_ua      3.0
size iref_hi_ua      72.5806

# NMOS unit: the iref diode and its copy into the PMOS diode, one unit each
size nref_w_um       20
size nref_l_um       2
size nref_nf         2

# PMOS unit: the diode, each cell's ib1 source (one unit) and ib2 source (ib2_units units)
size pbias_w_um      20
size pbias_l_um      4
size pbias_nf        2
size ib2_units       8    ;# IB2 = 8 * IB1 by unit count
