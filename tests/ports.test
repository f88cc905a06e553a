# Tests of the ports bench (benches/ports.sp) through the runner (tcl/odeladder/spice.tcl).
# The behavioural cell tests/cases/dvcccta_ideal.spice holds planted values (its comments give
# the hand calculation); variants of it are made by text substitution into the test's run
# folder, each substitution checked to hit exactly one line. The last test runs the transistor
# cell at tt with the kit's models.
# Run from the project root: tclsh tests/ports.test   (needs ngspice; the last test, the kit)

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

# y1 and y2 swapped inside the cell: beta1/beta2 read 0.95/0.97 (the other order of the
# nominal 0.97/0.95), and the subtractor gain changes sign.
test ports-1.3 {y1 and y2 swapped read beta1 0.95, beta2 0.97 and a negative k} -body {
    set got [ports y_swapped [variant {{^\.subckt dvcccta y1 y2 } {.subckt dvcccta y2 y1 }}]]
    misfits $got [dict create beta1 0.95 beta2 0.97 k [expr {-0.9 * 0.95 / 1.1}] \
        fp_vx_mhz 200]
} -result {}

# fp_vx_mhz is the lower of the two poles: unequal poles in both orders, just below and just
# above the locked 50 MHz row.
test ports-2.1 {fp_vx: y1 pole 49 MHz, y2 pole 51 MHz reads 49} -body {
    set got [ports vx_49_51 [variant {{^(Cb1 .*\*)200e6} {\149e6} {^(Cb2 .*\*)200e6} {\151e6}}]]
    list [misfits $got {fp_vx_mhz 49}] [expr {[dict get $got fp_vx_mhz] < 50}]
} -result {{} 1}
test ports-2.2 {fp_vx: y1 pole 51 MHz, y2 pole 49 MHz reads 49} -body {
    set got [ports vx_51_49 [variant {{^(Cb1 .*\*)200e6} {\151e6} {^(Cb2 .*\*)200e6} {\149e6}}]]
    list [misfits $got {fp_vx_mhz 49}] [expr {[dict get $got fp_vx_mhz] < 50}]
} -result {{} 1}
test ports-2.3 {fp_vx: both poles 51 MHz read 51} -body {
    set got [ports vx_51_51 [variant {{^(Cb1 .*\*)200e6} {\151e6} {^(Cb2 .*\*)200e6} {\151e6}}]]
    list [misfits $got {fp_vx_mhz 51}] [expr {[dict get $got fp_vx_mhz] >= 50}]
} -result {{} 1}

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

# The transistor cell at tt with the kit's models: the bench runs and prints every figure as a
# finite number. Its values are signoff's to judge (signoff/dvcccta.limits.toml).
test ports-5.1 {transistor cell at tt: every figure printed} -body {
    set header [odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3 \
        -include [list [file join $root netlist dvcccta.spice]]]
    set got [odeladder::spice::run_deck $deck [folder tt] $header $names]
    lsort [dict keys $got]
} -result [lsort $names]

cleanupTests
