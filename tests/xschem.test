# Tests of 'bin/odeladder emit dvcccta' (tcl/odeladder/xschem.tcl): the schematic, the symbol and
# the netlist xschem writes from them, and the refusal of bad sizes files.
# Run from the project root: tclsh tests/xschem.test   (needs xschem and the sky130A kit)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set cli [file join $root bin odeladder]
set good_sizes [file join $root sizes dvcccta.tcl]

# Make an empty folder for one test and return it.
proc scratch {name} {
    set dir [file join [temporaryDirectory] odeladder-xschem-[pid]-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run bin/odeladder with ARGS; return {exit-status output} (stdout and stderr together).
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] $::cli {*}$args 2>@1} out options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    return [list $status $out]
}

# Return the text of the file PATH.
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Return every entry of DIR, hidden ones too, as tails (sorted).
proc entries {dir} {
    lsort [lmap p [glob -nocomplain -directory $dir * .*] {
        set t [file tail $p]
        if {$t in {. ..}} continue
        set t
    }]
}

# The device lines the device table asks for: name -> {d g s b model L= W= nf= m=}.
proc expected_devices {sizes_path} {
    set table [::odeladder::dvcccta::devices [::odeladder::sizes::read $sizes_path] $sizes_path]
    set want [dict create]
    foreach dev $table {
        dict set want [dict get $dev name] [list \
            {*}[lmap t {d g s b} {dict get $dev $t}] \
            sky130_fd_pr__[dict get $dev kind]_g5v0d10v5 \
            L=[format %g [dict get $dev l_um]] \
            W=[format %g [expr {[dict get $dev w_um] * [dict get $dev nf]}]] \
            nf=[dict get $dev nf] m=[dict get $dev units]]
    }
    return $want
}

# The device lines of a netlist: name -> rest of the line.
proc netlist_devices {text} {
    set got [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            dict set got $name [regexp -all -inline {\S+} $rest]
        }
    }
    return $got
}

# (a) good sizes: the three views, the .subckt line in pin order, 25 devices as in the table.
set good_dir [scratch good]
set good_run [odeladder emit dvcccta --sizes $good_sizes --out $good_dir]

test emit-good-1 {emit from good sizes exits 0 and writes .sch, .sym and netlist} -body {
    list [lindex $good_run 0] [entries $good_dir]
} -result {0 {dvcccta.sch dvcccta.spice dvcccta.sym}}

test emit-good-2 {each view says in its first line that it is generated and by what} -body {
    lmap f {dvcccta.sch dvcccta.sym dvcccta.spice} {
        set first [lindex [split [slurp [file join $good_dir $f]] \n] 0]
        expr {[string match "*enerated by bin/odeladder emit*" $first]
              || [string match "\\*\\* Netlisted by xschem from *emitted by bin/odeladder emit*" $first]}
    }
} -result {1 1 1}

test emit-good-3 {the .subckt line has the 10 pins in the symbol's order} -body {
    set text [slurp [file join $good_dir dvcccta.spice]]
    regexp -line {^\.subckt .*$} $text line
    set line
} -result {.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss}

test emit-good-4 {the symbol's pin records are in pin order} -body {
    set names {}
    foreach line [split [slurp [file join $good_dir dvcccta.sym]] \n] {
        if {[regexp {^B 5 .*\{name=(\S+) } $line -> n]} { lappend names $n }
    }
    expr {$names eq $::odeladder::dvcccta::pins}
} -result 1

test emit-good-5 {25 devices whose nets, model, W, L, nf and m equal the device table's} -body {
    set got [netlist_devices [slurp [file join $good_dir dvcccta.spice]]]
    set want [expected_devices $good_sizes]
    set diff {}
    dict for {name line} $want {
        if {![dict exists $got $name] || [dict get $got $name] ne $line} { lappend diff $name }
    }
    list [dict size $got] [dict size $want] $diff
} -result {25 25 {}}

test emit-good-6 {the schematic has one kit-symbol instance per device} -body {
    set n 0
    foreach line [split [slurp [file join $good_dir dvcccta.sch]] \n] {
        if {[regexp {^C \{sky130_fd_pr/[np]fet_g5v0d10v5\.sym\}} $line]} { incr n }
    }
    set n
} -result 25

# (b)-(d) bad sizes: non-zero exit, a message naming the file and the value, no view left.
foreach {id what file value} [list \
        missing-file {a missing sizes file} [file join $root tests cases sizes_nofile.tcl] {no such file} \
        garbled {a garbled value} [file join $root tests cases sizes_garbled.tcl] {pair_units = 'four'} \
        missing-value {a missing value} [file join $root tests cases sizes_missing.tcl] {tail_units is missing}] {
    test emit-bad-$id "emit refuses $what: exit 1, names file and value, leaves no view" -body {
        set dir [scratch $id]
        lassign [odeladder emit dvcccta --sizes $file --out $dir] status out
        list $status [string match "*$file*" $out] [string match "*$value*" $out] [entries $dir]
    } -result {1 1 1 {}}
}

test emit-bad-keeps-old {a failed emit leaves the previous views untouched} -body {
    set dir [scratch keep]
    odeladder emit dvcccta --sizes $good_sizes --out $dir
    set before [lmap f {dvcccta.sch dvcccta.sym dvcccta.spice} {slurp [file join $dir $f]}]
    lassign [odeladder emit dvcccta --sizes [file join $root tests cases sizes_garbled.tcl] \
        --out $dir] status
    set after [lmap f {dvcccta.sch dvcccta.sym dvcccta.spice} {slurp [file join $dir $f]}]
    list $status [expr {$before eq $after}] [entries $dir]
} -result {1 1 {dvcccta.sch dvcccta.spice dvcccta.sym}}

test check-netlist-order {the netlist check refuses ports out of pin order} -body {
    set sizes [::odeladder::sizes::read $good_sizes]
    set table [::odeladder::dvcccta::devices $sizes $good_sizes]
    set text [slurp [file join $good_dir dvcccta.spice]]
    regsub {y1 y2 vcm} $text {y2 y1 vcm} text
    catch {::odeladder::xschem::CheckNetlist $text dvcccta $::odeladder::dvcccta::pins $table} m
    set m
} -match glob -result {netlist: .subckt dvcccta ports are 'y2 y1 vcm *', expected 'y1 y2 vcm *'}

test emit-usage {an unknown cell is a usage error (exit 2)} -body {
    lindex [odeladder emit nocell] 0
} -result 2

foreach d [glob -nocomplain -directory [temporaryDirectory] odeladder-xschem-[pid]-*] {
    file delete -force $d
}
cleanupTests
