# Tests of the prototype reader and the Butterworth generator (tcl/odeladder/prototype.tcl): the
# project's prototype, every bad input of tests/cases/, and the prototype command.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set work [file join $root build tests prototype-[pid]]
file delete -force $work
file mkdir $work

# Write TEXT to a fresh prototype file in the work folder and return its path
proc prototype_file {text} {
    set path [file join $::work case[incr ::n].tcl]
    set f [open $path w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
    return $path
}
set n 0

# wave_lp4's statements with the line at INDEX (0 = approximation) replaced by LINE. With NAME ""
# line 1 is left blank, so the file has no approximation.
proc variant {index line {name butterworth}} {
    set lines [list [expr {$name eq "" ? "" : "approximation $name"}] "cutoff_mhz 5" "source 1" \
        "series L 0.7654" "shunt C 1.8485" "series L 1.8485" "shunt C 0.7654" "load 1"]
    prototype_file [join [lreplace $lines $index $index {*}$line] \n]\n
}

# The case file NAME with its line NUMBER replaced by LINE, as a fresh prototype file
proc case_variant {name number line} {
    set lines [split [slurp tests/cases/$name] \n]
    prototype_file [join [lreplace $lines $number-1 $number-1 $line] \n]
}

# COUNT elements of value 1, alternating from a series L
proc alternating {count} {
    set text ""
    for {set k 0} {$k < $count} {incr k} {
        append text [expr {$k % 2 ? "shunt C 1" : "series L 1"}] \n
    }
    return $text
}

# Read PATH; return {1 message} on a refusal, {0 dict} otherwise
proc try_read {path} {
    list [catch {::odeladder::prototype::read $path} result] $result
}

# Text of the file PATH, exactly
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Run bin/odeladder with ARGS in folder DIR; return {STATUS STDOUT STDERR}
proc tool {dir args} {
    set out [file join $::work tool.out]
    set err [file join $::work tool.err]
    set code [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $dir [info nameofexecutable] \
        [file join $::root bin odeladder] {*}$args >$out 2>$err} message options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "bin/odeladder did not run: $message" }
        set status [lindex $ec 2]
    }
    set result [list $status [slurp $out] [slurp $err]]
    file delete $out $err
    return $result
}

# The project's prototype

test prototype-1.1 {wave_lp4 reads: Butterworth, 5 MHz, terminations 1, L1 C1 L2 C2 with the specification's values} -body {
    set p [::odeladder::prototype::read designs/wave_lp4.tcl]
    list [dict get $p approximation] [dict get $p cutoff_mhz] [dict get $p source] [dict get $p load] \
        [lmap e [dict get $p elements] {list [dict get $e name] [dict get $e arm] [dict get $e kind] [dict get $e value]}]
} -result {butterworth 5 1 1 {{L1 series L 0.7654} {C1 shunt C 1.8485} {L2 series L 1.8485} {C2 shunt C 0.7654}}}

test prototype-1.2 {statements may come in any order around the ladder, split over lines, with comments} -body {
    # No approximation: 0.7654 and 1.8485 are not the order-2 Butterworth values
    set p [::odeladder::prototype::read [prototype_file "# a comment\nsource 1\nseries L \\\n   0.7654 ;# first\ncutoff_mhz 5\n\nshunt C {1.8485}\nload 1\n"]]
    list [dict get $p cutoff_mhz] [lmap e [dict get $p elements] {list [dict get $e name] [dict get $e value] [dict get $e line]}]
} -result {5 {{L1 0.7654 3} {C1 1.8485 7}}}

test prototype-1.3 {a value just above zero is taken; zero and a value just below are refused} -body {
    # 1e-12 is no Butterworth value, so that file names no approximation
    list [lindex [try_read [variant 3 {{series L 1e-12}} ""]] 0] \
        [try_read [set p0 [variant 3 {{series L 0}}]]] [lindex [try_read [variant 3 {{series L -1e-12}}]] 0]
} -match glob -result {0 {1 {prototype: *: line 4: series L = '0' is not a positive number}} 1}

