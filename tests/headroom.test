# Tests of the saturation-margin check and of the cell's headroom over its control range.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set sizes sizes/dvcccta.tcl
set values [::odeladder::sizes::read $sizes]
set table [::odeladder::dvcccta::devices $values $sizes]
set nominal_ua [::odeladder::sizes::require $values $sizes ib1_ua]
set tree sizes/bias_tree.tcl
set tree_values [::odeladder::sizes::read $tree]
set judged [::odeladder::headroom::bias_points $tree]
set lo_ua [lindex $judged 0]
set hi_ua [lindex $judged end]
set corners [lindex [::odeladder::corners::read signoff/wave_lp4.limits.toml] 1]
set runs [file join $root build tests headroom-[pid]]
set cli [file join $root bin odeladder]

# Run IB1_LIST of the committed netlist at one corner, in a folder of its own
proc corner {tag process temp_c vdd_v ib1_list {probe ""}} {
    ::odeladder::headroom::run netlist/dvcccta.spice $::table $process $temp_c $vdd_v $ib1_list \
        [file join $::runs $tag] $probe
}

# The tt run at nominal bias, with mt3 probed; shared by the two second-route tests
proc nominal_tt {} {
    if {![info exists ::nominal_tt]} { set ::nominal_tt [corner tt tt 27 3.3 $::nominal_ua mt3] }
    return $::nominal_tt
}

# Run bin/odeladder with ARGS; return {exit-status output}
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] $::cli {*}$args 2>@1} out options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    return [list $status $out]
}

# The three corners that bound the margin, run side by side once; shared by their tests
proc bounding {} {
    if {![info exists ::bounding]} {
        set chosen [lmap name {ss_cold ss_hot ff_cold} { ::odeladder::corners::find $::corners $name }]
        set ::bounding [::odeladder::headroom::sweep netlist/dvcccta.spice $::table $chosen $::judged \
            [file join $::runs bounding]]
    }
    return $::bounding
}

# A log of a deck over IB1_LIST (uA) as ngspice prints it: every margin 200 mV, sources as
# asked. OVERRIDES maps names to other values; a value of {} drops the line.
proc log_text {{overrides {}} {ib1_list 15}} {
    set lines {}
    foreach name [::odeladder::headroom::names $::table $ib1_list] {
        regexp {_p(\d+)_(\d+)_(\d+)_} $name -> b i j
        set ib1_ua [lindex $ib1_list $b-1]
        switch -glob -- $name {
            margin_* { set value 200 }
            ib1_* { set value $ib1_ua }
            ib2_* { set value [expr {8 * $ib1_ua}] }
            y1_* { set value [lindex $::odeladder::headroom::offsets_v $i-1] }
            y2_* { set value [lindex $::odeladder::headroom::offsets_v $j-1] }
            z_* - o_* {
                set value [expr {[lindex $::odeladder::headroom::offsets_v $i-1]
                                 - [lindex $::odeladder::headroom::offsets_v $j-1]}]
            }
            default { set value 0.5 }
        }
        if {[dict exists $overrides $name]} { set value [dict get $overrides $name] }
        if {$value ne ""} { lappend lines "$name = $value" }
    }
    lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    return [join $lines \n]
}

# Read a log of the deck over IB1_LIST (uA) into its points
proc read_log {text {ib1_list 15}} {
    set names [::odeladder::headroom::names $::table $ib1_list]
    ::odeladder::headroom::points [::odeladder::spice::figures $text $names] $::table $ib1_list
}

# A row of the judge at IB1 (uA) with margin MARGIN_MV
proc row {ib1_ua margin_mv {device mt3}} {
    dict create corner ss_cold ib1_ua $ib1_ua y1_v -0.1 y2_v 0.1 device $device margin_mv $margin_mv
}

test headroom-1 {least picks the smaller of two unequal margins, in both orders} -body {
    list [::odeladder::headroom::least {margin_a_mv 120 margin_b_mv 90 other 5}] \
         [::odeladder::headroom::least {margin_a_mv 90 margin_b_mv 120 other 5}]
} -result {{b 90} {a 90}}

test headroom-2 {a least margin just below the limit fails, just above passes} -body {
    list [::odeladder::headroom::meets {margin_a_mv 99.9 margin_b_mv 300}] \
         [::odeladder::headroom::meets {margin_a_mv 100.1 margin_b_mv 300}]
} -result {0 1}

