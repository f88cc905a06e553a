# tests/headroom.test -- the saturation-margin check (tcl/odeladder/headroom.tcl) and the cell's
# headroom over its bias range (second review, case 2).
#     tclsh tests/headroom.test     (from the project root; tests/all.tcl runs it)
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set sizes sizes/dvcccta.tcl
set table [::odeladder::dvcccta::devices [::odeladder::sizes::read $sizes] $sizes]
set runs [file join [temporaryDirectory] headroom-runs-[pid]]
set n 0
# Run one operating point of the committed netlist in a folder of its own.
proc point {process temp_c vdd_v ib1_ua} {
    ::odeladder::headroom::run netlist/dvcccta.spice $::table $process $temp_c $vdd_v $ib1_ua 0.1 \
        [file join $::runs p[incr ::n]]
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

test headroom-4 {a missing netlist fails the run} -body {
    list [catch {::odeladder::headroom::run /nonexistent/cell.spice $table tt 27 3.3 15 0.1 \
        [file join $runs missing]} m] [string match "spice: *no such file*" $m]
} -result {1 1}

test headroom-5 {second route: VDS of the O tail and of the PMOS diode equal their node voltages (tt, nominal)} -body {
    set f [point tt 27 3.3 15]
    # NMOS: VDS of mt3 is v(so); PMOS: the model reports |VDS|, which is vdd - v(n1).
    list [expr {abs([dict get $f vds_mt3_v] - [dict get $f so_v]) < 0.002}] \
         [expr {abs([dict get $f vds_mp1_v] + [dict get $f n1_minus_vdd_v]) < 0.002}] \
         [expr {[dict get $f so_v] > 0.3}]
} -result {1 1 1}

# The case itself: every device keeps 100 mV at both ends of the cell's 64:1 bias range
# (IB1 = 15/16 uA and 15*4 uA) at ss -40 C 3.0 V, ss 125 C 3.0 V and ff -40 C 3.6 V.
foreach {tag process temp_c vdd_v} {ss_cold ss -40 3.0 ss_hot ss 125 3.0 ff_cold ff -40 3.6} {
    foreach ib1_ua {0.9375 60} {
        test headroom-$tag-$ib1_ua "every device keeps 100 mV at $tag, IB1 = $ib1_ua uA, 200 mV differential" -body {
            set f [point $process $temp_c $vdd_v $ib1_ua]
            set worst [::odeladder::headroom::least $f]
            if {![::odeladder::headroom::meets $f]} { return "least margin [lindex $worst 1] mV at [lindex $worst 0]" }
            return ok
        } -result ok
    }
}

file delete -force $runs
cleanupTests
