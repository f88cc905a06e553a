# layout/dvcccta.tcl -- Magic layout generator of the dvcccta cell (SKY130, g5v0d10v5 devices).
#
# Run from the project root:
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dvcccta.tcl
# Reads the sizes file named by env ODELADDER_SIZES (default sizes/dvcccta.tcl), writes
# dvcccta.mag (with the kit generator's device cells beside it) and dvcccta.gds into the
# folder named by env ODELADDER_BUILD (default build/layout), then quits. On bad input it
# prints "layout: ..." on stderr, exits 1 and leaves no dvcccta view in that folder.
#
# Construction: rows of unit devices from layout/floorplan.tcl, each
# unit one instance of the kit generator (sky130::sky130_fd_pr__{n,p}fet_g5v0d10v5, nf fingers:
# S D S for nf = 2). Below each row a bundle of horizontal met2 tracks for its source and
# drain nets, above it a bundle for its gate nets, one track per net; met1 stubs with via1
# join each terminal to its track. A net on more than one track, and every pin, has a vertical
# met3 strap with via2 on its tracks; a pin's strap runs to the top edge, where it is labelled
# and made a port. NMOS rows sit in a closed p+ tap ring (vss), PMOS rows in an n-well inside
# a closed n+ tap ring (vdd), both drawn by the kit's sky130::guard_ring.
# All lengths are in um; Magic is driven with "um" values.

namespace eval ::odeladder::layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Rule margins (um), all above the sky130 minimums.
    variable track_w_um 0.40     ;# met2 track width (min 0.14)
    variable track_pitch_um 0.80 ;# met2 track pitch (space 0.40, min 0.14)
    variable via_um 0.40         ;# via1 / via2 square incl. metal enclosure
    variable stub_w_um 0.40      ;# met1 stub width (min 0.14)
    variable unit_gap_um 0.60    ;# diffusion gap between neighbouring units (mvdiff min 0.31)
    variable bundle_gap_um 0.80  ;# device edge to the nearest track edge
    variable row_gap_um 1.60     ;# between the top track of a row and the bottom track of the next;
                                 ;# a tap strip runs in its middle (latch-up: diff within 15 um of a tap)
    variable strap_w_um 0.50     ;# met3 strap width (min 0.30)
    variable strap_pitch_um 1.30 ;# met3 strap pitch (space 0.80, min 0.30)
    variable ring_margin_um 1.50 ;# content edge to guard ring centre line
    variable ring_gap_um 3.00    ;# NMOS ring centre line to PMOS ring centre line
    variable nwell_over_um 0.50  ;# n-well beyond the PMOS ring centre line (ring half width 0.145 + 0.33)
    variable edge_um 1.50        ;# PMOS ring centre line to the top edge (pin labels)
}
source [file join $::odeladder::layout::root layout floorplan.tcl]

# Magic length string for V um, on the 5 nm grid.
proc ::odeladder::layout::um {v_um} {
    return "[format %.3f [expr {round($v_um * 200.0) / 200.0}]]um"
}

# Paint LAYER on the rectangle X0 Y0 X1 Y1 (um).
proc ::odeladder::layout::rect {layer x0_um y0_um x1_um y1_um} {
    box values [um $x0_um] [um $y0_um] [um $x1_um] [um $y1_um]
    paint $layer
}

# Paint a square contact LAYER of side via_um centred on X Y (um).
proc ::odeladder::layout::via {layer x_um y_um} {
    variable via_um
    set h [expr {$via_um / 2.0}]
    rect $layer [expr {$x_um - $h}] [expr {$y_um - $h}] [expr {$x_um + $h}] [expr {$y_um + $h}]
}

# Current box as a list of four um values.
proc ::odeladder::layout::box_um {} {
    set out {}
    foreach v [box values] { lappend out [magic::i2u $v] }
    return $out
}

