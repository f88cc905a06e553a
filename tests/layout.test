# tests/layout.test -- the dvcccta layout generator (layout/dvcccta.tcl, layout/floorplan.tcl).
# Run from the project root: tclsh tests/layout.test
# Magic runs as a subprocess, each run in its own fresh output folder under a temporary folder.

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder
source [file join $root layout floorplan.tcl]

# The kit where the Makefile looks for it when the environment names none
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
testConstraint magic [expr {[auto_execok magic] ne "" && [file isfile $rcfile]}]

set tmproot [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    odeladder-layout-test-[pid]]
file delete -force $tmproot
file mkdir $tmproot
set runs 0

# Run the generator on SIZES into a fresh folder; returns {exit-code output folder}.
# STALE lists view names to leave in the folder first, as an old run would.
proc run_magic {sizes {stale {}}} {
    global rcfile tmproot runs env
    set out [file join $tmproot run[incr runs]]
    file mkdir $out
    foreach f $stale { close [open [file join $out $f] w] }
    set env(ODELADDER_SIZES) $sizes
    set env(ODELADDER_BUILD) $out
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile layout/dvcccta.tcl \
        << "" 2>@1} output opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    unset env(ODELADDER_SIZES) env(ODELADDER_BUILD)
    return [list $code $output $out]
}

# The views left in FOLDER, sorted.
proc views {folder} {
    lsort [glob -nocomplain -tails -directory $folder dvcccta.gds dvcccta.mag]
}

# The floorplan of the good sizes, for the checks below.
set good sizes/dvcccta.tcl
set table [::odeladder::dvcccta::devices [::odeladder::sizes::read $good] $good]
set rows [::odeladder::layout::rows $table]

test floorplan-1 {each input pair is A B B A repeated, common-centroid, with a dummy at each end} -body {
    # The pattern for n units a side (the device table's count of A): A B B A A B B A ..., 2*n
    # units in all. The Y and X pairs have pair_units a side, the O pair twice that.
    foreach dev $table { dict set units [dict get $dev name] [dict get $dev units] }
    set bad {}
    set seen 0
    foreach r $rows {
        set names {}
        foreach u [dict get $r units] { lappend names [expr {[dict get $u dev] eq "" ? "D" : [dict get $u dev]}] }
        foreach {a b} {my1 my2 mx1 mx2 mo1 mo2} {
            set i [lsearch $names $a]
            if {$i < 0} continue
            incr seen
            set n [dict get $units $a]
            set segment [lrange $names [expr {$i - 1}] [expr {$i + 2 * $n}]]
            set want D
            for {set k 0} {$k < 2 * $n} {incr k} { lappend want [expr {$k % 4 in {0 3} ? $a : $b}] }
            lappend want D
            if {$segment ne $want} { lappend bad "$a/$b: $segment" }
            # Common centroid: the mean place of A equals the mean place of B.
            set sa 0; set sb 0
            foreach k [lsearch -all $segment $a] { incr sa $k }
            foreach k [lsearch -all $segment $b] { incr sb $k }
            if {$sa != $sb} { lappend bad "$a/$b: centroids $sa/$n and $sb/$n differ" }
        }
    }
    list $seen $bad
} -result {3 {}}

test floorplan-2 {every row starts and ends with a dummy tied to its rail} -body {
    set bad {}
    foreach r $rows {
        set rail [expr {[dict get $r kind] eq "nfet" ? "vss" : "vdd"}]
        foreach u [list [lindex [dict get $r units] 0] [lindex [dict get $r units] end]] {
            if {$u ne [dict create dev "" d $rail g $rail s $rail]} { lappend bad $u }
        }
    }
    set bad
} -result {}

test floorplan-3 {mirror devices are interleaved unit by unit} -body {
    set names {}
    foreach r $rows { foreach u [dict get $r units] { lappend names [dict get $u dev] } }
    set i [lsearch $names mp1]
    lrange $names $i [expr {$i + 5}]
} -result {mp1 mp1x mp1z mp1z mp1x mp1}

test layout-1 {good sizes build dvcccta.gds and .mag with one cell use per unit; only the box is printed} -constraints magic -body {
    lassign [run_magic $good] code output out
    set units 0
    foreach r $rows { incr units [llength [dict get $r units]] }
    set f [open [file join $out dvcccta.mag]]
    set uses [regexp -all -line {^use sky130_fd_pr__} [read $f]]
    close $f
    list $code [views $out] [regexp -line {^layout: dvcccta box [0-9.]+ x [0-9.]+ um} $output] \
        [regexp -line {^\w+\.\w+ = } $output] [expr {$uses == $units}]
} -result {0 {dvcccta.gds dvcccta.mag} 1 0 1}

test layout-2 {a missing sizes file: exit 1, names the file, leaves no view (even an old one)} -constraints magic -body {
    set missing tests/cases/no_such_sizes.tcl
    lassign [run_magic $missing {dvcccta.gds dvcccta.mag}] code output out
    list $code [string match "*layout: sizes: $missing: no such file*" $output] [views $out]
} -result {1 1 {}}

test layout-3 {a garbled value: exit 1, names the file and the value, leaves no view} -constraints magic -body {
    set bad tests/cases/sizes_garbled.tcl
    lassign [run_magic $bad] code output out
    list $code [string match "*sizes: $bad: line 13: pair_units = 'four' is not a plain decimal number*" $output] \
        [views $out]
} -result {1 1 {}}

test layout-4 {a missing value: exit 1, names the file and the value, leaves no view} -constraints magic -body {
    set bad tests/cases/sizes_missing.tcl
    lassign [run_magic $bad] code output out
    list $code [string match "*sizes: $bad: tail_units is missing*" $output] [views $out]
} -result {1 1 {}}

file delete -force $tmproot
cleanupTests
