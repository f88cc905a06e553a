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

# The quoted supply is a string, so it is now refused at its own line rather than at the
# corner's table line.
test corners-2.11 {a quoted supply, a number with a unit and a bare word fail, naming the line} -body {
    set quoted [limits_file quoted [corner_text {"tt"} {"high"} 27]]
    set unit [limits_file unit [corner_text {"tt"} 3.3 27C]]
    set bare [limits_file bare [corner_text tt 3.3 27]]
    list [string equal [try_read $quoted] [list 1 "corners: $quoted line 5: vdd 'high' is a quoted string, not a number"]] \
        [string equal [try_read $unit] [list 1 "corners: $unit line 6: value '27C' is neither a quoted string nor a number"]] \
        [string equal [try_read $bare] [list 1 "corners: $bare line 4: value 'tt' is neither a quoted string nor a number"]] \
        [lindex [try_read [limits_file plain [corner_text {"tt"} 3.3 27]]] 0]
} -result {1 1 1 0}

# Values of a corner

# Read a file of the kit with one corner whose lines are the defaults overridden by the
# key-value pairs ARGS, values as written: line 3 is name, 4 process, 5 vdd, 6 temp, then
# res and cap. Returns the corner, or the refusal with the file's path as PATH.
proc corner_outcome {args} {
    set values [dict merge {name {"a"} process {"tt"} vdd 3.3 temp 27} $args]
    set text "kit = \"sky130\"\n\[\[corner\]\]\n"
    dict for {key value} $values { append text "$key = $value\n" }
    set path [limits_file outcome $text]
    if {[catch {::odeladder::corners::read $path} result]} {
        return [string map [list $path PATH] $result]
    }
    return [lindex $result 1 0]
}

test corners-4.1 {a supply above 0 V and at most 5.5 V reads; 0, -1 and 5.5001 fail} -body {
    lmap vdd {0 1e-9 5.5 5.5001 -1} { corner_outcome vdd $vdd }
} -result {{corners: PATH line 5: vdd '0' is not above 0 V} {name a process tt vdd 1e-9 temp 27} {name a process tt vdd 5.5 temp 27} {corners: PATH line 5: vdd '5.5001' is above 5.5 V, the limit of the thick-oxide devices} {corners: PATH line 5: vdd '-1' is not above 0 V}}

test corners-4.2 {a temperature from -55 to 150 degrees Celsius reads, both ends taken} -body {
    lmap temp {-55 -55.001 150 150.001} { corner_outcome temp $temp }
} -result {{name a process tt vdd 3.3 temp -55} {corners: PATH line 6: temp '-55.001' is outside -55 to 150 degrees Celsius} {name a process tt vdd 3.3 temp 150} {corners: PATH line 6: temp '150.001' is outside -55 to 150 degrees Celsius}}

test corners-4.14 {a number with a leading zero fails, as TOML has it; 0.5 and -0.5 read} -body {
    # Tcl would read 027 as octal 23
    list [corner_outcome temp 027] [corner_outcome temp -07] [corner_outcome vdd 03.3] \
        [dict get [corner_outcome vdd 0.5] vdd] [dict get [corner_outcome temp -0.5] temp]
} -result {{corners: PATH line 6: temp '027' has a leading zero, which TOML does not allow} {corners: PATH line 6: temp '-07' has a leading zero, which TOML does not allow} {corners: PATH line 5: vdd '03.3' has a leading zero, which TOML does not allow} 0.5 -0.5}

test corners-4.3 {a supply past the double range fails as not finite} -body {
    try_read tests/cases/corners_vdd_infinite.toml
} -result {1 {corners: tests/cases/corners_vdd_infinite.toml line 7: vdd '1e999' is not a finite number}}

test corners-4.4 {a temperature past the double range fails as not finite} -body {
    try_read tests/cases/corners_temp_infinite.toml
} -result {1 {corners: tests/cases/corners_temp_infinite.toml line 8: temp '1e999' is not a finite number}}

test corners-4.5 {-1e999, inf and nan fail as not finite, for the supply and the temperature} -body {
    concat [lmap value {-1e999 inf -inf nan} { corner_outcome vdd $value }] \
        [lmap value {-1e999 +inf nan} { corner_outcome temp $value }]
} -result {{corners: PATH line 5: vdd '-1e999' is not a finite number} {corners: PATH line 5: vdd 'inf' is not a finite number} {corners: PATH line 5: vdd '-inf' is not a finite number} {corners: PATH line 5: vdd 'nan' is not a finite number} {corners: PATH line 6: temp '-1e999' is not a finite number} {corners: PATH line 6: temp '+inf' is not a finite number} {corners: PATH line 6: temp 'nan' is not a finite number}}

test corners-4.6 {a temperature of 400 digits fails in a message of normal length} -body {
    set result [try_read tests/cases/corners_temp_digits.toml]
    list $result [expr {[string length [lindex $result 1]] < 150}]
} -result {{1 {corners: tests/cases/corners_temp_digits.toml line 8: temp '1234567890123456789012345678901234567...' is not a finite number}} 1}

test corners-4.7 {a quoted supply or temperature fails as a string} -body {
    list [try_read tests/cases/corners_vdd_quoted.toml] [corner_outcome temp {"27"}]
} -result {{1 {corners: tests/cases/corners_vdd_quoted.toml line 7: vdd '3.3' is a quoted string, not a number}} {corners: PATH line 6: temp '27' is a quoted string, not a number}}