test prototype-1.4 {a cut-off or termination of zero is refused, a tiny one taken} -body {
    list [lindex [try_read [variant 1 {{cutoff_mhz 1e-9}}]] 0] [lindex [try_read [variant 1 {{cutoff_mhz 0}}]] 1] \
        [lindex [try_read [variant 2 {{source 0}}]] 1]
} -match glob -result {0 {prototype: *: line 2: cutoff_mhz = '0' is not a positive number} {prototype: *: line 3: source = '0' is not a positive number}}

test prototype-1.5 {equal terminations written differently are equal; a difference of 1e-4 either way is refused} -body {
    set same [lindex [try_read [variant 7 {{load 1.0}}]] 0]
    set high [lindex [try_read [variant 7 {{load 1.0001}}]] 1]
    set low [lindex [try_read [variant 2 {{source 1.0001}}]] 1]
    list $same $high $low
} -match glob -result {0 {prototype: *: line 8: unequal terminations (source 1, load 1.0001) are not supported yet: *} {prototype: *: line 8: unequal terminations (source 1.0001, load 1) are not supported yet: *}}

test prototype-1.6 {garbled values are refused: octal-looking, two points, a unit, a word, a bare point} -body {
    set result {}
    foreach value {010 0.76.54 0.7654H one .7654 0x1} {
        lappend result [lindex [try_read [variant 3 [list "series L $value"]]] 1]
    }
    set result
} -match glob -result {{*line 4: series L = '010' is not a plain decimal number} {*line 4: series L = '0.76.54' is not a plain decimal number} {*line 4: series L = '0.7654H' is not a plain decimal number} {*line 4: series L = 'one' is not a plain decimal number} {*line 4: series L = '.7654' is not a plain decimal number} {*line 4: series L = '0x1' is not a plain decimal number}}

test prototype-1.7 {a repeated cut-off, a second value and a bad approximation name are refused} -body {
    list [lindex [try_read [variant 1 {{cutoff_mhz 5} {cutoff_mhz 6}}]] 1] \
        [lindex [try_read [variant 3 {{series L 0.7654 2}}]] 1] \
        [lindex [try_read [variant 0 {{approximation Butter-worth}}]] 1] \
        [lindex [try_read [variant 0 {{approximation}}]] 1]
} -match glob -result {{*line 3: cutoff_mhz is given twice (first on line 2)} {*line 4: series L takes one value, not 2} {*line 1: 'Butter-worth' is not an approximation name *} {*line 1: approximation takes one word ('approximation NAME'), not 0}}

