# Tests of the capacitor equations (tcl/odeladder/caps.tcl): the hand-calculated figures of both
# papers, each wave equivalent against a direct two-port calculation, and the caps command.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

# Relative difference of A from B
proc off {a b} { expr {abs($a - $b) / abs($b)} }

# Capacitor (pF) of element NAME by METHOD in the rows of caps::table
proc pick {rows name method} {
    foreach row $rows {
        if {[dict get $row name] eq $name && [dict get $row method] eq $method} {
            return [expr {[dict get $row c_f] * 1e12}]
        }
    }
    error "no row $name $method"
}

# The specification's prototype at CUTOFF_MHZ (wave_lp4's own file for 5 MHz)
proc ladder {cutoff_mhz} {
    set p [::odeladder::prototype::read designs/wave_lp4.tcl]
    dict set p cutoff_mhz $cutoff_mhz
    return $p
}

# Run bin/odeladder with ARGS; return {STATUS STDOUT STDERR}
proc tool {args} {
    set out [file join [temporaryDirectory] caps-[pid].out]
    set err [file join [temporaryDirectory] caps-[pid].err]
    set code [catch {exec [info nameofexecutable] bin/odeladder {*}$args >$out 2>$err} message options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "bin/odeladder did not run: $message" }
        set status [lindex $ec 2]
    }
    set result [list $status [viewFile $out] [viewFile $err]]
    file delete $out $err
    return $result
}

# Acceptance: hand calculations

test caps-1.1 {operational simulation at 627 uS, 5 MHz: 15.28 pF and 36.9 pF within 0.1 %} -body {
    set rows [::odeladder::caps::table [ladder 5] 627e-6]
    list [expr {[off [pick $rows L1 operational] 15.28] < 1e-3}] \
        [expr {[off [pick $rows C1 operational] 36.9] < 1e-3}] \
        [expr {[off [pick $rows L2 operational] 36.9] < 1e-3}] \
        [expr {[off [pick $rows C2 operational] 15.28] < 1e-3}]
} -result {1 1 1 1}

test caps-1.2 {wave method at 627 uS, 5 MHz: 7.64 pF and 18.45 pF within 0.1 %} -body {
    set rows [::odeladder::caps::table [ladder 5] 627e-6]
    list [expr {[off [pick $rows L1 wave] 7.64] < 1e-3}] \
        [expr {[off [pick $rows C1 wave] 18.45] < 1e-3}] \
        [expr {[off [pick $rows L2 wave] 18.45] < 1e-3}] \
        [expr {[off [pick $rows C2 wave] 7.64] < 1e-3}]
} -result {1 1 1 1}

test caps-1.3 {wave method at 10 MHz: the ratio of the paper's 10.161 pF to 4.2075 pF within 0.1 %} -body {
    set rows [::odeladder::caps::table [ladder 10] 627e-6]
    set ratio [expr {[pick $rows L2 wave] / [pick $rows L1 wave]}]
    list [expr {[off $ratio [expr {10.161 / 4.2075}]] < 1e-3}] [format %.4f $ratio]
} -result {1 2.4151}

test caps-1.4 {a factor of 2 on either method is outside the 0.1 % of the hand figures} -body {
    set rows [::odeladder::caps::table [ladder 5] 627e-6]
    list [expr {[off [expr {2 * [pick $rows L1 wave]}] 15.28] < 1e-3}] \
        [expr {[off [pick $rows L1 wave] 15.28] < 1e-3}] \
        [expr {[off [expr {[pick $rows L1 operational] / 2}] 15.28] < 1e-3}]
} -result {1 0 0}

test caps-1.5 {the wave capacitor is half the operational one for L and C, twice for series C and shunt L} -body {
    set bad {}
    foreach {arm kind ratio} {series L 0.5 shunt C 0.5 series C 2 shunt L 2} {
        set wave [::odeladder::caps::wave_tau_s $arm $kind 1.3 5e6]
        set operational [::odeladder::caps::operational_tau_s 1.3 5e6]
        if {[off [expr {$wave / $operational}] $ratio] > 1e-12} { lappend bad "$arm $kind" }
    }
    set bad
} -result {}

test caps-1.6 {time constant and capacitor by hand: 0.7654 / (2 pi 5 MHz) = 24.363 ns, times 627 uS} -body {
    set tau [::odeladder::caps::operational_tau_s 0.7654 5e6]
    list [format %.3f [expr {$tau * 1e9}]] \
        [format %.4f [expr {[::odeladder::caps::capacitor_f $tau 627e-6] * 1e12}]]
} -result {24.363 15.2759}

