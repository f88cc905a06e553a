# Tests of the ports bench (benches/ports.sp) through the runner (tcl/odeladder/spice.tcl).
# The behavioural cell tests/cases/dvcccta_ideal.spice holds planted values (its comments give
# the hand calculation); variants of it are made by text substitution into the test's run
# folder, each substitution checked to hit exactly one line.
# Run from the project root: tclsh tests/ports.test   (needs ngspice)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set deck [file join $root benches ports.sp]
set ideal [file join $root tests cases dvcccta_ideal.spice]
# Every figure the bench must print.
set names {fp_vx_mhz fp_xz_mhz fp_zo_mhz gm_rx rx_ohm gm_gamma_us idd_ua
           alpha beta1 beta2 k ph_vx_deg ph_xz_deg ph_zo_deg}

# Planted values of the behavioural cell and the figures they give (hand calculation in the
# case file). Phases in degrees: -atan(5 MHz/fp).
proc phase_deg {fp_mhz} { expr {-atan(5.0 / $fp_mhz) * 180.0 / acos(-1)} }
set planted [dict create rx_ohm 1000 beta1 0.97 beta2 0.95 alpha 0.9 gm_gamma_us 1100 \
    gm_rx 1.1 fp_vx_mhz 200 fp_xz_mhz 300 fp_zo_mhz 400 k [expr {0.9 * 0.97 / 1.1}] \
    idd_ua 1000 ph_vx_deg [phase_deg 200] ph_xz_deg [phase_deg 300] ph_zo_deg [phase_deg 400]]

# Return an empty run folder for the test NAME under build/tests/ports.
proc folder {name} {
    set dir [file join $::root build tests ports $name]
    file delete -force $dir
    return $dir
}

# Return the text of the file PATH.
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Return the behavioural cell's text with each PATTERN -> REPLACEMENT of SUBS applied
# (regsub, line by line); fails unless each pattern matches exactly one line.
proc variant {subs} {
    set lines [split [slurp $::ideal] \n]
    foreach {pattern replacement} $subs {
        set hits [lsearch -all -regexp $lines $pattern]
        if {[llength $hits] != 1} {
            error "variant: '$pattern' matches [llength $hits] lines of the case, not one"
        }
        set i [lindex $hits 0]
        lset lines $i [regsub -- $pattern [lindex $lines $i] $replacement]
    }
    return [join $lines \n]
}

# Run the ports bench in the folder of test NAME on the cell text CELL (written there) and
# return its figures; the log is NAME/run.log.
proc ports {name cell} {
    set dir [folder $name]
    file mkdir [file join $dir cell]
    set path [file join $dir cell dvcccta.spice]
    set f [open $path w]
    puts $f $cell
    close $f
    set header [odeladder::spice::header -process {} -temp_c 27 -vdd_v 3.3 -include [list $path]]
    return [odeladder::spice::run_deck $::deck [file join $dir run] $header $::names]
}

# Return the list of "name: got G, want W" for each figure of WANT (a dict) that FIGURES
# misses by more than 1 % (phases: 0.05 degrees). Empty when all agree.
proc misfits {figures want} {
    set bad {}
    dict for {name w} $want {
        set g [dict get $figures $name]
        if {[string match ph_* $name]} {
            set ok [expr {abs($g - $w) <= 0.05}]
        } else {
            set ok [expr {abs($g - $w) <= 0.01 * abs($w)}]
        }
        if {!$ok} { lappend bad "$name: got $g, want $w" }
    }
    return $bad
}

# The planted cell: every figure within 1 % (phases within 0.05 degrees).
test ports-1.1 {behavioural cell: every figure reads its planted value} -body {
    misfits [ports ideal [slurp $ideal]] $planted
} -result {}

# A factor of two in Rx shows in rx_ohm and gm_rx, not in beta (|gx|*rx).
test ports-1.2 {Rx doubled reads rx_ohm 2000 and gm_rx 2.2} -body {
    set got [ports rx_doubled [variant {{^Rx xs x 1k$} {Rx xs x 2k}}]]
    misfits $got [dict create rx_ohm 2000 gm_rx 2.2 beta1 0.97 beta2 0.95 \
        k [expr {0.9 * 0.97 / 2.2}] gm_gamma_us 1100]
} -result {}

