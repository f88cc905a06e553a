# Hand-sized second cut of dvcccta; the sizing engine will write this file.
# Parsed line by line by tcl/odeladder/sizes.tcl, never evaluated. A line is 'size NAME VALUE' (a trailing ';# note' is allowed), a comment or blank.
# Units are in each name: um for widths and lengths, ua for currents; counts are plain integers.
# A unit is one device of nf fingers; a device of the cell is a number of equal units.

# Nominal bias at the typical corner (IB2 = 8 * IB1 by unit count)
size ib1_ua          15

# Signal-path NMOS unit: input pairs (Y, X and O pairs) and the O side's replica.
size nsig_w_um       10   ;# width of one finger
size nsig_l_um       1
size nsig_nf         2
size pair_units      6    ;# units on each side of every input pair (common-centroid ABBA)

# NMOS mirror unit of the X stage. L = 1.5 um: a copy error of two thirds of L = 1 um's, and its
# pole still above 75 MHz at ss_hot.
size nmir_w_um       15
size nmir_l_um       1.5
size nmir_nf         2
size nmir_units      4    ;# units of each NMOS signal mirror device

# Signal-path PMOS unit: the PMOS diodes and their copies (L = 1.5 um, as the NMOS mirror).
size psig_w_um       15
size psig_l_um       1.5
size psig_nf         2
size pmir_units      4    ;# units of each PMOS mirror device of the X stage
size omir_units      8    ;# units of the O stage's PMOS mirror (mp3, mp3o)

# Bias NMOS unit: the ib1 diode is one unit; the ib2 diode is 8 units; the Y and X tails and the
# O side's reference source are tail_units each, the O tail twice that. Four 15 um fingers keep the
# tails' saturation margin at the top of the control range at ss.
size nbias_w_um      15
size nbias_l_um      2
size nbias_nf        4
size tail_units      8    ;# units of the Y and X tails: equal current densities in every pair
