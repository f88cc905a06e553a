# Hand-sized first cut of the bias tree of wave_lp4 (tcl/odeladder/bias_tree.tcl draws it).
# Parsed line by line by tcl/odeladder/sizes.tcl, never evaluated. A line is 'size NAME VALUE' (a trailing ';# note' is allowed), a comment or blank.
# Units are in each name: um for widths and lengths, ua for currents; counts are plain integers.
# A unit is one device of nf fingers; a device of the tree is a number of equal units.

# Reference current into the iref pin: nominal, and the ends of the control range, placed by
# its rule (doc/wave_lp4.md, section Control range): from 0.75 times the lowest iref of 2.5 MHz
# (ff_cold, 0.2761 times nominal) to 1.25 times the highest iref of 7.5 MHz (ss_hot, 3.525
# times), measured on the first cut through the behavioural cascade driven by its gamma*gm per
# current. The tune bench's 13 points are log-spaced over it with nominal the 7th, so the
# high end is nominal^2 / low end: 0.2067 to 4.839 times nominal.
size iref_ua         15
size iref_lo_ua      3.1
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
