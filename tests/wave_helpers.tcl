# Helpers of the wave_lp4 bench tests (tests/wave_benches.test, tests/signal_benches.test).
# The sourcing file sets root, work (its own scratch folder), netlist, design, caps_sizes,
# unit_sizes and behavioural first.

# The committed bench NAME once it exists, the built one until then
proc bench {name} {
    set committed [file join $::root benches $name.sp]
    if {[file isfile $committed]} { return $committed }
    return [file join $::root build benches $name.sp]
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Return the text of PATH with each PATTERN -> REPLACEMENT of SUBS applied (regsub, line by
# line); fails unless each pattern matches exactly one line.
proc variant {path subs} {
    set lines [split [slurp $path] \n]
    foreach {pattern replacement} $subs {
        set hits [lsearch -all -regexp $lines $pattern]
        if {[llength $hits] != 1} {
            error "variant: '$pattern' matches [llength $hits] lines of $path, not one"
        }
        set i [lindex $hits 0]
        lset lines $i [regsub -- $pattern [lindex $lines $i] $replacement]
    }
    return [join $lines \n]
}

# Run DECK with the files INCLUDES (and the parameter line PARAMS) in the run folder of test
# NAME and return its figures NAMES. PROCESS loads the kit's models at that corner.
proc run {name deck includes names {params {}} {process {}}} {
    set header [odeladder::spice::header -process $process -vdd_v 3.3 -include $includes]
    if {$params ne ""} { append header $params\n }
    return [odeladder::spice::run_deck $deck [file join $::work $name run] $header $names]
}

# Sizes the capacitors were drawn at: gm_gamma_us and mim_unit_ff
proc sizing {} {
    set caps [odeladder::sizes::read $::caps_sizes]
    set unit [odeladder::sizes::read $::unit_sizes]
    return [dict create \
        gm_gamma_us [odeladder::sizes::require $caps $::caps_sizes gm_gamma_us] \
        mim_unit_ff [odeladder::sizes::require $unit $::unit_sizes mim_unit_ff_typical]]
}

# Return the lines of the .subckt wave_lp4 block of the emitted netlist. The transistor cells
# that follow it must stay out of the run, so only this block is taken.
proc block {} {
    if {![file isfile $::netlist]} { error "block: $::netlist: no such file" }
    # xschem breaks a long line into continuation lines ('+ ...'); join them first.
    set lines [split [regsub -all {\n\+} [slurp $::netlist] { }] \n]
    set starts [lsearch -all -regexp $lines {(?i)^\s*\.subckt\s+wave_lp4\s}]
    if {[llength $starts] != 1} {
        error "block: $::netlist holds [llength $starts] .subckt wave_lp4 blocks, not one"
    }
    set start [lindex $starts 0]
    set end [lsearch -start $start -regexp $lines {(?i)^\s*\.ends\M}]
    if {$end < 0} { error "block: $::netlist: .subckt wave_lp4 has no .ends" }
    return [lrange $lines $start $end]
}

# Run DECK on the emitted cascade with behavioural cells at GM_RX.
proc behavioural {name deck names gm_rx} {
    set network [spit [file join $::work $name case wave_lp4.spice] "[join [block] \n]\n"]
    set sizes [sizing]
    set params [format {.param gm_gamma_us=%s gm_rx=%s mim_unit_ff=%s} \
        [dict get $sizes gm_gamma_us] $gm_rx [dict get $sizes mim_unit_ff]]
    return [run $name $deck [list $network $::behavioural] $names $params]
}

# Return "name: got G, want W +- T" for each figure of WANT (name -> {value tolerance}) that
# FIGURES misses. Empty when all agree.
proc misfits {figures want} {
    set bad {}
    dict for {name pair} $want {
        lassign $pair w tolerance
        set g [dict get $figures $name]
        if {!(abs($g - $w) <= $tolerance)} { lappend bad "$name: got $g, want $w +- $tolerance" }
    }
    return $bad
}

# Return the fc tolerance of the behavioural network as a fraction: the largest error
# N*unit/(gm*tau) - 1 of the four capacitors, plus 0.2 %. Fails when an element has no unit
# count or one that is not within a unit of gm*tau/unit.
proc fc_bound {} {
    set sizes [sizing]
    set gm_s [expr {[dict get $sizes gm_gamma_us] * 1e-6}]
    set unit_f [expr {[dict get $sizes mim_unit_ff] * 1e-15}]
    set counts [dict create]
    foreach line [block] {
        if {[regexp -nocase {^\s*xxc_(\w+)\s.*\sm=(\d+)\s*$} $line -> element count]} {
            dict set counts [string tolower $element] $count
        }
    }
    set worst 0
    foreach row [odeladder::caps::table [odeladder::prototype::read $::design] $gm_s] {
        if {[dict get $row method] ne "wave"} { continue }
        set element [string tolower [dict get $row name]]
        if {![dict exists $counts $element]} { error "fc_bound: no unit count for $element" }
        set count [dict get $counts $element]
        set units [expr {[dict get $row c_f] / $unit_f}]
        if {abs($count - $units) > 1} {
            error "fc_bound: $element has $count units where gm*tau takes [format %.2f $units]"
        }
        set worst [expr {max($worst, abs($count / $units - 1))}]
    }
    return [expr {$worst + 0.002}]
}