test corners-4.8 {a corner named by a number fails} -body {
    try_read tests/cases/corners_name_number.toml
} -result {1 {corners: tests/cases/corners_name_number.toml line 5: name '3.3' is a number, not a quoted string}}

test corners-4.9 {a corner name that is not a plain word fails; letters, digits and '_' after a letter read} -body {
    list [try_read tests/cases/corners_name_space.toml] \
        [corner_outcome name {"9tt"}] [corner_outcome name {"_tt"}] [corner_outcome name {"Ss_hot2"}]
} -result {{1 {corners: tests/cases/corners_name_space.toml line 5: name 'ss hot' is not a plain word (a letter, then letters, digits or '_')}} {corners: PATH line 3: name '9tt' is not a plain word (a letter, then letters, digits or '_')} {corners: PATH line 3: name '_tt' is not a plain word (a letter, then letters, digits or '_')} {name Ss_hot2 process tt vdd 3.3 temp 27}}

test corners-4.10 {a process, res or cap written as a number fails} -body {
    list [corner_outcome process 1] [corner_outcome res 1] [corner_outcome cap 2.5]
} -result {{corners: PATH line 4: process '1' is a number, not a quoted string} {corners: PATH line 7: res '1' is a number, not a quoted string} {corners: PATH line 7: cap '2.5' is a number, not a quoted string}}

test corners-4.11 {a res that the kit lacks fails, naming its line and the kit's values} -body {
    try_read tests/cases/corners_res_bogus.toml
} -result {1 {corners: tests/cases/corners_res_bogus.toml line 9: res 'bogus' is not a value of kit sky130 (low, typical, high)}}

test corners-4.12 {a cap that the kit lacks fails; every value of the kit reads} -body {
    concat [list [corner_outcome res {"low"} cap {"nominal"}]] \
        [lmap value {low typical high} { corner_outcome res "\"$value\"" cap "\"$value\"" }]
} -result {{corners: PATH line 8: cap 'nominal' is not a value of kit sky130 (low, typical, high)} {name a process tt vdd 3.3 temp 27 res low cap low} {name a process tt vdd 3.3 temp 27 res typical cap typical} {name a process tt vdd 3.3 temp 27 res high cap high}}

test corners-4.13 {a long value is cut to 40 characters in the message} -body {
    list [corner_outcome name "\"[string repeat ab 30] c\""] [corner_outcome res "\"[string repeat x 41]\""] \
        [corner_outcome process "\"[string repeat y 40]\""]
} -result {{corners: PATH line 3: name 'ababababababababababababababababababa...' is not a plain word (a letter, then letters, digits or '_')} {corners: PATH line 7: res 'xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx...' is not a value of kit sky130 (low, typical, high)} {corners: PATH: corner 'a': process 'yyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyyy' is not a section of kit sky130 (tt, ss, ff, sf, fs)}}

# The kit line

test corners-5.1 {a second kit line fails, naming both lines, whether or not the kits agree} -body {
    list [try_read tests/cases/corners_kit_twice.toml] [try_read tests/cases/corners_kit_other.toml]
} -result {{1 {corners: tests/cases/corners_kit_twice.toml line 4: key 'kit' is given twice (first on line 3)}} {1 {corners: tests/cases/corners_kit_other.toml line 4: key 'kit' is given twice (first on line 3)}}}

# The kit's values against the kit on this machine

test corners-6.1 {the res and cap values of the kit are those its rescap files are named by} -body {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set root $::env(PDK_ROOT) }
    set folder [file join $root sky130A libs.tech combined rescap]
    set res {}
    set cap {}
    foreach name [glob -nocomplain -directory $folder -tails *.spice] {
        if {[regexp {^res_([a-z]+)__cap_([a-z]+)\.spice$} $name -> r c]} {
            lappend res $r
            lappend cap $c
        }
    }
    if {![llength $res]} { return "no rescap files in $folder" }
    list [lsort -unique $res] [lsort -unique $cap]
} -result [list [lsort [dict get $::odeladder::corners::kits sky130 res]] \
    [lsort [dict get $::odeladder::corners::kits sky130 cap]]]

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

# Res and cap together

test corners-7.1 {a corner with res and no cap fails, naming the file and the res line} -body {
    try_read tests/cases/corners_res_only.toml
} -result {1 {corners: tests/cases/corners_res_only.toml line 11: corner 'ss_hot' gives res and no cap; the kit's corners come as res and cap together, so give both or neither}}

test corners-7.2 {a corner with cap and no res fails, naming the file and the cap line} -body {
    try_read tests/cases/corners_cap_only.toml
} -result {1 {corners: tests/cases/corners_cap_only.toml line 16: corner 'ff_cold' gives cap and no res; the kit's corners come as res and cap together, so give both or neither}}

test corners-7.3 {res and cap in either order, or neither, read; either alone fails at its own line} -body {
    list [corner_outcome res {"high"} cap {"high"}] [corner_outcome cap {"low"} res {"low"}] \
        [corner_outcome] [corner_outcome res {"low"}] [corner_outcome cap {"high"}]
} -result {{name a process tt vdd 3.3 temp 27 res high cap high} {name a process tt vdd 3.3 temp 27 cap low res low} {name a process tt vdd 3.3 temp 27} {corners: PATH line 7: corner 'a' gives res and no cap; the kit's corners come as res and cap together, so give both or neither} {corners: PATH line 7: corner 'a' gives cap and no res; the kit's corners come as res and cap together, so give both or neither}}

file delete -force $scratch
cleanupTests
