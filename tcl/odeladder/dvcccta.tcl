# odeladder::dvcccta -- the DVCCCTA cell's circuit as a device table, made from its sizes.
#
# One table feeds the schematic generator (xschem) and the layout generator (Magic), so the
# two views cannot drift apart. Pins, in order:
#     y1 y2 vcm x z o ib1 ib2 vdd vss
# vcm is a gate-only reference pin (the second design review, case 3): the X stage forces
# X - vcm = Y1 - Y2 and the O stage gives Io (into o) = gm * (z - vcm).
#
# Circuit (first cut, architecture section 2, findings DR-2, DR-6, DR-7, DR-9):
#   X stage: two equal NMOS pairs, Y pair (y1, y2) and X pair (vcm, x), drains summed crosswise
#     on n1 and n2, so I(n1) - I(n2) = g * ((y1 - y2) - (x - vcm)). PMOS diodes on n1 and n2 and
#     their copies give Ix (out of x) = I(n1) - I(n2); a second copy gives Iz = Ix (out of z).
#     With x held at vcm, Ix = g * (y1 - y2): Rx = 1/g, set by the X pair.
#   O stage: a third equal pair (z, vcm) with its own copies gives Io (into o) = g * (z - vcm).
#   The three pairs and their tails are the same unit devices at the same current density, so
#   gm * Rx = 1 is a unit count and tracks over bias, corner and temperature (DR-2); each stage's
#   gain is the ratio of two equal transconductors, whose curvature cancels at low frequency.
#   Tails: the ib1 diode is 1 bias unit and each X-stage tail tail_units; the ib2 diode is
#   8 units and the O tail tail_units, so IB2 = 8 * IB1 gives three equal tails.
#   No device stacks a gate-source drop from vcm to vdd; from vcm to vss there is one pair and
#   its tail, bulks on the rails (no translinear loop, so no source-tied wells are needed).

namespace eval ::odeladder::dvcccta {
    variable pins {y1 y2 vcm x z o ib1 ib2 vdd vss}
    # IB2 = 8 * IB1: the ib2 diode has this many bias units (the ib1 diode has one).
    variable ib2_ratio 8
}

# Return the device table for the sizes in SIZES (a dict from odeladder::sizes::read of PATH).
# Each device is a dict: name kind d g s b w_um l_um nf units group.
#   kind   nfet or pfet (sky130_fd_pr__{kind}_g5v0d10v5)
#   w_um   width of one finger; a unit is nf fingers; the device is 'units' equal units
#   group  pair_y pair_x pair_o (common-centroid pairs), bias, nmir, pmir (mirrors)
proc ::odeladder::dvcccta::devices {sizes path} {
    variable ib2_ratio
    set req ::odeladder::sizes::require
    foreach k {nsig psig nbias} {
        set w($k) [$req $sizes $path ${k}_w_um]
        set l($k) [$req $sizes $path ${k}_l_um]
        set nf($k) [$req $sizes $path ${k}_nf integer]
    }
    $req $sizes $path ib1_ua
    set pair [$req $sizes $path pair_units integer]
    set nmir [$req $sizes $path nmir_units integer]
    set pmir [$req $sizes $path pmir_units integer]
    set tail [$req $sizes $path tail_units integer]

    set table {}
    # name kind d g s b unit-kind units group
    foreach row [list \
        [list mb1  nfet ib1 ib1 vss vss nbias 1          bias] \
        [list mt1  nfet sy  ib1 vss vss nbias $tail      bias] \
        [list mt2  nfet sx  ib1 vss vss nbias $tail      bias] \
        [list mb2  nfet ib2 ib2 vss vss nbias $ib2_ratio bias] \
        [list mt3  nfet so  ib2 vss vss nbias $tail      bias] \
        [list my1  nfet n1  y1  sy  vss nsig  $pair      pair_y] \
        [list my2  nfet n2  y2  sy  vss nsig  $pair      pair_y] \
        [list mx1  nfet n1  vcm sx  vss nsig  $pair      pair_x] \
        [list mx2  nfet n2  x   sx  vss nsig  $pair      pair_x] \
        [list mo1  nfet m1  z   so  vss nsig  $pair      pair_o] \
        [list mo2  nfet m2  vcm so  vss nsig  $pair      pair_o] \
        [list mn3  nfet n3  n3  vss vss nsig  $nmir      nmir] \
        [list mn3x nfet x   n3  vss vss nsig  $nmir      nmir] \
        [list mn3z nfet z   n3  vss vss nsig  $nmir      nmir] \
        [list mn4  nfet m3  m3  vss vss nsig  $nmir      nmir] \
        [list mn4o nfet o   m3  vss vss nsig  $nmir      nmir] \
        [list mp1  pfet n1  n1  vdd vdd psig  $pmir      pmir] \
        [list mp2  pfet n2  n2  vdd vdd psig  $pmir      pmir] \
        [list mp1x pfet x   n1  vdd vdd psig  $pmir      pmir] \
        [list mp1z pfet z   n1  vdd vdd psig  $pmir      pmir] \
        [list mp2c pfet n3  n2  vdd vdd psig  $pmir      pmir] \
        [list mp3  pfet m1  m1  vdd vdd psig  $pmir      pmir] \
        [list mp4  pfet m2  m2  vdd vdd psig  $pmir      pmir] \
        [list mp4o pfet o   m2  vdd vdd psig  $pmir      pmir] \
        [list mp3c pfet m3  m1  vdd vdd psig  $pmir      pmir] \
    ] {
        lassign $row name kind d g s b unit units group
        lappend table [dict create name $name kind $kind d $d g $g s $s b $b \
            w_um $w($unit) l_um $l($unit) nf $nf($unit) units $units group $group]
    }
    return $table
}