test prototype-1.8 {an element before the source, two statements on a line and a variable are refused} -body {
    list [lindex [try_read [prototype_file "series L 1\nsource 1\n"]] 1] \
        [lindex [try_read [variant 3 {{series L 0.7654; shunt C 1}}]] 1] \
        [lindex [try_read [variant 3 {{series L $value}}]] 1]
} -match glob -result {{*line 1: an element before the source: *} {*line 4: one statement a command: 'shunt' is a second one *} {*line 4: can't read "value": no such variable}}

test prototype-1.9 {no file, an empty file and a folder are refused, naming them} -body {
    list [try_read $work/none.tcl] [try_read [prototype_file ""]] [lindex [try_read $work] 1] \
        [try_read [prototype_file "# only a comment\n\n"]]
} -match glob -result {{1 {prototype: */none.tcl: no such file}} {1 {prototype: */case*.tcl: line 1: not a prototype: the file has no statement}} {prototype: *: no such file} {1 {prototype: */case*.tcl: line 2: not a prototype: the file has no statement}}}

# Bad input of tests/cases: message, exit 1, nothing written

# Case file -> the reader's message after "prototype: PATH: "
set cases {
    prototype_unknown_kind.tcl     {line 8: unknown element kind 'series R' (known: series L, series C)}
    prototype_missing_value.tcl    {line 8: shunt C has no value}
    prototype_zero_value.tcl       {line 9: series L = '0' is not a positive number}
    prototype_negative_value.tcl   {line 10: shunt C = '-0.7654' is not a positive number}
    prototype_missing_cutoff.tcl   {line 10: end of file without a 'cutoff_mhz' statement}
    prototype_unequal_load.tcl     {line 11: unequal terminations (source 1, load 2) are not supported yet: the wave equivalents take one port resistance}
    prototype_unequal_source.tcl   {line 11: unequal terminations (source 2, load 1) are not supported yet: the wave equivalents take one port resistance}
    prototype_empty.tcl            {line 7: the ladder is empty: no element between source and load}
    prototype_script.tcl           {line 4: not a prototype: 'file' is not a prototype statement (a prototype has approximation, cutoff_mhz, source, series, shunt, load)}
    prototype_nested.tcl           {line 7: one statement a command: 'series' is a second one (after a ';' or in brackets)}
    prototype_namespaced.tcl       {line 6: '::tcl::mathop::*' is not a prototype statement (a prototype has approximation, cutoff_mhz, source, series, shunt, load)}
    prototype_after_load.tcl       {line 11: an element after the load (line 10): the ladder runs from source to load}
    prototype_open_brace.tcl       {line 6: the statement is not closed (an open brace, bracket or quote, or a backslash at the end)}
    prototype_doubled_series.tcl   {line 8: two series arms in a row (series L on line 7, then series L): a ladder alternates series and shunt arms}
    prototype_reordered.tcl        {line 8: two series arms in a row (series L on line 7, then series L): a ladder alternates series and shunt arms}
    prototype_doubled_shunt.tcl    {line 9: two shunt arms in a row (shunt C on line 8, then shunt L): a ladder alternates series and shunt arms}
}

test prototype-2.1 {every bad case is refused by the reader, naming its file and line} -body {
    set bad {}
    foreach {name reason} $cases {
        set path tests/cases/$name
        set want [list 1 "prototype: $path: $reason"]
        if {[try_read $path] ne $want} { lappend bad [try_read $path] }
    }
    set bad
} -result {}

test prototype-2.2 {every bad case stops caps with exit 1, the message on stderr and nothing on stdout or on disk} -body {
    set bad {}
    foreach {name reason} $cases {
        set dir [file join $work cli-$name]
        file mkdir $dir
        set path [file join $root tests cases $name]
        lassign [tool $dir caps $path --gm-us 627] status out err
        set want "odeladder caps: prototype: $path: $reason\n"
        if {$status != 1 || $out ne "" || $err ne $want || [llength [glob -nocomplain -directory $dir *]]} {
            lappend bad [list $name $status $out $err [glob -nocomplain -directory $dir *]]
        }
    }
    set bad
} -result {}

test prototype-2.3 {the script case, evaluated as plain Tcl, does make its folder (so 2.2 shows the reader stops it)} -body {
    set dir [file join $work plain-tcl]
    file mkdir $dir
    exec sh -c {cd "$1" && exec "$2" "$3"} sh $dir [info nameofexecutable] [file join $root tests cases prototype_script.tcl]
    file exists [file join $dir prototype_escaped marker]
} -result 1

test prototype-2.4 {the cell's sizes file is not a prototype} -body {
    try_read sizes/dvcccta.tcl
} -match glob -result {1 {prototype: sizes/dvcccta.tcl: line 7: not a prototype: 'size' is not a prototype statement *}}

test prototype-2.5 {a safe interpreter's commands, namespaced ones and a runaway count are all refused} -body {
    set result {}
    foreach line {{puts hello} {info commands} {namespace children ::} {::oo::class create c}
                  {::tcl::string::length x} {interp create} {proc p {} {}} {while 1 {}}} {
        lappend result [string match "*line 4: '*' is not a prototype statement *" \
            [lindex [try_read [variant 3 [list $line]]] 1]]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test prototype-2.6 {a ladder of as many statements as the limit reads; one more is refused} -body {
    set limit $::odeladder::prototype::statement_limit
    # Alternating arms and no approximation, because the reader checks both
    set at "cutoff_mhz 5\nsource 1\n[alternating [expr {$limit - 3}]]load 1\n"
    set above "cutoff_mhz 5\nsource 1\n[alternating [expr {$limit - 2}]]load 1\n"
    list [llength [dict get [::odeladder::prototype::read [prototype_file $at]] elements]] \
        [lindex [try_read [prototype_file $above]] 1]
} -match glob -result {997 {prototype: *: line 1001: more than 1000 statements}}

test prototype-2.7 {a file over the size limit and a statement over the length limit are refused before any statement runs} -body {
    set size $::odeladder::prototype::size_limit
    set length $::odeladder::prototype::length_limit
    # No approximation: series L 1 is not the order-1 Butterworth value
    set body "cutoff_mhz 5\nsource 1\nseries L 1\nload 1\n"
    # A comment line pads the file to an exact size
    set pad [expr {$size - [string length $body] - 2}]
    set fits "#[string repeat x $pad]\n$body"
    set big "#[string repeat x [expr {$pad + 1}]]\n$body"
    set long "series L [string repeat \[ [expr {$length - 8}]]"
    set longest "series L [string repeat { } [expr {$length - 16}]]0.7654"
    list [file size [prototype_file $fits]] [lindex [try_read [prototype_file $fits]] 0] \
        [lindex [try_read [prototype_file $big]] 1] \
        [lindex [try_read [variant 3 [list $long]]] 1] [lindex [try_read [variant 3 [list $longest]]] 0]
} -match glob -result {65536 0 {prototype: *: 65537 bytes, more than the 65536 a prototype may have} {prototype: *: line 4: the statement is longer than 1024 characters} 0}

test prototype-2.8 {the safe interpreter has no variables; an empty command name and a comment ending in a backslash are refused} -body {
    list [lindex [try_read [variant 1 {{cutoff_mhz $tcl_version}}]] 1] \
        [lindex [try_read [variant 3 {{[series L 1]}}]] 1] \
        [lindex [try_read [variant 3 [list "# old value \\" "series L 0.7654"]]] 1] \
        [lindex [try_read [variant 3 [list "# two backslashes \\\\" "series L 0.7654"]]] 0]
} -match glob -result {{*line 2: can't read "tcl_version": no such variable} {*line 4: the command has no name (a statement in brackets?)} {*line 4: a comment ends in a backslash, which would hide the next line} 0}

test prototype-2.9 {numbers: 1e-15 and 1e15 are taken, just outside them refused, and so are 1e999 and 33 digits} -body {
    set result {}
    foreach value {1e-15 1e15 0.99e-15 1.01e15 1e999 1e-999 123456789012345678901234567890123 0.0e5 -1e-999} {
        lappend result [::odeladder::prototype::fault $value]
    }
    lappend result [lindex [try_read [variant 1 {{cutoff_mhz 1e999}}]] 1]
} -match glob -result {{} {} {is outside 1e-15 to 1e15} {is outside 1e-15 to 1e15} {is outside 1e-15 to 1e15} {is outside 1e-15 to 1e15} {is longer than 32 characters} {is not a positive number} {is not a positive number} {*line 2: cutoff_mhz = '1e999' is outside 1e-15 to 1e15}}

test prototype-2.10 {a byte-order mark at the start of the file is dropped} -body {
    dict get [::odeladder::prototype::read [prototype_file "\uFEFF[viewFile designs/wave_lp4.tcl]\n"]] cutoff_mhz
} -result 5

# Butterworth generator

test prototype-3.1 {order 4: g = 2 sin((2k - 1) pi / 8) = 0.765367, 1.847759 (the specification's table says 1.8485)} -body {
    set p [::odeladder::prototype::read [prototype_file [::odeladder::prototype::butterworth 4 5]]]
    lmap e [dict get $p elements] {list [dict get $e name] [dict get $e value]}
} -result {{L1 0.765367} {C1 1.847759} {L2 1.847759} {C2 0.765367}}

test prototype-3.2 {orders 1, 3 and 5 against the table: 2; 1 2 1; 0.618 1.618 2 1.618 0.618} -body {
    set result {}
    foreach order {1 3 5} {
        set p [::odeladder::prototype::read [prototype_file [::odeladder::prototype::butterworth $order 1]]]
        lappend result [lmap e [dict get $p elements] {format %.3f [dict get $e value]}]
    }
    set result
} -result {2.000 {1.000 2.000 1.000} {0.618 1.618 2.000 1.618 0.618}}

test prototype-3.3 {the arms alternate from the first one asked for; every order to 9 reads back} -body {
    set result {}
    foreach first {series shunt} {
        set p [::odeladder::prototype::read [prototype_file [::odeladder::prototype::butterworth 3 2 $first]]]
        lappend result [lmap e [dict get $p elements] {string cat [dict get $e arm] " " [dict get $e kind]}]
    }
    for {set order 1} {$order <= 9} {incr order} {
        set p [::odeladder::prototype::read [prototype_file [::odeladder::prototype::butterworth $order 5]]]
        if {[llength [dict get $p elements]] != $order} { lappend result "order $order" }
    }
    set result
} -result {{{series L} {shunt C} {series L}} {{shunt C} {series L} {shunt C}}}

test prototype-3.4 {an order below 1, above 100 or not whole, a cut-off out of range and an unknown arm are refused} -body {
    set result {}
    foreach {order cutoff first} {0 5 series -1 5 series 2.5 5 series 04 5 series four 5 series
                                  101 5 series 4 0 series 4 -5 series 4 1e16 series 4 5 both} {
        lappend result [catch {::odeladder::prototype::butterworth $order $cutoff $first}]
    }
    lappend result [catch {::odeladder::prototype::butterworth 100 1e-9 series}]
} -result {1 1 1 1 1 1 1 1 1 1 0}

test prototype-3.5 {prototype butterworth prints the file; --out writes it; a bad order is usage, exit 2, nothing written} -body {
    lassign [tool $work prototype butterworth 2 --cutoff-mhz 5] status text err
    set printed [list $status [lrange [split $text \n] 3 end] $err]
    lassign [tool $work prototype butterworth 2 --cutoff-mhz 5 --out made.tcl] status out err
    set written [list $status $out [expr {[slurp [file join $work made.tcl]] eq $text}]]
    set refused {}
    foreach args {{butterworth 0 --out bad.tcl} {chebyshev 4 --out bad.tcl} {butterworth} {butterworth 4 --cutoff-mhz 0 --out bad.tcl}} {
        lassign [tool $work prototype {*}$args] status out err
        lappend refused [list $status $out [string match "odeladder prototype: *usage: *" $err]]
    }
    list $printed $written $refused [glob -nocomplain -directory $work bad.tcl*]
} -result {{0 {{approximation butterworth} {cutoff_mhz    5} {source        1} {series L      1.414214} {shunt  C      1.414214} {load          1} {}} {}} {0 {wrote made.tcl
} 1} {{2 {} 1} {2 {} 1} {2 {} 1} {2 {} 1}} {}}

test prototype-3.6 {--out naming a folder is usage; a write that can't start exits 1, writes nothing and deletes nothing} -body {
    file mkdir [file join $work folder]
    lassign [tool $work prototype butterworth 2 --out folder] status out err
    set folder [list $status $out [glob -nocomplain -directory [file join $work folder] *]]
    file mkdir [file join $work blocked.tcl.part]
    lassign [tool $work prototype butterworth 2 --out blocked.tcl] status out err
    set blocked [list $status $out [string match "odeladder prototype: prototype: blocked.tcl: *" $err] \
        [file exists [file join $work blocked.tcl]] [file isdirectory [file join $work blocked.tcl.part]]]
    lassign [tool $work prototype butterworth 2 --out none/made.tcl] status out err
    list $folder $blocked [list $status $out [file exists [file join $work none]]]
} -result {{2 {} {}} {1 {} 1 0 1} {1 {} 0}}

# Alternation and Butterworth values

test prototype-4.1 {two arms of one side in a row are refused at the second whatever their kinds or approximation; other kinds alternating read} -body {
    list [lindex [try_read [variant 4 {{series C 1.8485}}]] 1] \
        [lindex [try_read [variant 5 {{shunt L 1.8485}}]] 1] \
        [lindex [try_read [variant 4 {{series C 1.8485}} ""]] 1] \
        [lindex [try_read [variant 4 {{series C 1.8485}} chebyshev]] 1] \
        [lindex [try_read [variant 4 {{shunt L 1.8485}}]] 0]
} -match glob -result {{prototype: *: line 5: two series arms in a row (series L on line 4, then series C): a ladder alternates series and shunt arms} {prototype: *: line 6: two shunt arms in a row (shunt C on line 5, then shunt L): a ladder alternates series and shunt arms} {*line 5: two series arms in a row *} {*line 5: two series arms in a row *} 0}

test prototype-4.2 {wave_lp4's L2 just over 0.1 % above or below 1.847759 is refused, just under 0.1 % reads} -body {
    set result {}
    foreach value {1.84961 1.84960 1.84591 1.84592} {
        lappend result [try_read [variant 5 [list "series L $value"]]]
    }
    lmap r $result {expr {[lindex $r 0] ? [lindex $r 1] : "read"}}
} -match glob -result {{prototype: *: line 6: series L 1.84961 is not the order-4 Butterworth value 1.847759 (0.11 % off, 0.1 % allowed)} read {prototype: *: line 6: series L 1.84591 is not the order-4 Butterworth value 1.847759 (0.11 % off, 0.1 % allowed)} read}

test prototype-4.3 {terminations 2: L is divided and C multiplied by 2 before the check, with the same 0.1 % either way} -body {
    set result {}
    foreach {number line} {9 {series L 3.69922} 9 {series L 3.6992} 9 {series L 3.69182} 9 {series L 3.69184}
                           8 {shunt C 0.924805} 8 {shunt C 0.9248} 8 {shunt C 0.922955} 8 {shunt C 0.92296}} {
        set r [try_read [case_variant prototype_scaled.tcl $number $line]]
        lappend result [expr {[lindex $r 0] ? [lindex $r 1] : "read"}]
    }
    lappend result [lindex [try_read tests/cases/prototype_scaled.tcl] 0]
} -match glob -result {{prototype: *: line 9: series L 3.69922 is not the order-4 Butterworth value 3.695518 at terminations 2 (0.11 % off, 0.1 % allowed)} read {prototype: *: line 9: series L 3.69182 is not the order-4 Butterworth value 3.695518 at terminations 2 (0.11 % off, 0.1 % allowed)} read {prototype: *: line 8: shunt C 0.924805 is not the order-4 Butterworth value 0.9238795 at terminations 2 (0.11 % off, 0.1 % allowed)} read {prototype: *: line 8: shunt C 0.922955 is not the order-4 Butterworth value 0.9238795 at terminations 2 (0.11 % off, 0.1 % allowed)} read 0}

test prototype-4.4 {order 1: exactly 0.1 % off 2 reads either way, 0.1005 % is refused either way} -body {
    set result {}
    foreach value {2.002 1.998 2.00201 1.99799} {
        set r [try_read [prototype_file "approximation butterworth\ncutoff_mhz 1\nsource 1\nseries L $value\nload 1\n"]]
        lappend result [expr {[lindex $r 0] ? [lindex $r 1] : "read"}]
    }
    set result
} -match glob -result {read read {prototype: *: line 4: series L 2.00201 is not the order-1 Butterworth value 2 (0.11 % off, 0.1 % allowed)} {prototype: *: line 4: series L 1.99799 is not the order-1 Butterworth value 2 (0.11 % off, 0.1 % allowed)}}

test prototype-4.5 {a shunt-first Butterworth ladder reads; its first element is held to g_1 like a series-first one} -body {
    set p [::odeladder::prototype::read tests/cases/prototype_shunt_first.tcl]
    list [lmap e [dict get $p elements] {list [dict get $e name] [dict get $e arm] [dict get $e value]}] \
        [lindex [try_read [case_variant prototype_shunt_first.tcl 7 {shunt  C      1.8485}]] 1]
} -match glob -result {{{C1 shunt 0.7654} {L1 series 1.8485} {C2 shunt 1.8485} {L2 series 0.7654}} {prototype: *: line 7: shunt C 1.8485 is not the order-4 Butterworth value 0.7653669 (141.52 % off, 0.1 % allowed)}}

test prototype-4.6 {of two values off, the first in the ladder is named, whichever is further off} -body {
    set result {}
    foreach {first last} {0.8 0.77 0.77 0.8} {
        set r [try_read [prototype_file "approximation butterworth\ncutoff_mhz 5\nsource 1\nseries L $first\nshunt C 1.8485\nseries L 1.8485\nshunt C $last\nload 1\n"]]
        lappend result [lindex $r 1]
    }
    set result
} -match glob -result {{*line 4: series L 0.8 is not the order-4 Butterworth value 0.7653669 (4.53 % off, 0.1 % allowed)} {*line 4: series L 0.77 is not the order-4 Butterworth value 0.7653669 (0.61 % off, 0.1 % allowed)}}

test prototype-4.7 {a file without an approximation and a chebyshev file read as given} -body {
    set result {}
    foreach name {prototype_unnamed.tcl prototype_chebyshev.tcl} {
        set p [::odeladder::prototype::read tests/cases/$name]
        lappend result [dict get $p approximation] [lmap e [dict get $p elements] {dict get $e value}]
    }
    set result
} -result {{} {0.8 1.9 1.9 0.8} chebyshev {1.5963 1.0967 1.5963}}

test prototype-4.10 {caps on a file without an approximation says so in its first line} -body {
    lassign [tool $work caps [file join $root tests cases prototype_unnamed.tcl] --gm-us 627] status out err
    list $status [lindex [split $out \n] 0] $err
} -match glob -result {0 {*/prototype_unnamed.tcl: no approximation, 4 elements, fc = 5 MHz, gm = 627 uS (port resistance 1594.9 ohm)} {}}

test prototype-4.11 {a butterworth ladder with series C or shunt L, which the generator does not make, reads as given} -body {
    # The high-pass of wave_lp4: every element 1/g_k, series C and shunt L
    set p [::odeladder::prototype::read [prototype_file "approximation butterworth\ncutoff_mhz 5\nsource 1\nseries C 1.3066\nshunt L 0.5412\nseries C 0.5412\nshunt L 1.3066\nload 1\n"]]
    list [dict get $p approximation] [lmap e [dict get $p elements] {dict get $e name}] \
        [lindex [try_read [prototype_file "approximation butterworth\ncutoff_mhz 5\nsource 1\nseries L 1.3066\nshunt C 0.5412\nseries L 0.5412\nshunt C 1.3066\nload 1\n"]] 0]
} -result {butterworth {C1 L1 C2 L2} 1}

test prototype-4.8 {butterworth of order 100 is checked; of order 101, above what the generator makes, it reads as given} -body {
    set limit $::odeladder::prototype::order_limit
    set at "approximation butterworth\ncutoff_mhz 5\nsource 1\n[alternating $limit]load 1\n"
    set above "approximation butterworth\ncutoff_mhz 5\nsource 1\n[alternating [expr {$limit + 1}]]load 1\n"
    list [lindex [try_read [prototype_file $at]] 1] \
        [llength [dict get [::odeladder::prototype::read [prototype_file $above]] elements]]
} -match glob -result {{prototype: *: line 4: series L 1 is not the order-100 Butterworth value 0.03141463 (* % off, 0.1 % allowed)} 101}

test prototype-4.9 {every order from 1 to 100 of the generator, from either arm, reads back with the values it wrote} -body {
    set bad {}
    foreach first {series shunt} {
        for {set order 1} {$order <= $::odeladder::prototype::order_limit} {incr order} {
            set text [::odeladder::prototype::butterworth $order 5 $first]
            set r [try_read [prototype_file $text]]
            if {[lindex $r 0]} {
                lappend bad [lindex $r 1]
                continue
            }
            set written [lmap line [lsearch -all -inline -regexp [split $text \n] {^(series|shunt)}] {lindex $line 2}]
            set values [lmap e [dict get [lindex $r 1] elements] {dict get $e value}]
            if {$values ne $written || [llength $values] != $order} { lappend bad "$first $order" }
        }
    }
    set bad
} -result {}

file delete -force $work
cleanupTests