# y1 and y2 swapped at the cell's pins: the Y1 port now subtracts and the Y2 port adds, so
# both betas read negative, each with the other's value, and the subtractor gain changes sign.
test ports-1.3 {y1 and y2 swapped read beta1 -0.95, beta2 -0.97 and a negative k} -body {
    set got [ports y_swapped [variant {{^\.subckt dvcccta y1 y2 } {.subckt dvcccta y2 y1 }}]]
    misfits $got [dict create beta1 -0.95 beta2 -0.97 k [expr {-0.9 * 0.95 / 1.1}] \
        fp_vx_mhz 200]
} -result {}

# Y2 adds instead of subtracting (the X port's -1 on nb2 made 1): beta2 reads -0.95, the rest
# as planted.
test ports-1.4 {Y2 flipped reads beta2 -0.95} -body {
    set got [ports y2_flipped [variant {{^(Ex .* 0 1 1) -1$} {\1 1}}]]
    list [misfits $got [dict replace $planted beta2 -0.95]] [expr {[dict get $got beta2] < 0}]
} -result {{} 1}

# Z reversed (Iz flows into z): alpha reads -0.9 and the stage gain changes sign.
test ports-1.5 {Z reversed reads alpha -0.9 and a negative k} -body {
    set got [ports z_reversed [variant {{^Gz vss z } {Gz z vss }}]]
    misfits $got [dict create alpha -0.9 k [expr {-0.9 * 0.97 / 1.1}] beta1 0.97 beta2 0.95 \
        fp_xz_mhz 300]
} -result {}

# fp_vx_mhz is the lower of the two poles and ph_vx_deg the more negative phase: unequal poles
# in both orders, just below and just above the locked 50 MHz row, and a slow pole on one input
# alone.
test ports-2.1 {fp_vx: y1 pole 49 MHz, y2 pole 51 MHz reads 49, with the 49 MHz phase} -body {
    set got [ports vx_49_51 [variant {{^(Cb1 .*\*)200e6} {\149e6} {^(Cb2 .*\*)200e6} {\151e6}}]]
    list [misfits $got [dict create fp_vx_mhz 49 ph_vx_deg [phase_deg 49]]] \
        [expr {[dict get $got fp_vx_mhz] < 50}]
} -result {{} 1}
test ports-2.2 {fp_vx: y1 pole 51 MHz, y2 pole 49 MHz reads 49, with the 49 MHz phase} -body {
    set got [ports vx_51_49 [variant {{^(Cb1 .*\*)200e6} {\151e6} {^(Cb2 .*\*)200e6} {\149e6}}]]
    list [misfits $got [dict create fp_vx_mhz 49 ph_vx_deg [phase_deg 49]]] \
        [expr {[dict get $got fp_vx_mhz] < 50}]
} -result {{} 1}
test ports-2.3 {fp_vx: both poles 51 MHz read 51} -body {
    set got [ports vx_51_51 [variant {{^(Cb1 .*\*)200e6} {\151e6} {^(Cb2 .*\*)200e6} {\151e6}}]]
    list [misfits $got [dict create fp_vx_mhz 51 ph_vx_deg [phase_deg 51]]] \
        [expr {[dict get $got fp_vx_mhz] >= 50}]
} -result {{} 1}
test ports-2.10 {a 49 MHz pole on y2 alone reads fp_vx 49 and its phase, not y1's} -body {
    set got [ports vx_200_49 [variant {{^(Cb2 .*\*)200e6} {\149e6}}]]
    misfits $got [dict create fp_vx_mhz 49 ph_vx_deg [phase_deg 49]]
} -result {}
test ports-2.11 {a 49 MHz pole on y1 alone reads fp_vx 49 and its phase} -body {
    set got [ports vx_49_200 [variant {{^(Cb1 .*\*)200e6} {\149e6}}]]
    misfits $got [dict create fp_vx_mhz 49 ph_vx_deg [phase_deg 49]]
} -result {}