test caps-1.7 {equal terminations other than 1: L scales by 1/R and C by R, so the capacitors are the same} -body {
    set plain [::odeladder::caps::table [::odeladder::prototype::read designs/wave_lp4.tcl] 627e-6]
    set scaled [::odeladder::caps::table [::odeladder::prototype::read tests/cases/prototype_scaled.tcl] 627e-6]
    set bad {}
    foreach a $plain b $scaled {
        if {[off [dict get $b c_f] [dict get $a c_f]] > 1e-12} { lappend bad [dict get $a name] }
    }
    set bad
} -result {}

# Second calculation: each wave equivalent against the element as a two-port

# Complex numbers as {re im}
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cscale {k a} { list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}] }
proc cdist {a b} { expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])} }

# Reflected waves {B1 B2} of the element, found by circuit analysis at F_HZ: the port DRIVEN (1 or
# 2) is fed by a 1 V source behind R, the other is loaded by R, so the incident waves are 1 and 0
# (A = V + I R, I into the port). The element is e normalised, R = 1/gm, w0 = 2 pi fc.
proc two_port {arm kind e gm_s cutoff_hz f_hz driven} {
    set r [expr {1.0 / $gm_s}]
    set w0 [expr {2 * acos(-1) * $cutoff_hz}]
    set w [expr {2 * acos(-1) * $f_hz}]
    # Impedance (series) or admittance (shunt) of the element
    if {$kind eq "L"} {
        set henry [expr {$e * $r / $w0}]
        set reactance [list 0.0 [expr {$w * $henry}]]
        set element [expr {$arm eq "series" ? $reactance : [c/ {1.0 0.0} $reactance]}]
    } else {
        set farad [expr {$e / ($r * $w0)}]
        set susceptance [list 0.0 [expr {$w * $farad}]]
        set element [expr {$arm eq "shunt" ? $susceptance : [c/ {1.0 0.0} $susceptance]}]
    }
    if {$arm eq "series"} {
        # One loop current from the driven port to the loaded one
        set current [c/ {1.0 0.0} [c+ [list [expr {2 * $r}] 0.0] $element]]
        set near [c+ {1.0 0.0} [cscale [expr {-2 * $r}] $current]]
        set far [cscale [expr {2 * $r}] $current]
    } else {
        # One node between the two port resistors
        set node [c/ {1.0 0.0} [c+ {2.0 0.0} [cscale $r $element]]]
        set near [c+ [cscale 2 $node] {-1.0 0.0}]
        set far [cscale 2 $node]
    }
    expr {$driven == 1 ? [list $near $far] : [list $far $near]}
}

# Reflected waves {B1 B2} by the wave equivalent of caps.tcl for incident waves A1 and A2
proc equivalent {arm kind e gm_s cutoff_hz f_hz a1 a2} {
    set eq [::odeladder::caps::equivalent $arm $kind]
    set tau [::odeladder::caps::wave_tau_s $arm $kind $e $cutoff_hz]
    set lossy [c/ {1.0 0.0} [list 1.0 [expr {2 * acos(-1) * $f_hz * $tau}]]]
    set x [c* $lossy [c+ $a1 [cscale [dict get $eq x_a2] $a2]]]
    set waves {}
    foreach name {b1 b2} {
        lassign [dict get $eq $name] k1 k2 kx
        lappend waves [c+ [c+ [cscale $k1 $a1] [cscale $k2 $a2]] [cscale $kx $x]]
    }
    return $waves
}

# Largest distance between the two calculations over both driven ports
proc mismatch {arm kind e gm_s cutoff_hz f_hz} {
    set worst 0.0
    foreach driven {1 2} a1 {{1.0 0.0} {0.0 0.0}} a2 {{0.0 0.0} {1.0 0.0}} {
        set direct [two_port $arm $kind $e $gm_s $cutoff_hz $f_hz $driven]
        set model [equivalent $arm $kind $e $gm_s $cutoff_hz $f_hz $a1 $a2]
        foreach d $direct m $model { set worst [expr {max($worst, [cdist $d $m])}] }
    }
    return $worst
}

test caps-2.1 {every wave equivalent matches the element's two-port at 3.7 MHz, both ports driven} -body {
    set bad {}
    foreach {arm kind e} {series L 0.7654 shunt C 1.8485 series C 0.9 shunt L 1.3} {
        set m [mismatch $arm $kind $e 627e-6 5e6 3.7e6]
        if {$m > 1e-9} { lappend bad "$arm $kind: $m" }
    }
    set bad
} -result {}

