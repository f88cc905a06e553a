# tests/sizes.test -- the sizes reader (tcl/odeladder/sizes.tcl): what it takes and what it refuses.
#     tclsh tests/sizes.test        (from the project root; tests/all.tcl runs it)
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set tmproot [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    odeladder-sizes-test-[pid]]
file delete -force $tmproot
file mkdir $tmproot
temporaryDirectory $tmproot

# Write TEXT to a fresh file in the temporary folder and return its path.
proc sizes_file {text} {
    set path [makeFile $text sizes_case_[incr ::n].tcl [temporaryDirectory]]
    return $path
}
set n 0

# Read PATH; return {1 message} on a refusal, {0 dict} otherwise.
proc try_read {path} {
    list [catch {::odeladder::sizes::read $path} result] $result
}

test sizes-1 {the project's sizes file reads, every value a positive number} -body {
    set s [::odeladder::sizes::read [file join $root sizes dvcccta.tcl]]
    list [dict get $s pair_units] [dict get $s nbias_w_um] [expr {[dict size $s] >= 14}]
} -result {6 15 1}

test sizes-2 {a value just above zero is taken; zero and a negative value are refused} -body {
    set ok [dict get [::odeladder::sizes::read [sizes_file "size a_um 1e-9"]] a_um]
    set p0 [sizes_file "size a_um 0"]
    set pn [sizes_file "size a_um -1"]
    list $ok [try_read $p0] [string match "sizes: $pn: line 1: a_um = '-1' is not a positive number: *" \
        [lindex [try_read $pn] 1]]
} -match glob -result {1e-9 {1 {sizes: *: line 1: a_um = '0' is not a positive number: size a_um 0}} 1}

test sizes-3 {a name given twice is refused, naming it and both lines} -body {
    set p [sizes_file "size a_um 1\nsize a_um 2"]
    string equal [try_read $p] [list 1 "sizes: $p: line 2: a_um is given twice (first on line 1): size a_um 2"]
} -result 1

test sizes-4 {a Tcl command is refused, naming file, line and text} -body {
    set p [sizes_file "size a_um 1\nset x 1"]
    string equal [try_read $p] [list 1 "sizes: $p: line 2: not a 'size NAME VALUE' line: set x 1"]
} -result 1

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
    list [try_read $p1] [try_read $p2]
} -match glob -result {{1 {sizes: *: line 1: a line takes a name and one value: size a_um}}\
    {1 {sizes: *: line 1: a line takes a name and one value: size a_um 1 2}}}

test sizes-8 {namespaced commands are refused, naming file, line and text} -body {
    set bad {}
    foreach command {{::tcl::string::length x} {::tcl::dict::create a b} {::oo::class create c}} {
        set p [sizes_file "# a comment\nsize a_um 1\n$command\nsize b_um 2"]
        set want [list 1 "sizes: $p: line 3: not a 'size NAME VALUE' line: $command"]
        if {[try_read $p] ne $want} { lappend bad [try_read $p] }
    }
    set bad
} -result {}

test sizes-9 {a bracketed command, a variable or a second command on a line is refused} -body {
    set bad {}
    foreach {line reason} {
        {size a_um [expr 1]}  {a line takes a name and one value}
        {size a_um [expr]}    {a_um = '[expr]' is not a plain decimal number}
        {size a_um $x}        {a_um = '$x' is not a plain decimal number}
        {size a_um 1; set x 2} {not a 'size NAME VALUE' line}
    } {
        set p [sizes_file $line]
        if {[try_read $p] ne [list 1 "sizes: $p: line 1: $reason: $line"]} { lappend bad [try_read $p] }
    }
    set bad
} -result {}

test sizes-10 {a value that is not plain decimal is refused} -body {
    set bad {}
    foreach value {0x10 0o10 010 1_000 Inf inf nan NaN {{1}} +1 .5 1. 1e 0b1 1,5} {
        set p [sizes_file "size a_um $value"]
        set want [list 1 "sizes: $p: line 1: a_um = '$value' is not a plain decimal number: size a_um $value"]
        if {[try_read $p] ne $want} { lappend bad $value [try_read $p] }
    }
    set bad
} -result {}

