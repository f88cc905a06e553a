# odeladder::headroom -- saturation margin of every device of a cell at one operating point.
#
# The margin of a device is |VDS| - |VDSAT| in mV, as ngspice's model reports them. The plan asks
# at least 100 mV for every device at ss_cold and ss_hot over the whole bias range with 200 mV of
# differential signal (architecture section 5, findings DR-6 and DR-9, second review case 2).
# The operating point: y1 = vcm - dv, y2 = vcm + dv, z = o = vcm - dv, x = vcm = vdd/2,
# IB1 into ib1 and IB2 = 8*IB1 into ib2 from ideal sources (the O pair's tail, the tightest
# device, sees its lower input). The deck is written from the device table, one print a device.

namespace eval ::odeladder::headroom {
    # The least margin the plan asks, mV.
    variable limit_mv 100
}

# Write the deck of one operating point of dvcccta into the file DECK, for the device table
# DEVICES (from odeladder::dvcccta::devices): IB1 in uA, DV (half the differential) in V.
# Each device prints 'margin_NAME_mv = ...'; the O tail and the PMOS diode mp1 also print their
# VDS and the node voltages that give it a second way (vds_mt3_v, so_v; vds_mp1_v, n1_minus_vdd_v).
proc ::odeladder::headroom::write_deck {deck devices ib1_ua dv_v} {
    set lines [list "* headroom of dvcccta: one operating point (written by odeladder::headroom)" \
        "vdd vdd 0 {vdd}" "vcm vcm 0 {vdd/2}" \
        "ib1 vdd ib1 ${ib1_ua}u" "ib2 vdd ib2 [expr {8.0 * $ib1_ua}]u" \
        "vy1 y1 vcm [expr {-$dv_v}]" "vy2 y2 vcm $dv_v" "vx x vcm 0" \
        "vz z vcm [expr {-$dv_v}]" "vo o vcm [expr {-$dv_v}]" \
        "xdut y1 y2 vcm x z o ib1 ib2 vdd 0 dvcccta" ".control" "op"]
    foreach dev $devices {
        set name [dict get $dev name]
        set p "@m.xdut.x$name.msky130_fd_pr__[dict get $dev kind]_g5v0d10v5"
        lappend lines "let margin_${name}_mv = 1000*(abs($p\[vds\]) - abs($p\[vdsat\]))" \
            "print margin_${name}_mv"
    }
    lappend lines \
        "let vds_mt3_v = @m.xdut.xmt3.msky130_fd_pr__nfet_g5v0d10v5\[vds\]" "let so_v = v(xdut.so)" \
        "let vds_mp1_v = @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5\[vds\]" \
        "let n1_minus_vdd_v = v(xdut.n1) - v(vdd)" \
        "print vds_mt3_v so_v vds_mp1_v n1_minus_vdd_v" ".endc" ".end"
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
}

# Run one operating point in the new run folder FOLDER: the cell netlist NETLIST, kit process
# PROCESS, TEMP_C in degrees Celsius, VDD_V in volts, IB1_UA in uA, DV_V in volts. Returns the
# dict of all the run's figures (margin_NAME_mv for every device of DEVICES, and the four
# cross-check voltages). Fails as odeladder::spice does, or when a device's margin is missing.
proc ::odeladder::headroom::run {netlist devices process temp_c vdd_v ib1_ua dv_v folder} {
    file mkdir [file dirname $folder]
    set deck $folder.deck.sp
    write_deck $deck $devices $ib1_ua $dv_v
    set header [::odeladder::spice::header -process $process -temp_c $temp_c -vdd_v $vdd_v \
        -include [list $netlist]]
    set names {vds_mt3_v so_v vds_mp1_v n1_minus_vdd_v}
    foreach dev $devices { lappend names margin_[dict get $dev name]_mv }
    return [::odeladder::spice::run_deck $deck $folder $header $names]
}

# Return {NAME MARGIN_MV} of the least margin among the 'margin_NAME_mv' entries of FIGURES;
# on equal margins the first in dictionary order. Fails when there is none or one is not a
# number.
proc ::odeladder::headroom::least {figures} {
    set best {}
    foreach key [lsort [dict keys $figures]] {
        if {![regexp {^margin_(.+)_mv$} $key -> name]} { continue }
        set value [dict get $figures $key]
        # Tcl reads nan and inf as doubles; a finite number has no letter n in any spelling.
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "headroom: margin of $name is '$value', not a number of mV"
        }
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $name $value] }
    }
    if {$best eq ""} { error "headroom: no device margin among the figures" }
    return $best
}

# Return 1 when the least margin of FIGURES is at least LIMIT_MV (default: the plan's), else 0.
proc ::odeladder::headroom::meets {figures {at_least_mv ""}} {
    if {$at_least_mv eq ""} { set at_least_mv $::odeladder::headroom::limit_mv }
    return [expr {[lindex [least $figures] 1] >= $at_least_mv}]
}