test headroom-3 {no margin at all, or a garbled one, is an error, never a pass} -body {
    list [catch {::odeladder::headroom::least {vds_v 1}} m1] $m1 \
         [catch {::odeladder::headroom::least {margin_a_mv nan}} m2] [string match "*not a number*" $m2]
} -result {1 {headroom: no device margin among the figures} 1 1}

test headroom-3.1 {a whole log of the deck reads into nine points of 23 margins} -body {
    set points [read_log [log_text [dict create margin_p1_3_1_mo1_mv 150.5]]]
    list [llength $points] [llength [dict keys [dict get [lindex $points 0] figures] margin_*]] \
        [::odeladder::headroom::least [dict get [lindex $points 6] figures]] \
        [dict get [lindex $points 6] y1_v] [dict get [lindex $points 6] y2_v]
} -result {9 23 {mo1 150.5} 0.1 -0.1}

test headroom-3.2 {a log of the deck with a line missing fails, naming the figure} -body {
    list [catch {read_log [log_text [dict create margin_p1_2_3_mt3_mv {}]]} m] $m
} -match glob -result {1 {spice: the log prints no margin_p1_2_3_mt3_mv}}

test headroom-3.3 {a log of the deck with a garbled or non-finite margin fails} -body {
    list [catch {read_log [log_text [dict create margin_p1_2_3_mt3_mv nan]]} m1] \
         [string match "spice: *margin_p1_2_3_mt3_mv is not a finite number" $m1] \
         [catch {read_log [log_text [dict create margin_p1_1_1_mp3o_mv 12.5.1]]} m2] \
         [string match "spice: *margin_p1_1_1_mp3o_mv is not a finite number" $m2]
} -result {1 1 1 1}

test headroom-3.4 {a point that ran at other sources than its own fails} -body {
    list [catch {read_log [log_text [dict create y1_p1_1_2_v 0]]} m1] $m1 \
         [catch {read_log [log_text [dict create ib2_p1_3_3_ua 15]]} m2] $m2
} -result {1 {headroom: point p1_1_2 ran with y1_p1_1_2_v = 0, not -0.1} 1 {headroom: point p1_3_3 ran with ib2_p1_3_3_ua = 15, not 120}}

test headroom-3.5 {a log over the tune points with the last point's margin missing fails, naming the figure} -body {
    set name margin_p[llength $judged]_3_3_mt1_mv
    list [llength [read_log [log_text {} $judged] $judged]] \
         [catch {read_log [log_text [dict create $name {}] $judged] $judged} m] $m
} -result [list 117 1 "spice: the log prints no margin_p13_3_3_mt1_mv"]

test headroom-3.6 {the bias points are the 13 tune points, from the low end of the range to the high end} -body {
    list [llength $judged] [expr {$lo_ua == [::odeladder::sizes::require $tree_values $tree iref_lo_ua]}] \
         [::odeladder::headroom::inside [::odeladder::sizes::require $tree_values $tree iref_hi_ua] $hi_ua $hi_ua] \
         [expr {[lsearch -exact -real $judged $nominal_ua] >= 0}] [expr {[lsort -real $judged] eq $judged}]
} -result {13 1 1 1 1}

test headroom-4 {a missing netlist fails the run} -body {
    list [catch {::odeladder::headroom::run /nonexistent/cell.spice $table tt 27 3.3 15 \
        [file join $runs missing]} m] [string match "spice: *no such file*" $m]
} -result {1 1}

test headroom-5 {second route: VDS of the O tail and of the PMOS diode equal their node voltages (tt, nominal, nine signal points)} -body {
    set bad {}
    foreach point [dict get [nominal_tt] points] {
        set f [dict get $point figures]
        # The model reports |VDS| of a PMOS, which is vdd - v(n1).
        if {abs([dict get $f vds_mt3_v] - [dict get $f so_v]) >= 0.002
                || abs([dict get $f vds_mp1_v] + [dict get $f n1_minus_vdd_v]) >= 0.002
                || !([dict get $f so_v] > 0.3)} {
            lappend bad "[dict get $point y1_v] [dict get $point y2_v]: $f"
        }
    }
    list [llength [dict get [nominal_tt] points]] $bad
} -result {9 {}}

test headroom-6 {second route: vdsat of the O tail mt3 is the saturation edge of its VDS sweep within 20 %, twice or half of it is not (tt, nominal)} -body {
    set probe [dict get [nominal_tt] probe]
    set edge_v [::odeladder::headroom::saturation_edge [dict get $probe id_1_a] \
        [dict get $probe id_2_a] [dict get $probe step_v]]
    lmap factor {1 2 0.5} {
        expr {abs($factor * [dict get $probe vdsat_v] / $edge_v - 1) < 0.2}
    }
} -result {1 0 0}

