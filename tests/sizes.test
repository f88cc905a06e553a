# tests/sizes.test -- the sizes reader (tcl/odeladder/sizes.tcl): what it takes and what it refuses.
#     tclsh tests/sizes.test        (from the project root; tests/all.tcl runs it)
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

# Write TEXT to a fresh file in a temporary folder and return its path.
proc sizes_file {text} {
    set path [makeFile $text sizes_case_[incr ::n].tcl [temporaryDirectory]]
    return $path
}
set n 0

test sizes-1 {the project's sizes file reads, every value a positive number} -body {
    set s [::odeladder::sizes::read [file join $root sizes dvcccta.tcl]]
    list [dict get $s pair_units] [dict get $s nbias_w_um] [expr {[dict size $s] >= 14}]
} -result {6 20 1}

test sizes-2 {a value just above zero is taken; zero and a negative value are refused} -body {
    set ok [dict get [::odeladder::sizes::read [sizes_file "size a_um 1e-9"]] a_um]
    set p0 [sizes_file "size a_um 0"]
    set pn [sizes_file "size a_um -1"]
    list $ok [catch {::odeladder::sizes::read $p0} m0] [string match "sizes: $p0: a_um = '0' is not a positive number" $m0] \
        [catch {::odeladder::sizes::read $pn} mn] [string match "*a_um = '-1'*" $mn]
} -result {1e-9 1 1 1 1}

test sizes-3 {a name given twice is refused, naming it} -body {
    set p [sizes_file "size a_um 1\nsize a_um 2"]
    list [catch {::odeladder::sizes::read $p} m] $m
} -match glob -result {1 {sizes: *: a_um is given twice}}

test sizes-4 {a sizes file cannot run other commands (safe interpreter)} -body {
    set p [sizes_file "size a_um 1\nexec touch [file join [temporaryDirectory] ran]"]
    list [catch {::odeladder::sizes::read $p} m] [string match "sizes: $p: *" $m] \
        [file exists [file join [temporaryDirectory] ran]]
} -result {1 1 0}

test sizes-5 {a missing file is refused, naming it} -body {
    list [catch {::odeladder::sizes::read /nonexistent/sizes.tcl} m] $m
} -result {1 {sizes: /nonexistent/sizes.tcl: no such file}}

test sizes-6 {require: a missing name and a fractional count are refused, naming file and value} -body {
    set s [dict create a_units 2.5]
    list [catch {::odeladder::sizes::require $s f.tcl b_um} m1] $m1 \
        [catch {::odeladder::sizes::require $s f.tcl a_units integer} m2] $m2
} -result {1 {sizes: f.tcl: b_um is missing} 1 {sizes: f.tcl: a_units = '2.5' is not a whole number}}

test sizes-7 {a line with no value or two values is refused} -body {
    set p1 [sizes_file "size a_um"]
    set p2 [sizes_file "size a_um 1 2"]
    list [catch {::odeladder::sizes::read $p1} m1] [string match "*a line takes a name and one value*" $m1] \
        [catch {::odeladder::sizes::read $p2} m2] [string match "*a line takes a name and one value*" $m2]
} -result {1 1 1 1}

cleanupTests
