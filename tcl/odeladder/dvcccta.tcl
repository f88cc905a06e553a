# odeladder::dvcccta -- the DVCCCTA cell as a device table, from its sizes
#
# One table feeds both the xschem emitter and the Magic generator, so the two views cannot
# drift apart. Equal NMOS pairs of one unit device do the work. The Y pair (y1, y2) and the
# X pair (vcm, x) sum their drains crosswise, and PMOS diodes with their copies return
# Ix = g*((y1 - y2) - (x - vcm)) out of x and the same current out of z, so Rx = 1/g. The O pair
# (z, vcm) has twice the units on twice the tail; its z side sinks its current straight from o,
# with no mirror on the way, and its vcm side goes to vdd. The z side's standing current is
# returned into o by a PMOS mirror fed from a replica of that side (mrr, gate on vcm, on a bias
# source of one tail), so Io = g*(z - vcm) into o. Because all pairs run at the same current
# density, gm*Rx = 1 is a unit count, and IB2 = 8*IB1 is set by the ib2 diode's eight bias
# units against the ib1 diode's one.

namespace eval ::odeladder::dvcccta {
    variable pins {y1 y2 vcm x z o ib1 ib2 vdd vss}
    # IB2 = 8 * IB1: the ib2 diode has this many bias units (the ib1 diode has one).
    variable ib2_ratio 8
}

# Return the device table for the sizes in SIZES (a dict from odeladder::sizes::read of PATH).
# Each device is a dict: name kind d g s b w_um l_um nf units group.
#   kind   nfet or pfet (sky130_fd_pr__{kind}_g5v0d10v5)
#   w_um   width of one finger; a unit is nf fingers; the device is 'units' equal units
#   group  pair_y pair_x pair_o (common-centroid pairs), replica (the O side's copy), bias,
#          nmir, pmir (mirrors)
proc ::odeladder::dvcccta::devices {sizes path} {
    variable ib2_ratio
    set req ::odeladder::sizes::require
    foreach k {nsig nmir psig nbias} {
        set w($k) [$req $sizes $path ${k}_w_um]
        set l($k) [$req $sizes $path ${k}_l_um]
        set nf($k) [$req $sizes $path ${k}_nf integer]
    }
    $req $sizes $path ib1_ua
    set pair [$req $sizes $path pair_units integer]
    set nmir [$req $sizes $path nmir_units integer]
    set pmir [$req $sizes $path pmir_units integer]
    set tail [$req $sizes $path tail_units integer]
    set omir [$req $sizes $path omir_units integer]
    # The O pair: twice the units on twice the tail, so each side has twice the pair's gm and
    # its one used side gives Io = g*(z - vcm).
    set opair [expr {2 * $pair}]
    set otail [expr {2 * $tail}]

    set table {}
    # name kind d g s b unit-kind units group
    foreach row [list \
        [list mb1  nfet ib1 ib1 vss vss nbias 1          bias] \
        [list mt1  nfet sy  ib1 vss vss nbias $tail      bias] \
        [list mt2  nfet sx  ib1 vss vss nbias $tail      bias] \
        [list mb2  nfet ib2 ib2 vss vss nbias $ib2_ratio bias] \
        [list mt3  nfet so  ib2 vss vss nbias $otail     bias] \
        [list mr   nfet r1  ib2 vss vss nbias $tail      bias] \
        [list my1  nfet n1  y1  sy  vss nsig  $pair      pair_y] \
        [list my2  nfet n2  y2  sy  vss nsig  $pair      pair_y] \
        [list mx1  nfet n1  vcm sx  vss nsig  $pair      pair_x] \
        [list mx2  nfet n2  x   sx  vss nsig  $pair      pair_x] \
        [list mo1  nfet o   z   so  vss nsig  $opair     pair_o] \
        [list mo2  nfet vdd vcm so  vss nsig  $opair     pair_o] \
        [list mrr  nfet m3  vcm r1  vss nsig  $opair     replica] \
        [list mn3  nfet n3  n3  vss vss nmir  $nmir      nmir] \
        [list mn3x nfet x   n3  vss vss nmir  $nmir      nmir] \
        [list mn3z nfet z   n3  vss vss nmir  $nmir      nmir] \
        [list mp1  pfet n1  n1  vdd vdd psig  $pmir      pmir] \
        [list mp2  pfet n2  n2  vdd vdd psig  $pmir      pmir] \
        [list mp1x pfet x   n1  vdd vdd psig  $pmir      pmir] \
        [list mp1z pfet z   n1  vdd vdd psig  $pmir      pmir] \
        [list mp2c pfet n3  n2  vdd vdd psig  $pmir      pmir] \
        [list mp3  pfet m3  m3  vdd vdd psig  $omir      pmir] \
        [list mp3o pfet o   m3  vdd vdd psig  $omir      pmir] \
    ] {
        lassign $row name kind d g s b unit units group
        lappend table [dict create name $name kind $kind d $d g $g s $s b $b \
            w_um $w($unit) l_um $l($unit) nf $nf($unit) units $units group $group]
    }
    return $table
}