# The other two poles just below and just above 50 MHz.
test ports-2.4 {fp_xz planted at 49 MHz reads below 50} -body {
    set got [ports xz_49 [variant {{^(Ca .*\*)300e6} {\149e6}}]]
    list [misfits $got [dict create fp_xz_mhz 49 ph_xz_deg [phase_deg 49]]] \
        [expr {[dict get $got fp_xz_mhz] < 50}]
} -result {{} 1}
test ports-2.5 {fp_xz planted at 51 MHz reads 51} -body {
    set got [ports xz_51 [variant {{^(Ca .*\*)300e6} {\151e6}}]]
    list [misfits $got {fp_xz_mhz 51}] [expr {[dict get $got fp_xz_mhz] >= 50}]
} -result {{} 1}
test ports-2.6 {fp_zo planted at 49 MHz reads below 50} -body {
    set got [ports zo_49 [variant {{^(Cg .*\*)400e6} {\149e6}}]]
    list [misfits $got [dict create fp_zo_mhz 49 ph_zo_deg [phase_deg 49]]] \
        [expr {[dict get $got fp_zo_mhz] < 50}]
} -result {{} 1}
test ports-2.7 {fp_zo planted at 51 MHz reads 51} -body {
    set got [ports zo_51 [variant {{^(Cg .*\*)400e6} {\151e6}}]]
    list [misfits $got {fp_zo_mhz 51}] [expr {[dict get $got fp_zo_mhz] >= 50}]
} -result {{} 1}

# gm*Rx just outside the 0.95 .. 1.05 row (Rx = 1 kohm, gamma*gm 0.94 and 1.06 mS).
test ports-2.8 {gm_gamma 940 uS reads gm_rx 0.94} -body {
    set got [ports gm_094 [variant {{^(Go .* )1\.1m$} {\10.94m}}]]
    list [misfits $got {gm_gamma_us 940 gm_rx 0.94}] [expr {[dict get $got gm_rx] < 0.95}]
} -result {{} 1}
test ports-2.9 {gm_gamma 1060 uS reads gm_rx 1.06} -body {
    set got [ports gm_106 [variant {{^(Go .* )1\.1m$} {\11.06m}}]]
    list [misfits $got {gm_gamma_us 1060 gm_rx 1.06}] [expr {[dict get $got gm_rx] > 1.05}]
} -result {{} 1}

# A transfer with no pole below 10 GHz prints the sweep end (a floor) and a note, never 0.
test ports-3.1 {no pole below the sweep end: fp_zo_mhz is the sweep end, with a note} -body {
    set got [ports zo_none [variant {{^Cg } {* Cg }}]]
    set log [slurp [file join $root build tests ports zo_none run run.log]]
    list [dict get $got fp_zo_mhz] [regexp {note: tzo stays within 3 dB to the sweep end} $log]
} -result {1.0000000000e+04 1}

# Cases that must fail: a dead transconductor (no transfer to measure), a missing cell file,
# and a garbled cell (a pin short).
test ports-4.1 {a dead transconductor fails the run, not a zero} -body {
    ports gm_dead [variant {{^(Go .* )1\.1m$} {\10}}]
} -returnCodes error -match glob -result {spice: *ngspice error: *}
test ports-4.2 {a missing cell file fails} -body {
    set header [odeladder::spice::header -process {} -include [list [file join $root tests cases nosuch.spice]]]
    odeladder::spice::run_deck $deck [folder missing_cell] $header $names
} -returnCodes error -match glob -result {spice: header: include */nosuch.spice: no such file}
test ports-4.3 {a cell with a pin left out fails} -body {
    ports pin_short [variant {{^\.subckt dvcccta y1 y2 vcm } {.subckt dvcccta y1 y2 }}]
} -returnCodes error -match glob -result {spice: *}
test ports-4.4 {a variant whose pattern hits no line is refused} -body {
    variant {{^Rq nothing} {x}}
} -returnCodes error -result {variant: '^Rq nothing' matches 0 lines of the case, not one}

cleanupTests