test headroom-6.1 {a sweep that is not in the triode region gives no edge} -body {
    list [catch {::odeladder::headroom::saturation_edge 1e-5 2.5e-5 0.01} m] \
        [string match "*not in the triode region" $m]
} -result {1 1}

test headroom-7 {a point just outside the control range below the limit is not counted, one just inside is} -body {
    set outside [list [row [expr {$hi_ua * 1.001}] 50] [row [expr {$lo_ua * 0.999}] 40]]
    set inside [list [row $hi_ua 99.9] [row $lo_ua 99.8]]
    set v1 [::odeladder::headroom::judge [linsert $outside end [row 15 300]] $lo_ua $hi_ua]
    set v2 [::odeladder::headroom::judge [concat $outside $inside] $lo_ua $hi_ua]
    list [llength [dict get $v1 below]] [dict get $v1 least margin_mv] \
         [llength [dict get $v2 below]] [dict get $v2 least margin_mv]
} -result {0 300 2 99.8}

test headroom-7.0 {rows at each end of the range within the allowance are judged, rows just past it are not} -body {
    set rows [list [row [expr {$lo_ua * (1 - 1e-10)}] 91] [row [expr {$hi_ua * (1 + 1e-10)}] 92] \
        [row [expr {$lo_ua * (1 - 1e-8)}] 10] [row [expr {$hi_ua * (1 + 1e-8)}] 20] [row 15 300]]
    set verdict [::odeladder::headroom::judge $rows $lo_ua $hi_ua]
    list [lmap row [dict get $verdict below] {dict get $row margin_mv}] [dict get $verdict least margin_mv]
} -result {{91 92} 91}

test headroom-7.1 {the judge picks the least of two unequal margins, in both orders} -body {
    list [dict get [::odeladder::headroom::judge [list [row 15 120 mt1] [row 30 110 mt3]] $lo_ua $hi_ua] least device] \
         [dict get [::odeladder::headroom::judge [list [row 30 110 mt3] [row 15 120 mt1]] $lo_ua $hi_ua] least device]
} -result {mt3 mt3}

test headroom-7.2 {nothing inside the range, or a garbled or missing margin, is an error} -body {
    list [catch {::odeladder::headroom::judge [list [row 120 300]] $lo_ua $hi_ua} m1] \
         [string match "*no point inside*" $m1] \
         [catch {::odeladder::headroom::judge [list [row 15 nan]] $lo_ua $hi_ua} m2] \
         [string match "*not a number*" $m2] \
         [catch {::odeladder::headroom::judge [list [row 15 {}] [row 30 300]] $lo_ua $hi_ua} m3] \
         [string match "*not a number*" $m3]
} -result {1 1 1 1 1 1}

test headroom-7.3 {the least row at one bias point picks the smaller of two unequal margins, in both orders} -body {
    set low [row 15 120 mt1]
    set high [row 15 130 mt3]
    list [dict get [::odeladder::headroom::least_at [list $low $high [row 30 50]] 15] device] \
         [dict get [::odeladder::headroom::least_at [list $high [row 30 50] $low] 15] device] \
         [catch {::odeladder::headroom::least_at [list $low] 30} m] $m
} -result {mt1 mt1 1 {headroom: no row at IB1 = 30 uA}}

test headroom-8 {a missing limits or bias tree file fails the command before any run} -body {
    set out [file join $runs cli]
    lassign [odeladder headroom --limits /nonexistent/limits.toml --runs $out] s1 m1
    lassign [odeladder headroom --tree /nonexistent/tree.tcl --runs $out] s2 m2
    list $s1 [string match "*headroom: /nonexistent/limits.toml: no such file*" $m1] \
         $s2 [string match "*headroom: /nonexistent/tree.tcl: no such file*" $m2] [file exists $out]
} -result {1 1 1 1 0}

# The case: every tune point keeps the limit at the corners that bound it
foreach tag {ss_cold ss_hot ff_cold} {
    test headroom-$tag "every device keeps 100 mV at $tag over the tune points (IB1 = $lo_ua to $hi_ua uA) and nine signal points" -body {
        set rows [dict get [bounding] $tag]
        set verdict [::odeladder::headroom::judge $rows $lo_ua $hi_ua]
        set below [dict get $verdict below]
        if {[llength $below]} {
            return "[llength $below] points below: [join [lmap row $below {::odeladder::headroom::describe $row}] {; }]"
        }
        list [llength $rows] ok
    } -result {117 ok}
}

file delete -force $runs
cleanupTests