test caps-2.2 {the two-port check sees a factor of 2 in tau and swapped outputs} -body {
    set saved $::odeladder::caps::equivalents
    set found {}
    foreach {arm kind e} {series L 0.7654 shunt C 1.8485 series C 0.9 shunt L 1.3} {
        set key [list $arm $kind]
        set eq [dict get $saved $key]
        # tau doubled
        dict set ::odeladder::caps::equivalents $key tau_w0 [expr {2 * [dict get $eq tau_w0]}]
        lappend found [expr {[mismatch $arm $kind $e 627e-6 5e6 3.7e6] > 0.05}]
        set ::odeladder::caps::equivalents $saved
        # B1 and B2 swapped
        dict set ::odeladder::caps::equivalents $key b1 [dict get $eq b2]
        dict set ::odeladder::caps::equivalents $key b2 [dict get $eq b1]
        lappend found [expr {[mismatch $arm $kind $e 627e-6 5e6 3.7e6] > 0.05}]
        set ::odeladder::caps::equivalents $saved
        # X from the wrong combination of A1 and A2
        dict set ::odeladder::caps::equivalents $key x_a2 [expr {-[dict get $eq x_a2]}]
        lappend found [expr {[mismatch $arm $kind $e 627e-6 5e6 3.7e6] > 0.05}]
        set ::odeladder::caps::equivalents $saved
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test caps-2.3 {series L by hand at f = fc, e = 1: S21 = 1 / (1 + j/2), S11 = 1 - S21} -body {
    lassign [two_port series L 1.0 1e-3 5e6 5e6 1] s11 s21
    list [format %.4f [lindex $s21 0]] [format %.4f [lindex $s21 1]] \
        [format %.4f [lindex $s11 0]] [format %.4f [lindex $s11 1]]
} -result {0.8000 -0.4000 0.2000 0.4000}

# Errors

test caps-3.1 {an arm or kind without a wave equivalent is refused, naming the known ones} -body {
    list [catch {::odeladder::caps::equivalent series R} m] $m
} -result {1 {caps: no wave equivalent for 'series R' (known: series L, shunt C, series C, shunt L)}}

test caps-3.2 {a gm of zero, below zero or not a number is refused; a tiny gm is taken} -body {
    set p [ladder 5]
    list [catch {::odeladder::caps::table $p 0} m1] $m1 [catch {::odeladder::caps::table $p -1e-3}] \
        [catch {::odeladder::caps::table $p abc}] [catch {::odeladder::caps::table $p 1e-12}]
} -result {1 {caps: gm '0' S is not a positive number} 1 1 0}

# The caps command

test caps-4.1 {caps prints the wave_lp4 table: both methods for each element, tau in ns, C in pF} -body {
    lassign [tool caps designs/wave_lp4.tcl --gm-us 627] status out err
    list $status $err [lindex [split $out \n] 0] [lsearch -all -inline [split $out \n] {| L1 *}] \
        [lsearch -all -inline [split $out \n] {| C1 *}]
} -result {0 {} {designs/wave_lp4.tcl: butterworth, 4 elements, fc = 5 MHz, gm = 627 uS (port resistance 1594.9 ohm)} {{| L1 (series L) | 0.7654 | wave | 12.182 | 7.638 |} {| L1 (series L) | 0.7654 | operational | 24.363 | 15.276 |}} {{| C1 (shunt C) | 1.8485 | wave | 29.420 | 18.446 |} {| C1 (shunt C) | 1.8485 | operational | 58.840 | 36.892 |}}}

test caps-4.2 {caps without the prototype, without --gm-us or with a gm that is not positive: usage, exit 2, nothing on stdout} -body {
    set result {}
    foreach args {{--gm-us 627} {designs/wave_lp4.tcl} {designs/wave_lp4.tcl --gm-us 0}
                  {designs/wave_lp4.tcl --gm-us -627} {designs/wave_lp4.tcl --gm-us 6x27}
                  {designs/wave_lp4.tcl --gm-us 0627} {designs/wave_lp4.tcl --gm 627}} {
        lassign [tool caps {*}$args] status out err
        lappend result [list $status $out [string match "odeladder caps: *usage: bin/odeladder caps PROTOTYPE --gm-us G*" $err]]
    }
    set result
} -result {{2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}}

test caps-4.3 {caps on a refused prototype: exit 1, the reader's message, nothing on stdout} -body {
    lassign [tool caps tests/cases/prototype_zero_value.tcl --gm-us 627] status out err
    list $status $out $err
} -match glob -result {1 {} {odeladder caps: prototype: tests/cases/prototype_zero_value.tcl: line * is not a positive number}}

cleanupTests
