# Tests of the wave_lp4 benches (benches/ac.sp and benches/op.sp) through the runner, on three
# stand-ins for the filter: a passive LC ladder (tests/cases/wave_passive.spice), the emitted
# cascade on behavioural cells (tests/cases/wave_behavioural.spice) and the same cascade with
# gm*Rx planted at 0.71. The case files give the hand figures.
# Run from the project root: tclsh tests/wave_benches.test   (needs ngspice)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set netlist [file join $root netlist wave_lp4.spice]
set design [file join $root designs wave_lp4.tcl]
set caps_sizes [file join $root sizes wave_lp4.tcl]
set unit_sizes [file join $root sizes mim_unit.tcl]
set passive [file join $root tests cases wave_passive.spice]
set behavioural [file join $root tests cases wave_behavioural.spice]
set work [file join $root build tests wave_benches-[pid]]
file delete -force $work
source [file join $root tests wave_helpers.tcl]
set ac_deck [bench ac]
set op_deck [bench op]

set ac_names {decays settle_vout_mv settle_ring_mv gain_db fc_mhz atten_4fc_db peak_db}
set void_names {decays settle_vout_mv settle_ring_mv fc_mhz atten_4fc_db}
set op_names {decays idd_ma vos_mv}

# Run DECK on the passive ladder with the substitutions SUBS.
proc passive {name deck names {subs {}}} {
    set path [spit [file join $::work $name case wave_passive.spice] [variant $::passive $subs]]
    return [run $name $deck [list $path] $names]
}

# Return the ac bench with its settle guard taken out (decays set to 1), written for test NAME.
proc ac_alone {name} {
    set lines [split [slurp $::ac_deck] \n]
    set from [lsearch -all -regexp $lines {^\* settle guard:}]
    set to [lsearch -all -exact $lines {set guard_plot = $curplot}]
    if {[llength $from] != 1 || [llength $to] != 1 || [lindex $from 0] > [lindex $to 0]} {
        error "ac_alone: $::ac_deck has no single settle guard to take out"
    }
    set lines [lreplace $lines [lindex $from 0] [lindex $to 0] {let decays = 1}]
    if {[lsearch -regexp $lines {^\s*tran\M}] >= 0} {
        error "ac_alone: $::ac_deck runs a transient outside its settle guard"
    }
    return [spit [file join $::work $name ac_alone.sp] [join $lines \n]]
}

# Return the fc tolerance of the behavioural network as a fraction: the largest error
# N*unit/(gm*tau) - 1 of the four capacitors, plus 0.2 %. Fails when an element has no unit
# count or one that is not within a unit of gm*tau/unit.
proc fc_bound {} {
    set sizes [sizing]
    set gm_s [expr {[dict get $sizes gm_gamma_us] * 1e-6}]
    set unit_f [expr {[dict get $sizes mim_unit_ff] * 1e-15}]
    set counts [dict create]
    foreach line [block] {
        if {[regexp -nocase {^\s*xxc_(\w+)\s.*\sm=(\d+)\s*$} $line -> element count]} {
            dict set counts [string tolower $element] $count
        }
    }
    set worst 0
    foreach row [odeladder::caps::table [odeladder::prototype::read $::design] $gm_s] {
        if {[dict get $row method] ne "wave"} { continue }
        set element [string tolower [dict get $row name]]
        if {![dict exists $counts $element]} { error "fc_bound: no unit count for $element" }
        set count [dict get $counts $element]
        set units [expr {[dict get $row c_f] / $unit_f}]
        if {abs($count - $units) > 1} {
            error "fc_bound: $element has $count units where gm*tau takes [format %.2f $units]"
        }
        set worst [expr {max($worst, abs($count / $units - 1))}]
    }
    return [expr {$worst + 0.002}]
}

# Passive ladder. The 2 ohm of the vcm line shifts every figure by at most a third of its
# tolerance (see the case file).
test wb-1.1 {passive ladder: decays, -6.02 dB, 5.00 MHz, 48.16 dB at 4 fc} -body {
    set got [passive passive_5mhz $ac_deck $ac_names]
    misfits $got {decays {1 0} gain_db {-6.0206 0.03} fc_mhz {5.00 0.025}
        atten_4fc_db {48.16 0.2} peak_db {0 0.01} settle_vout_mv {0.19 0.02}
        settle_ring_mv {0.25 0.025}}
} -result {}

# The guard on either side of its 1 mV limit: the ladder at a lower cut-off has not settled by
# 350 ns, once with vout well outside and once with only l1_b2 outside.
test wb-1.2 {passive ladder at 1.5 MHz: vout still rising, decays = 0, no cut-off} -body {
    set got [passive passive_1.5mhz $ac_deck $void_names {{fc_hz=5e6} {fc_hz=1.5e6}}]
    misfits $got {decays {0 0} fc_mhz {0 0} atten_4fc_db {0 0} settle_vout_mv {4.12 0.4}
        settle_ring_mv {1.67 0.17}}
} -result {}
test wb-1.3 {passive ladder at 0.5 MHz: vout within 1 mV, l1_b2 not, decays = 0} -body {
    set got [passive passive_0.5mhz $ac_deck $void_names {{fc_hz=5e6} {fc_hz=0.5e6}}]
    misfits $got {decays {0 0} fc_mhz {0 0} atten_4fc_db {0 0} settle_vout_mv {0.66 0.07}
        settle_ring_mv {3.00 0.3}}
} -result {}

