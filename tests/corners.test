# Tests of the corners reader (tcl/odeladder/corners.tcl): the kit and [[corner]] tables of a
# limits file, and the files it must refuse.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set scratch [file join $root build tests corners-[pid]]
file delete -force $scratch
file mkdir $scratch

# Read PATH; {1 message} on a refusal, {0 {kit corners}} otherwise
proc try_read {path} {
    list [catch {::odeladder::corners::read $path} result] $result
}

# Write TEXT as a limits file in the scratch folder and return its path
proc limits_file {name text} {
    set path [file join $::scratch $name.limits.toml]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# A corner of the kit, for the files written here
set tt_corner "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n"

test corners-1.1 {the cell's limits file gives its kit and six corners in file order} -body {
    lassign [::odeladder::corners::read signoff/dvcccta.limits.toml] kit corners
    list $kit [lmap corner $corners {dict get $corner name}] \
        [::odeladder::corners::find $corners ss_cold]
} -result {sky130 {tt ss_hot ss_cold ff_cold sf fs} {name ss_cold process ss vdd 3.0 temp -40 res high cap high}}

test corners-1.2 {the filter's limits file reads; its [[spec]] rows are passed over} -body {
    lassign [::odeladder::corners::read signoff/wave_lp4.limits.toml] kit corners
    list $kit [llength $corners] [lsort -unique [lmap corner $corners {lsort [dict keys $corner]}]]
} -result {sky130 6 {{cap name process res temp vdd} {name process temp vdd}}}

test corners-1.3 {trailing comments, a corner after a [[spec]] table and a negative temperature read} -body {
    set path [limits_file comments [join {
        {kit = "sky130"  # the one kit}
        {[[spec]]} {name = "x"} {min = 1} {}
        {[[corner]]  # cold} {name = "cold"   # name} {process = "ss"} {vdd = 3.0} {temp = -40 # degrees}
    } \n]]
    ::odeladder::corners::read $path
} -result {sky130 {{name cold process ss vdd 3.0 temp -40}}}

test corners-2.1 {a limits file of the kit nokit fails, naming the kit} -body {
    try_read tests/cases/corners_nokit.toml
} -result {1 {corners: tests/cases/corners_nokit.toml: kit 'nokit' is not on this machine (known: sky130)}}

test corners-2.2 {a corner without one of its keys fails, naming the corner's line and the key} -body {
    try_read tests/cases/corners_missing_key.toml
} -result {1 {corners: the corner at tests/cases/corners_missing_key.toml line 10 has no 'temp'}}

test corners-2.3 {a corner with an unknown key fails, naming its line} -body {
    try_read tests/cases/corners_unknown_key.toml
} -result {1 {corners: tests/cases/corners_unknown_key.toml line 7: unknown key 'supply' in a corner}}

test corners-2.4 {two corners of one name fail} -body {
    try_read tests/cases/corners_repeated.toml
} -result {1 {corners: tests/cases/corners_repeated.toml: corner 'tt' is given twice}}

test corners-2.5 {a garbled line in a corner fails, naming its line} -body {
    try_read tests/cases/corners_garbled.toml
} -result {1 {corners: tests/cases/corners_garbled.toml line 7: 'vdd 3.3' is not 'key = value'}}

test corners-2.6 {a process that is not a section of the kit fails, naming the sections} -body {
    try_read tests/cases/corners_process.toml
} -result {1 {corners: tests/cases/corners_process.toml: corner 'odd': process 'nosection' is not a section of kit sky130 (tt, ss, ff, sf, fs)}}

test corners-2.7 {a file without corners fails} -body {
    try_read tests/cases/corners_none.toml
} -result {1 {corners: tests/cases/corners_none.toml has no [[corner]]}}

test corners-2.8 {a missing file fails, naming it} -body {
    try_read tests/cases/corners_absent.toml
} -result {1 {corners: tests/cases/corners_absent.toml: no such file}}

test corners-2.9 {a file without a kit fails} -body {
    set path [limits_file no_kit "kind = \"analog\"\n\n$tt_corner"]
    string equal [try_read $path] [list 1 "corners: $path names no kit"]
} -result 1

test corners-2.10 {a key given twice in one corner fails, naming its line} -body {
    set path [limits_file twice "kit = \"sky130\"\n${tt_corner}vdd = 3.0\n"]
    string equal [try_read $path] [list 1 "corners: $path line 7: key 'vdd' is given twice in one corner"]
} -result 1

test corners-2.12 {a kit key inside a later table does not stand in for the file's own} -body {
    set wrong [limits_file kit_in_spec "kit = \"nokit\"\n\n${tt_corner}\n\[\[spec\]\]\nkit = \"sky130\"\n"]
    set right [limits_file kit_after "kit = \"sky130\"\n\n${tt_corner}\n\[\[spec\]\]\nkit = \"nokit\"\n"]
    list [string equal [try_read $wrong] [list 1 "corners: $wrong: kit 'nokit' is not on this machine (known: sky130)"]] \
        [lindex [try_read $right] 0] [lindex [try_read $right] 1 0]
} -result {1 0 sky130}

# A file of the kit with one corner 'a' of the values PROCESS, VDD and TEMP as written
proc corner_text {process vdd temp} {
    return "kit = \"sky130\"\n\[\[corner\]\]\nname = \"a\"\nprocess = $process\nvdd = $vdd\ntemp = $temp\n"
}

test corners-2.11 {a quoted supply, a number with a unit and a bare word fail, naming the line} -body {
    set quoted [limits_file quoted [corner_text {"tt"} {"high"} 27]]
    set unit [limits_file unit [corner_text {"tt"} 3.3 27C]]
    set bare [limits_file bare [corner_text tt 3.3 27]]
    list [string equal [try_read $quoted] [list 1 "corners: the corner at $quoted line 2: vdd 'high' is not a number"]] \
        [string equal [try_read $unit] [list 1 "corners: $unit line 6: value '27C' is neither a quoted string nor a number"]] \
        [string equal [try_read $bare] [list 1 "corners: $bare line 4: value 'tt' is neither a quoted string nor a number"]] \
        [lindex [try_read [limits_file plain [corner_text {"tt"} 3.3 27]]] 0]
} -result {1 1 1 0}

test corners-3.1 {find fails for a corner the file lacks, naming the ones it has} -body {
    lassign [::odeladder::corners::read signoff/dvcccta.limits.toml] kit corners
    list [catch {::odeladder::corners::find $corners nope} m] $m
} -result {1 {corners: no corner 'nope' (known: tt, ss_hot, ss_cold, ff_cold, sf, fs)}}

# A result passes when it is one of the expected list's items
customMatch oneof {apply {{expected actual} {expr {$actual in $expected}}}}

test corners-3.2 {a corner whose brackets hold spaces, as TOML allows, is read or refused, never dropped} -body {
    set result [try_read tests/cases/corners_spaced.toml]
    if {[lindex $result 0]} { return refused }
    lmap corner [lindex $result 1 1] {dict get $corner name}
} -match oneof -result {{tt ss_cold} refused}

file delete -force $scratch
cleanupTests