test sizes-11 {plain decimal forms are taken as written} -body {
    set p [sizes_file "size a_um 0.5\nsize b_um 12\nsize c_um 1.25e-3\nsize d_um 2E3\nsize e_um 1e+2"]
    ::odeladder::sizes::read $p
} -result {a_um 0.5 b_um 12 c_um 1.25e-3 d_um 2E3 e_um 1e+2}

test sizes-12 {the ceiling 1e6 is taken; just past it is refused} -body {
    set ok [::odeladder::sizes::read [sizes_file "size a_um 1e6\nsize b_um 1000000"]]
    set p1 [sizes_file "size a_um 1000000.001"]
    set p2 [sizes_file "size a_um 1e400"]
    list $ok [try_read $p1] [lindex [try_read $p2] 0]
} -match glob -result {{a_um 1e6 b_um 1000000}\
    {1 {sizes: *: line 1: a_um = '1000000.001' is above the ceiling 1e6: size a_um 1000000.001}} 1}

test sizes-13 {trailing comments, indented comments and blank lines are taken} -body {
    set p [sizes_file "  # indented\n\n   \nsize a_um       10   ;# width of one finger\nsize b_um 2;#tight\nsize c_um 3 ;# \[exec x\] \{"]
    ::odeladder::sizes::read $p
} -result {a_um 10 b_um 2 c_um 3}

test sizes-14 {a count of 0x10 is refused by read and by require, plain digits are taken} -body {
    set p [sizes_file "size a_units 0x10"]
    set bad {}
    foreach value {0x10 0o10 010 +4 { 4} {4 } 4.0 1e1 -4} {
        if {![catch {::odeladder::sizes::require [dict create a_units $value] f.tcl a_units integer} m] \
                || $m ne "sizes: f.tcl: a_units = '$value' is not a whole number"} {
            lappend bad $value
        }
    }
    list [try_read $p] $bad [::odeladder::sizes::require [dict create a_units 16] f.tcl a_units integer]
} -match glob -result {{1 {sizes: *: line 1: a_units = '0x10' is not a plain decimal number: size a_units 0x10}} {} 16}

test sizes-15 {a name outside [a-z][a-z0-9_]* is refused} -body {
    set bad {}
    foreach name {A_um 1a a-b _a {{a}}} {
        set p [sizes_file "size $name 1"]
        set want [list 1 "sizes: $p: line 1: '$name' is not a size name: size $name 1"]
        if {[try_read $p] ne $want} { lappend bad $name [try_read $p] }
    }
    list $bad [dict keys [::odeladder::sizes::read [sizes_file "size a9_b 1"]]]
} -result {{} a9_b}

test sizes-16 {the garbled case file is refused at its line} -body {
    set p [file join $root tests cases sizes_garbled.tcl]
    lindex [try_read $p] 1
} -match glob -result "sizes: $root/tests/cases/sizes_garbled.tcl: line 13: pair_units = 'four' is not a plain decimal number: size pair_units*four*"

test sizes-17 {an empty file reads as no sizes, and the device table then fails on a missing value} -body {
    set p [sizes_file ""]
    set s [::odeladder::sizes::read $p]
    list $s [catch {::odeladder::dvcccta::devices $s $p} m] [string match "sizes: $p: *_w_um is missing" $m]
} -result {{} 1 1}

test sizes-18 {emit on a sizes file with a namespaced command: exit 1, names file and line, no view} -body {
    set case [file join $root tests cases sizes_namespaced.tcl]
    set out [file join [temporaryDirectory] emit]
    file mkdir $out
    set code [catch {exec [info nameofexecutable] [file join $root bin odeladder] emit dvcccta \
        --sizes $case --out $out 2>@1} message options]
    set status 0
    if {$code} {
        set errorcode [dict get $options -errorcode]
        set status [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
    }
    set left [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $out * .*] {^\.\.?$}]
    file delete -force $out
    list $status [string match "*sizes: $case: line 4: not a 'size NAME VALUE' line: ::tcl::dict::create a b*" $message] $left
} -result {1 1 {}}

cleanupTests
file delete -force $tmproot