# Without l1_b2 the guard has no ring to probe. ngspice alone would go on and print
# decays = 0 and fc_mhz = 0, so the run must fail on its error lines.
test wb-1.4 {a network without the ring net fails the run, not decays = 0} -body {
    passive no_ring $ac_deck $void_names {{^L1 l1_a l1_b2 } {L1 l1_a l1_c1 }
        {^C1 l1_b2 } {C1 l1_c1 } {^L2 l1_b2 } {L2 l1_c1 }}
} -returnCodes error -match glob -result {spice: *ngspice error: *x1.l1_b2*}

# Behavioural network at gm*Rx = 1
test wb-2.1 {the netlist's wave_lp4 block is the cascade of designs/wave_lp4.tcl} -body {
    set lines [block]
    set problems {}
    if {[lindex $lines 0] ne ".subckt wave_lp4 vin vout vcm iref vdd vss"} {
        lappend problems "first line: [lindex $lines 0]"
    }
    set cells {}
    set caps {}
    set bias {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*]*} [lindex $words 0]]} { continue }
        switch -glob -nocase -- [lindex $words end],[lindex $words 0] {
            dvcccta,x* { lappend cells [lrange $words 0 6] }
            bias_tree,x* { lappend bias [lrange $words 1 end-1] }
            default {
                if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
                    lappend caps [lrange $words 0 6]
                } else {
                    lappend problems "line not of the cascade: $line"
                }
            }
        }
    }
    set want_cells {}
    set want_caps {}
    foreach cell [odeladder::wave::cascade [odeladder::prototype::read $design]] {
        dict with cell {
            lappend want_cells [list $name $y1 $y2 vcm vcm $z $z]
            if {$cd} {
                lappend want_caps [list Xxc_[string tolower $element] $z vss \
                    sky130_fd_pr__cap_mim_m3_1 W=10 L=10]
            }
        }
    }
    if {$cells ne $want_cells} { lappend problems "cells: $cells" }
    set drawn [lmap cap $caps {lrange $cap 0 5}]
    if {$drawn ne $want_caps} { lappend problems "capacitors: $caps" }
    foreach cap $caps {
        if {![regexp {^m=[1-9][0-9]*$} [lindex $cap 6]]} { lappend problems "count: $cap" }
    }
    set pins {iref}
    foreach bank {ib1 ib2} {
        for {set i 1} {$i <= 16} {incr i} { lappend pins ${bank}_$i }
    }
    lappend pins vdd vss
    if {$bias ne [list $pins]} { lappend problems "bias tree: $bias" }
    set problems
} -result {}
test wb-2.2 {behavioural network: decays, 0 dB, 5.00 MHz within the rounding, 48.40 dB} -body {
    set got [behavioural ideal_ac $ac_deck $ac_names 1]
    set bound [fc_bound]
    misfits $got [dict create decays {1 0} gain_db {0 0.05} fc_mhz [list 5.00 [expr {5.00 * $bound}]] \
        atten_4fc_db {48.40 0.3} peak_db {0 0.05} settle_vout_mv {0.39 0.2}]
} -result {}
test wb-2.3 {behavioural network: op bench reads idd 1.615 mA and no offset} -body {
    set got [behavioural ideal_op $op_deck $op_names 1]
    misfits $got {decays {1 0} idd_ma {1.615 0.016} vos_mv {0 0.01}}
} -result {}

# Planted gm*Rx = 0.71 (IB2 halved): the network oscillates, and only the guard says so
test wb-3.1 {gm*Rx 0.71: decays = 0, fc_mhz = 0, atten_4fc_db = 0, a bounded swing} -body {
    set got [behavioural planted_ac $ac_deck $void_names 0.71]
    set log [slurp [file join $work planted_ac run run.log]]
    list [misfits $got {decays {0 0} fc_mhz {0 0} atten_4fc_db {0 0} settle_vout_mv {1000 900}
        settle_ring_mv {1000 999}}] [dict exists [odeladder::spice::parse $log] gain_db]
} -result {{} 0}
test wb-3.2 {gm*Rx 0.71: the ac bench's AC alone reads 4.59 MHz and 45.7 dB} -body {
    set deck [ac_alone planted_ac_alone]
    set names {gain_db fc_mhz atten_4fc_db peak_db}
    set planted [behavioural planted_ac_alone $deck $names 0.71]
    set ideal [behavioural ideal_ac_alone $deck $names 1]
    list [misfits $planted {gain_db {6.49 0.15} fc_mhz {4.59 0.12} atten_4fc_db {45.7 1.0}
        peak_db {0.76 0.15}}] \
        [misfits $ideal {gain_db {0 0.05} fc_mhz {5.00 0.05} atten_4fc_db {48.40 0.3}}]
} -result {{} {}}
test wb-3.3 {gm*Rx 0.71: the op bench's run fails on the void measure} -body {
    behavioural planted_op $op_deck $op_names 0.71
} -returnCodes error -match glob -result {spice: *ngspice error: *guard_void*}

cleanupTests
