#!/usr/bin/env tclsh
# Tune map of a cell through the behavioural cascade, and the control range its rule gives
# (doc/wave_lp4.md, section Control range; make tunemap).

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set options [dict create netlist [file join $root build netlist dvcccta.spice] jobs 4 \
    runs [file join $root build tune_map] one {}]
foreach {key value} $argv {
    if {![regexp {^--(netlist|jobs|runs|one)$} $key -> name]} { error "tune_map: unknown option $key" }
    dict set options $name $value
}
set limits [file join $root signoff wave_lp4.limits.toml]
set tree [file join $root sizes bias_tree.tcl]
set corners [lindex [odeladder::corners::read $limits] 1]
set irefs [odeladder::tune::points [odeladder::sizes::read $tree] $tree]
set nominal [odeladder::sizes::require [odeladder::sizes::read $tree] $tree iref_ua]
set runs [dict get $options runs]

# Header of CORNER with the cell netlist
proc header {corner includes} {
    odeladder::spice::header -process [dict get $corner process] -temp_c [dict get $corner temp] \
        -vdd_v [dict get $corner vdd] -include $includes
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# One job, run in a child: 'ports CORNER IBSCALE' prints gamma*gm in uS, 'tune CORNER LAW'
# prints the tune bench's report
proc job {kind name value} {
    global root runs corners options
    set corner [odeladder::corners::find $corners $name]
    if {$kind eq "ports"} {
        set text [slurp [file join $root benches ports.sp]]
        if {[regsub -line {^\.param ibscale=1$} $text ".param ibscale=$value" text] != 1} {
            error "tune_map: benches/ports.sp has no '.param ibscale=1' line"
        }
        set folder [file join $runs ports $name-$value]
        file mkdir [file dirname $folder]
        set deck $folder.sp
        set f [open $deck w]
        puts -nonewline $f $text
        close $f
        set figures [odeladder::spice::run_deck $deck $folder \
            [header $corner [list [dict get $options netlist]]] {gm_gamma_us}]
        puts [dict get $figures gm_gamma_us]
        return
    }

    # The emitted cascade with the behavioural cells, the corner's MIM unit and the law
    set lines [split [regsub -all {\n\+} [slurp [file join $root netlist wave_lp4.spice]] { }] \n]
    set start [lsearch -regexp $lines {(?i)^\s*\.subckt\s+wave_lp4\s}]
    set end [lsearch -start $start -regexp $lines {(?i)^\s*\.ends\M}]
    set folder [file join $runs tune $name]
    file mkdir $folder
    set network [file join $folder wave_lp4.spice]
    set f [open $network w]
    puts $f [join [lrange $lines $start $end] \n]
    close $f
    set unit [odeladder::sizes::read [file join $root sizes mim_unit.tcl]]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    set unit_ff [odeladder::sizes::require $unit [file join $root sizes mim_unit.tcl] mim_unit_ff_$cap]
    set params ".param mim_unit_ff=$unit_ff"
    set i 0
    foreach {s g} $value {
        incr i
        append params " law_s$i=$s law_g$i=$g"
    }
    # The cascade is behavioural, so the kit stays out: its own cap_mim_m3_1 would clash
    set header [odeladder::spice::header -process {} -vdd_v [dict get $corner vdd] \
        -include [list $network [file join $root tests cases wave_tuned.spice]]]
    odeladder::spice::write_run [file join $folder run] [file join $root benches tune.sp] "$header$params\n"
    puts [odeladder::tune::report [odeladder::spice::run [file join $folder run]] $::tree]
}

if {[dict get $options one] ne ""} {
    job {*}[dict get $options one]
    exit 0
}

# Run JOBS (each {kind corner value}) N at a time; returns job -> output
proc pool {jobs} {
    global options argv0
    set waiting $jobs
    set running {}
    set results [dict create]
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < [dict get $options jobs]} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set pipe [open |[list [info nameofexecutable] $argv0 --netlist [dict get $options netlist] \
                --runs [dict get $options runs] --one $job 2>@1] r]
            lappend running [list $job $pipe]
        }
        lassign [lindex $running 0] job pipe
        set running [lrange $running 1 end]
        set text [read $pipe]
        if {[catch {close $pipe} message]} { error "tune_map: $job failed: $text $message" }
        dict set results $job [string trim $text]
    }
    return $results
}

file delete -force $runs
set start [clock seconds]
set jobs {}
foreach corner $corners {
    foreach iref $irefs {
        lappend jobs [list ports [dict get $corner name] [format %.6g [expr {$iref / $nominal}]]]
    }
}
set gm [pool $jobs]

set jobs {}
foreach corner $corners {
    set law {}
    foreach iref $irefs {
        set s [format %.6g [expr {$iref / $nominal}]]
        lappend law $s [dict get $gm [list ports [dict get $corner name] $s]]
    }
    lappend jobs [list tune [dict get $corner name] $law]
}
set maps [pool $jobs]

# Tables: gamma*gm, fc per point, crossings and the range
puts "| iref (uA) | [join [lmap c $corners {dict get $c name}] { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
set i 0
foreach iref $irefs {
    incr i
    set cells {}
    foreach corner $corners {
        set s [format %.6g [expr {$iref / $nominal}]]
        set g [dict get $gm [list ports [dict get $corner name] $s]]
        set report [dict get $maps [lindex $jobs [lsearch -index 1 $jobs [dict get $corner name]]]]
        regexp -line "^tune_map $i \\S+ (\\S+) (\\S+) " $report -> decays fc
        lappend cells [format "%.1f uS, %.3f MHz%s" $g $fc [expr {$decays ? "" : " (no decay)"}]]
    }
    puts [format "| %.4g | %s |" $iref [join $cells { | }]]
}
puts ""
set low {}
set high {}
foreach job $jobs {
    set name [lindex $job 1]
    set figures [odeladder::spice::parse [dict get $maps $job]]
    set at [lmap key {iref_2p5_ua iref_7p5_ua} {
        expr {[dict exists $figures $key] ? [format %.4g [dict get $figures $key]] : "not reached"}
    }]
    puts "$name: 2.5 MHz at [lindex $at 0] uA, 7.5 MHz at [lindex $at 1] uA"
    if {[dict exists $figures iref_2p5_ua]} { lappend low [dict get $figures iref_2p5_ua] }
    if {[dict exists $figures iref_7p5_ua]} { lappend high [dict get $figures iref_7p5_ua] }
}
if {[llength $low] == [llength $corners] && [llength $high] == [llength $corners]} {
    puts [format "control range by the rule: %.4g to %.4g uA (0.75 x %.4g, 1.25 x %.4g)" \
        [expr {0.75 * [tcl::mathfunc::min {*}$low]}] [expr {1.25 * [tcl::mathfunc::max {*}$high]}] \
        [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
} else {
    puts "control range by the rule: undecided, a corner's points do not reach 2.5 or 7.5 MHz"
    exit 1
}
puts "tune_map_s = [expr {[clock seconds] - $start}]"
