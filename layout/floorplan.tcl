# odeladder::layout floorplan -- the dvcccta cell's rows of unit devices, in plain Tcl.
#
# No Magic command here: the floorplan is a list of rows, bottom to top, that
# layout/dvcccta.tcl draws. A row is a dict
#     kind  nfet | pfet        (sky130_fd_pr__${kind}_g5v0d10v5)
#     w_um l_um nf             one unit: nf fingers, each w_um wide and l_um long
#     units                    list of unit dicts {dev NAME d NET g NET s NET}, left to right;
#                              a dummy has dev "" and d = g = s = the rail (vss or vdd)
# Placement:
#   pairs     common centroid A B B A A B B A ..., one dummy at each end of every pair
#   mirrors   the devices of a mirror (and the bias sources on one gate) interleaved unit by unit
#   bias      NMOS L = 2 sources on ib1 and on ib2, each group folded into two rows

namespace eval ::odeladder::layout {}

# Interleave the units of several devices in one sequence. DEVS is a list of {NAME COUNT}.
# Unit j of a device of n units goes to the ideal place (j + 0.5) / n of the sequence; equal
# places are taken in device order in even rounds and in reverse order in odd rounds, so
# equal counts give A B C C B A A B C ... Returns the list of device names, one per unit.
proc ::odeladder::layout::interleave {devs} {
    set keys {}
    set i 0
    foreach d $devs {
        lassign $d name n
        for {set j 0} {$j < $n} {incr j} {
            set place [expr {($j + 0.5) / $n}]
            set tie [expr {$j % 2 == 0 ? $i : -$i}]
            lappend keys [list $place $tie $name]
        }
        incr i
    }
    # lsort is stable: sort by the tie first, then by the place.
    set seq {}
    foreach k [lsort -real -index 0 [lsort -integer -index 1 $keys]] {
        lappend seq [lindex $k 2]
    }
    return $seq
}

# Common-centroid sequence of a pair A, B of N units each: A B B A A B B A ...
proc ::odeladder::layout::abba {a b n} {
    set seq {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend seq [expr {($i % 4) in {0 3} ? $a : $b}]
    }
    return $seq
}

# Build a row from SEGMENTS (lists of device names) of the devices in table array DEVA
# (name -> device dict): one dummy unit at each end and one between segments.
proc ::odeladder::layout::row {devaName segments} {
    upvar 1 $devaName deva
    set first [dict get $deva([lindex $segments 0 0])]
    set kind [dict get $first kind]
    set rail [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    set dummy [dict create dev "" d $rail g $rail s $rail]
    set units [list $dummy]
    foreach seg $segments {
        foreach name $seg {
            set dev $deva($name)
            foreach k {kind w_um l_um nf} {
                if {[dict get $dev $k] ne [dict get $first $k]} {
                    error "layout: $name differs from [dict get $first name] in $k, cannot share a row"
                }
            }
            lappend units [dict create dev $name d [dict get $dev d] g [dict get $dev g] \
                s [dict get $dev s]]
        }
        lappend units $dummy
    }
    return [dict create kind $kind w_um [dict get $first w_um] l_um [dict get $first l_um] \
        nf [dict get $first nf] units $units]
}

# Fold SEQ into two rows: even places to the first row, odd places to the second, so each
# row keeps the interleaving and a unit at the middle of SEQ stays in the middle of its row.
proc ::odeladder::layout::fold {seq} {
    set even {}
    set odd {}
    foreach {a b} $seq {
        lappend even $a
        if {$b ne ""} { lappend odd $b }
    }
    return [list $even $odd]
}

# Return the rows of the dvcccta cell, bottom to top, for device TABLE
# (from ::odeladder::dvcccta::devices): NMOS rows first, then PMOS rows.
proc ::odeladder::layout::rows {table} {
    foreach dev $table { set deva([dict get $dev name]) $dev }
    foreach name {mb1 mt1 mt2 mb2 mt3 mr my1 my2 mx1 mx2 mo1 mo2 mrr mn3 mn3x mn3z
                  mp1 mp2 mp1x mp1z mp2c mp3 mp3o} {
        if {![info exists deva($name)]} { error "layout: device $name is not in the table" }
    }
    set n {}
    foreach name [array names deva] { dict set n $name [dict get $deva($name) units] }
    # Count list {NAME COUNT ...} for interleave.
    set counts {apply {{n names} {
        set out {}
        foreach name $names { lappend out [list $name [dict get $n $name]] }
        return $out
    }}}

    set rows {}
    # Bias sources: ib2 gate (mb2, mt3, mr), then ib1 gate (mb1, mt1, mt2), two rows each.
    foreach grp {{mb2 mt3 mr} {mb1 mt1 mt2}} {
        foreach half [fold [interleave [{*}$counts $n $grp]]] {
            lappend rows [row deva [list $half]]
        }
    }
    # NMOS signal mirror, then pair O with the replica of its z side, then pairs Y and X.
    lappend rows [row deva [list [interleave [{*}$counts $n {mn3 mn3x mn3z}]]]]
    lappend rows [row deva [list [abba mo1 mo2 [dict get $n mo1]] \
        [lrepeat [dict get $n mrr] mrr]]]
    lappend rows [row deva [list [abba my1 my2 [dict get $n my1]] \
        [abba mx1 mx2 [dict get $n mx1]]]]
    # PMOS mirrors: diodes with their copies.
    lappend rows [row deva [list [interleave [{*}$counts $n {mp2 mp2c}]] \
        [interleave [{*}$counts $n {mp1 mp1x mp1z}]]]]
    lappend rows [row deva [list [interleave [{*}$counts $n {mp3 mp3o}]]]]
    # Every unit of every device must be placed exactly once.
    foreach r $rows {
        foreach u [dict get $r units] {
            if {[dict get $u dev] ne ""} { dict incr placed [dict get $u dev] }
        }
    }
    foreach name [array names deva] {
        set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$got != [dict get $deva($name) units]} {
            error "layout: $name placed $got times, has [dict get $deva($name) units] units"
        }
    }
    return $rows
}