# Make (once) the kit generator's cell for a unit of KIND (nfet|pfet) with finger width W_UM,
# length L_UM and NF fingers, no guard ring, gate contact on top only. Returns a dict:
#   def            cell name
#   bx0 by0 bx1 by1 bounding box (um, cell coordinates)
#   gx0 gy0 gx1 gy1 bounding box of the gate contacts' met1 (um)
#   sy0 sy1        y range of the source/drain met1 stripes (um)
#   pitch          x distance between neighbouring source/drain stripes (um); stripe k of
#                  nf + 1 sits at x = (k - nf/2) * pitch, even k source, odd k drain
proc ::odeladder::layout::unit_cell {kind w_um l_um nf} {
    variable unitcache
    set key "$kind $w_um $l_um $nf"
    if {[info exists unitcache($key)]} { return $unitcache($key) }
    set top [cellname list self]
    box values 0 0 0 0
    set params [dict create w $w_um l $l_um nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
    set inst [magic::gencell_create sky130_fd_pr__${kind}_g5v0d10v5 sky130 $params]
    set def [instance list celldef $inst]
    select cell $inst
    delete
    # Measure the cell in its own coordinates.
    load $def
    select top cell
    lassign [box_um] bx0 by0 bx1 by1
    set pitch [expr {$l_um + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set half_um [expr {$nf * $pitch / 2.0 + 0.2}]
    box values [um -$half_um] [um [expr {$by1 - 0.4}]] [um $half_um] [um $by1]
    select clear
    select area metal1
    lassign [select bbox] gx0 gy0 gx1 gy1
    set xd [expr {(1 - $nf / 2.0) * $pitch}]
    box values [um [expr {$xd - 0.05}]] [um $by0] [um [expr {$xd + 0.05}]] [um [expr {$by1 - 0.4}]]
    select clear
    select area metal1
    lassign [select bbox] - sy0 - sy1
    select clear
    load $top
    set g {}
    foreach v [list $gx0 $gy0 $gx1 $gy1 $sy0 $sy1] { lappend g [magic::i2u $v] }
    lassign $g gx0 gy0 gx1 gy1 sy0 sy1
    if {$gy0 <= $sy1 || $sy1 - $sy0 < $w_um - 0.1} {
        error "layout: unexpected geometry of $def: gate met1 $gy0..$gy1, stripe $sy0..$sy1"
    }
    set unitcache($key) [dict create def $def bx0 $bx0 by0 $by0 bx1 $bx1 by1 $by1 \
        gx0 $gx0 gy0 $gy0 gx1 $gx1 gy1 $gy1 sy0 $sy0 sy1 $sy1 pitch $pitch]
    return $unitcache($key)
}

# The nets of UNITS on terminals TERMS in first-use order, leaving out RAIL.
proc ::odeladder::layout::bundle_nets {units terms rail} {
    set nets {}
    foreach u $units {
        foreach t $terms {
            set net [dict get $u $t]
            if {$net ne $rail && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Place row ROW (a floorplan dict) with its bottom edge at Y0_UM and left unit edge at X0_UM.
# The row's rail (vss for NMOS, vdd for PMOS) runs as a met1 rail on a tap BELOW_UM under the
# row's bottom edge and another ABOVE_UM over its top edge; a terminal on the rail takes a met1
# stub straight to it (sources down, dummy gates up) and needs no track.
# Draws the unit instances, gate bars and met1 stubs with via1; returns a dict
#   top_um   y of the row's top edge
#   x1_um    right edge of the last unit's diffusion
#   tracks   list of {net y_um xs}: a met2 track and the x (um) of its via1 stubs
proc ::odeladder::layout::place_row {row x0_um y0_um rowindex below_um above_um} {
    variable track_w_um
    variable track_pitch_um
    variable stub_w_um
    variable unit_gap_um
    variable bundle_gap_um
    set kind [dict get $row kind]
    set cell [unit_cell $kind [dict get $row w_um] [dict get $row l_um] [dict get $row nf]]
    dict with cell {}
    set rail [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    set nf [dict get $row nf]
    set units [dict get $row units]
    set bottom [bundle_nets $units {s d} $rail]
    set topnets [bundle_nets $units {g} $rail]
    # Unit width: the diffusion, outer stripe centre plus contact half width and surround.
    set rs $sky130::ruleset
    set unit_w [expr {$nf * $pitch + [dict get $rs contact_size] + 2 * [dict get $rs diff_surround]}]
    set unit_pitch [expr {$unit_w + $unit_gap_um}]
    set ht [expr {$track_w_um / 2.0}]
    set hs [expr {$stub_w_um / 2.0}]
    set rail_lo [expr {$y0_um - $below_um}]

    # Bottom bundle: track k at y0 + ht + k * pitch, first net nearest to the devices.
    set nb [llength $bottom]
    foreach net $bottom {
        set k [expr {$nb - 1 - [lsearch $bottom $net]}]
        set ty($net,sd) [expr {$y0_um + $ht + $k * $track_pitch_um}]
    }
    set bundle_top [expr {$y0_um + max(0, $nb * $track_pitch_um - ($track_pitch_um - $track_w_um))}]
    # Unit origin y: the cell's bottom (poly end or well) bundle_gap above the bundle.
    set oy [expr {$bundle_top + $bundle_gap_um - $by0}]
    set gbase [expr {$oy + $by1 + $bundle_gap_um + $ht}]
    set k 0
    foreach net $topnets {
        set ty($net,g) [expr {$gbase + $k * $track_pitch_um}]
        incr k
    }
    set top_um [expr {$gbase + ($k - 1) * $track_pitch_um + $ht}]
    set rail_hi [expr {$top_um + $above_um}]

    set i 0
    foreach u $units {
        set xc [expr {$x0_um + $unit_w / 2.0 + $i * $unit_pitch}]
        set dev [dict get $u dev]
        set name [expr {$dev eq "" ? "dummy_r${rowindex}_$i" : "${dev}_r${rowindex}_$i"}]
        getcell $def child 0 0 parent [um $xc] [um $oy]
        identify $name
        # Gate: join the finger contacts by one met1 bar, stub up to the gate track or rail.
        rect metal1 [expr {$xc + $gx0}] [expr {$oy + $gy0}] [expr {$xc + $gx1}] [expr {$oy + $gy1}]
        set net [dict get $u g]
        set gx [expr {$xc + ($gx0 + $gx1) / 2.0}]
        if {$net eq $rail} {
            rect metal1 [expr {$gx - $hs}] [expr {$oy + $gy0}] [expr {$gx + $hs}] [expr {$rail_hi + $ht}]
        } else {
            rect metal1 [expr {$gx - $hs}] [expr {$oy + $gy0}] [expr {$gx + $hs}] [expr {$ty($net,g) + $ht}]
            via via1 $gx $ty($net,g)
            lappend xs($net,g) $gx
        }
        # Source and drain stripes: stub down to the bundle or the rail below.
        for {set s 0} {$s <= $nf} {incr s} {
            set net [dict get $u [expr {$s % 2 == 0 ? "s" : "d"}]]
            set sx [expr {$xc + ($s - $nf / 2.0) * $pitch}]
            set top [expr {$oy + $sy0 + 1.0}]
            if {$net eq $rail} {
                rect metal1 [expr {$sx - $hs}] [expr {$rail_lo - $ht}] [expr {$sx + $hs}] $top
            } else {
                rect metal1 [expr {$sx - $hs}] [expr {$ty($net,sd) - $ht}] [expr {$sx + $hs}] $top
                via via1 $sx $ty($net,sd)
                lappend xs($net,sd) $sx
            }
        }
        incr i
    }
    set tracks {}
    foreach net $bottom { lappend tracks [list $net $ty($net,sd) $xs($net,sd)] }
    foreach net $topnets { lappend tracks [list $net $ty($net,g) $xs($net,g)] }
    return [dict create top_um $top_um x1_um [expr {$x0_um + ($i - 1) * $unit_pitch + $unit_w}] \
        tracks $tracks]
}

# Draw a closed guard ring with centre line X0 Y0 X1 Y1 (um): TYPE p (p+ tap in the substrate)
# or n (n+ tap in an n-well), by the kit's sky130::guard_ring with li and contacts all round.
proc ::odeladder::layout::guard_ring {type x0_um y0_um x1_um y1_um} {
    if {$type eq "p"} {
        set kit {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub}
    } else {
        set kit {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $kit {full_metal 1}]
    set xc [expr {($x0_um + $x1_um) / 2.0}]
    set yc [expr {($y0_um + $y1_um) / 2.0}]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    tech unlock *
    sky130::guard_ring [expr {$x1_um - $x0_um}] [expr {$y1_um - $y0_um}] $params
    tech revert
}

# Draw a horizontal tap strip along Y from X0 to X1 (um, ends on the ring's centre line) of
# TYPE p (p+ in the substrate) or n (n+ in the n-well), by the kit's sky130::draw_contact,
# so its diffusion and li merge with the ring's sides.
proc ::odeladder::layout::tap_strip {type x0_um x1_um y_um} {
    if {$type eq "p"} {
        lassign {mvpsd mvpsc} diff cont
    } else {
        lassign {mvnsd mvnsc} diff cont
    }
    set rs $sky130::ruleset
    set c [dict get $rs contact_size]
    set sd [dict get $rs diff_surround]
    set hd [expr {$c / 2.0 + $sd}]
    rect $diff [expr {$x0_um - $hd}] [expr {$y_um - $hd}] [expr {$x1_um + $hd}] [expr {$y_um + $hd}]
    rect locali $x0_um [expr {$y_um - $c / 2.0}] $x1_um [expr {$y_um + $c / 2.0}]
    # Contacts as the ring's: clear of the side contacts by metal surround plus spacing.
    set cw [expr {$x1_um - $x0_um - $c - 2 * ([dict get $rs metal_surround] + [dict get $rs metal_spacing])}]
    set xc [expr {($x0_um + $x1_um) / 2.0}]
    box values [um $xc] [um $y_um] [um $xc] [um $y_um]
    tech unlock *
    sky130::draw_contact $cw 0 $sd [dict get $rs metal_surround] $c $diff $cont locali horz
    tech revert
}

# Lay a met1 rail from X0 to X1 along Y (um) on the li of a ring side or tap strip, joined to
# it by an mcon strip (Magic's viali) inset 0.2 um from the ends.
proc ::odeladder::layout::rail {x0_um x1_um y_um} {
    variable track_w_um
    set h [expr {$track_w_um / 2.0}]
    rect viali [expr {$x0_um + 0.2}] [expr {$y_um - 0.085}] [expr {$x1_um - 0.2}] [expr {$y_um + 0.085}]
    rect metal1 $x0_um [expr {$y_um - $h}] $x1_um [expr {$y_um + $h}]
}

# Join a met1 rail at X Y (um) up to met3: via1, met2, via2.
proc ::odeladder::layout::rail_tap {x_um y_um} {
    via via1 $x_um $y_um
    rect metal2 [expr {$x_um - 0.25}] [expr {$y_um - 0.25}] [expr {$x_um + 0.25}] [expr {$y_um + 0.25}]
    via via2 $x_um $y_um
}

# Draw the whole cell for device TABLE into the current (empty) edit cell. PINS is the pin
# order. Vertically: NMOS ring side (y = 0), NMOS rows with a p+ tap strip and vss rail between rows,
# NMOS ring side, ring_gap, PMOS ring side, PMOS rows with n+ tap strips and vdd rails, PMOS
# ring side, edge. Every ring side and strip carries a met1 rail of its region's supply.
proc ::odeladder::layout::draw {table pins} {
    variable row_gap_um
    variable ring_margin_um
    variable ring_gap_um
    variable nwell_over_um
    variable edge_um
    variable strap_w_um
    variable strap_pitch_um
    variable track_w_um
    variable via_um

    set rows [rows $table]
    set n [llength $rows]
    set tracks {}
    set xmax 0.0
    # rails: {kind y strip}: strip 1 for a tap strip between rows, 0 for a ring side.
    set rails [list {nfet 0.0 0}]
    set ring(nfet) 0.0
    set y $ring_margin_um
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $rows $i]
        set kind [dict get $row kind]
        set prev [expr {$i > 0 ? [dict get [lindex $rows [expr {$i - 1}]] kind] : ""}]
        set next [expr {$i < $n - 1 ? [dict get [lindex $rows [expr {$i + 1}]] kind] : ""}]
        if {$prev ne "" && $prev ne $kind} {
            # Close the NMOS region, open the PMOS one.
            set ytop [expr {$y + $ring_margin_um}]
            lappend rails [list $prev $ytop 0]
            lappend ring($prev) $ytop
            set ybot [expr {$ytop + $ring_gap_um}]
            lappend rails [list $kind $ybot 0]
            set ring($kind) $ybot
            set y [expr {$ybot + $ring_margin_um}]
        }
        set below [expr {$prev eq $kind ? $row_gap_um / 2.0 : $ring_margin_um}]
        set above [expr {$next eq $kind ? $row_gap_um / 2.0 : $ring_margin_um}]
        set r [place_row $row 0.0 $y $i $below $above]
        foreach t [dict get $r tracks] { lappend tracks $t }
        set xmax [expr {max($xmax, [dict get $r x1_um])}]
        set y [dict get $r top_um]
        if {$next eq $kind} {
            lappend rails [list $kind [expr {$y + $row_gap_um / 2.0}] 1]
            set y [expr {$y + $row_gap_um}]
        }
    }
    set ytop [expr {$y + $ring_margin_um}]
    lappend rails [list $kind $ytop 0]
    lappend ring($kind) $ytop
    set top_um [expr {$ytop + $edge_um}]
    if {![info exists ring(pfet)] || [llength $ring(nfet)] != 2 || [llength $ring(pfet)] != 2} {
        error "layout: the rows must be NMOS rows then PMOS rows"
    }

    # Straps: one per net on more than one track and one per pin, ordered by the mean x of
    # their connections, centred over the rows; the supplies' straps in the middle.
    set nets {}
    foreach t $tracks {
        lassign $t net ty xs
        dict lappend ntracks $net $t
        foreach x $xs { dict lappend nxs $net $x }
    }
    dict set nxs vss [expr {$xmax / 2.0}]
    dict set nxs vdd [expr {$xmax / 2.0}]
    foreach net [dict keys $nxs] {
        set ntr [expr {[dict exists $ntracks $net] ? [llength [dict get $ntracks $net]] : 0}]
        if {$ntr > 1 || $net in $pins} {
            set xs [dict get $nxs $net]
            lappend nets [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        }
    }
    foreach p $pins {
        if {![dict exists $nxs $p]} { error "layout: pin $p is on no device" }
    }
    set nets [lsort -real -index 1 $nets]
    set ns [llength $nets]
    set x0s [expr {$xmax / 2.0 - ($ns - 1) * $strap_pitch_um / 2.0}]
    set hw [expr {$strap_w_um / 2.0}]
    set ht [expr {$track_w_um / 2.0}]
    set k 0
    foreach e $nets {
        set sx([lindex $e 0]) [expr {$x0s + $k * $strap_pitch_um}]
        incr k
    }

    # Tracks, stretched to their strap.
    foreach t $tracks {
        lassign $t net ty xs
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[info exists sx($net)]} {
            set lo [expr {min($lo, $sx($net))}]
            set hi [expr {max($hi, $sx($net))}]
            via via2 $sx($net) $ty
            lappend sy($net) $ty
        }
        rect metal2 [expr {$lo - $ht}] [expr {$ty - $ht}] [expr {$hi + $ht}] [expr {$ty + $ht}]
    }

    # Guard rings, the n-well, tap strips and supply rails.
    set rx0 [expr {-$ring_margin_um}]
    set rx1 [expr {$xmax + $ring_margin_um}]
    lassign $ring(pfet) pbot ptop
    rect nwell [expr {$rx0 - $nwell_over_um}] [expr {$pbot - $nwell_over_um}] \
        [expr {$rx1 + $nwell_over_um}] [expr {$ptop + $nwell_over_um}]
    guard_ring p $rx0 {*}[lrange $ring(nfet) 0 0] $rx1 {*}[lrange $ring(nfet) 1 1]
    guard_ring n $rx0 $pbot $rx1 $ptop
    # sky130::guard_ring leaves a FIXED_BBOX property meant for a device cell: drop it.
    property FIXED_BBOX {}
    foreach r $rails {
        lassign $r kind ry strip
        if {$strip} { tap_strip [expr {$kind eq "nfet" ? "p" : "n"}] $rx0 $rx1 $ry }
        rail $rx0 $rx1 $ry
        set net [expr {$kind eq "nfet" ? "vss" : "vdd"}]
        rail_tap $sx($net) $ry
        lappend sy($net) $ry
    }

    # Straps; a pin's strap runs to the top edge, labelled there as a port.
    foreach e $nets {
        set net [lindex $e 0]
        set lo [expr {[tcl::mathfunc::min {*}$sy($net)] - $via_um / 2.0}]
        set hi [expr {[tcl::mathfunc::max {*}$sy($net)] + $via_um / 2.0}]
        if {$net in $pins} { set hi $top_um }
        rect metal3 [expr {$sx($net) - $hw}] $lo [expr {$sx($net) + $hw}] $hi
    }
    set idx 1
    foreach p $pins {
        box values [um [expr {$sx($p) - $hw}]] [um [expr {$top_um - 1.0}]] \
            [um [expr {$sx($p) + $hw}]] [um $top_um]
        label $p c metal3
        port make $idx
        if {$p eq "vdd"} { port use power; port class bidirectional }
        if {$p eq "vss"} { port use ground; port class bidirectional }
        incr idx
    }
}

# Remove the views of CELL in folder DIR (its .mag, .gds and the generator's device cells).
proc ::odeladder::layout::clear_views {dir cell} {
    foreach f [concat [glob -nocomplain -directory $dir $cell.mag $cell.gds] \
                      [glob -nocomplain -directory $dir sky130_fd_pr__*.mag]] {
        file delete -force $f
    }
}

# Build the dvcccta views: read sizes from SIZES_PATH, write into BUILD_DIR through a
# temporary folder, renamed into place at the end. Returns the cell's {width height} in um.
proc ::odeladder::layout::build {sizes_path build_dir} {
    variable root
    lappend ::auto_path [file join $root tcl]
    package require odeladder
    file mkdir $build_dir
    clear_views $build_dir dvcccta
    set sizes [::odeladder::sizes::read $sizes_path]
    set table [::odeladder::dvcccta::devices $sizes $sizes_path]

    set tmp [file join $build_dir .dvcccta.tmp.[pid]]
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    try {
        cellname create dvcccta
        load dvcccta
        draw $table $::odeladder::dvcccta::pins
        select top cell
        set bbox [box_um]
        cd $tmp
        writeall force
        gds write dvcccta.gds
        cd $here
        # Device cells first, the top views last.
        foreach f [glob -nocomplain -directory $tmp sky130_fd_pr__*.mag] {
            file rename -force $f [file join $build_dir [file tail $f]]
        }
        foreach f {dvcccta.mag dvcccta.gds} {
            file rename -force [file join $tmp $f] [file join $build_dir $f]
        }
    } finally {
        cd $here
        file delete -force $tmp
    }
    lassign $bbox x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Entry point: build from the environment and quit; exit 1 with a message on failure.
proc ::odeladder::layout::main {} {
    set sizes [expr {[info exists ::env(ODELADDER_SIZES)] ? $::env(ODELADDER_SIZES) : "sizes/dvcccta.tcl"}]
    set build [expr {[info exists ::env(ODELADDER_BUILD)] ? $::env(ODELADDER_BUILD) : "build/layout"}]
    # Magic's interpreter has no clock command: time the build with 'time'.
    set us [lindex [time {set code [catch {build $sizes $build} result opts]}] 0]
    if {$code} {
        catch {clear_views $build dvcccta}
        if {[string match "sizes: *" $result] || [string match "layout: *" $result]} {
            puts stderr "layout: $result"
        } else {
            puts stderr "layout: $result\n[dict get $opts -errorinfo]"
        }
        exit 1
    }
    lassign $result w_um h_um
    # Drawn box only. The area figure is signoff's own, measured from the GDS.
    puts [format "layout: dvcccta box %.3f x %.3f um, built in %.1f s" $w_um $h_um [expr {$us / 1e6}]]
    quit -noprompt
}

if {[catch {::odeladder::layout::main} message]} {
    puts stderr "layout: $message"
    exit 1
}
