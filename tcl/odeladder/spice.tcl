# odeladder::spice -- ngspice batch runs of the project's benches, and their figures.
#
# A run is one folder: run.sp (the bench deck's title line, then a header that loads the models,
# sets the temperature and vdd and includes the cells, then the rest of the deck), .spiceinit
# (one thread; the kit's compatibility mode) and run.log (all that ngspice printed). A bench
# prints its figures as lines 'name = number', in the unit of the name.
#
#     set header [odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3 \
#                     -include {netlist/dvcccta.spice}]
#     set figures [odeladder::spice::run_deck benches/ports.sp build/runs/ports-tt $header \
#                     {rx_ohm gm_gamma_us}]
#
# Every failure is an error whose message starts "spice: ": ngspice missing, an ngspice error
# line or a non-zero exit, a run that outlasts timeout_s, a missing expected figure, a figure
# whose value is not a finite number, and a figure printed twice with different values.

namespace eval ::odeladder::spice {
    namespace export header write_run run start finish parse figures run_deck
    # A run still going after this many seconds is stopped and fails. It bounds a hung run only;
    # no result is ever taken from a run's duration.
    variable timeout_s 600
    # The kit's model library (sections tt ss ff sf fs), under $PDK_ROOT (default /opt/pdk).
    variable kit_lib sky130A/libs.tech/combined/sky130.lib.spice
    variable processes {tt ss ff sf fs}
    # A decimal number as ngspice prints it; nan, inf and complex pairs are not numbers here.
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # ngspice lines that make a run's results worthless (modelled on the list signoff reads a
    # log with): error lines, aborts, evaluation failures, a failed meas.
    variable error_lines (?i)[join {
        {^\s*(error\M|fatal\M)}
        {simulation\(s\) aborted|interrupted due to error|timestep too small}
        {no such command|no such vector|is not available|can't evaluate}
        {^\s*undefined parameter|unable to open input file}
        {too (few|many) parameters for subcircuit}
        {^\s*meas\S*\s+\w+\s+\S+.*failed!}
    } |]
}

# Return the path of the kit's model library, or fail if the kit is not on this machine.
proc ::odeladder::spice::kit_library {} {
    variable kit_lib
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set root $::env(PDK_ROOT) }
    set path [file join $root $kit_lib]
    if {![file isfile $path]} {
        error "spice: the kit's model library $path is missing"
    }
    return $path
}

# Return the header lines of a run as text. Options:
#   -process P   kit process section (tt ss ff sf fs); empty: no kit models (behavioural cells)
#   -temp_c T    simulation temperature, degrees Celsius (default 27)
#   -vdd_v V     supply, volts: '.param vdd=V' (default 3.3)
#   -include F   list of SPICE files to include (the cells), made absolute
# Fails on an unknown option or process, a value that is not a number, or a missing file.
proc ::odeladder::spice::header {args} {
    variable processes
    set opt [dict create -process tt -temp_c 27 -vdd_v 3.3 -include {}]
    if {[llength $args] % 2} { error "spice: header takes option-value pairs: $args" }
    foreach {key value} $args {
        if {![dict exists $opt $key]} {
            error "spice: header: unknown option $key (one of [join [dict keys $opt] {, }])"
        }
        dict set opt $key $value
    }
    set lines {}
    set process [dict get $opt -process]
    if {$process ne ""} {
        if {$process ni $processes} {
            error "spice: header: process '$process' is not one of $processes"
        }
        lappend lines ".lib [kit_library] $process"
    }
    set temp_c [dict get $opt -temp_c]
    if {![regexp $::odeladder::spice::number $temp_c]} {
        error "spice: header: temperature '$temp_c' is not a number of degrees Celsius"
    }
    set vdd_v [dict get $opt -vdd_v]
    if {![regexp $::odeladder::spice::number $vdd_v] || !($vdd_v > 0)} {
        error "spice: header: vdd '$vdd_v' is not a positive number of volts"
    }
    lappend lines ".temp $temp_c" ".param vdd=$vdd_v"
    foreach path [dict get $opt -include] {
        if {![file isfile $path]} { error "spice: header: include $path: no such file" }
        lappend lines ".include [file normalize $path]"
    }
    return "[join $lines \n]\n"
}

# Write a run folder FOLDER: run.sp is the first line (title) of the deck DECK, then HEADER
# (text from header), then the rest of the deck; .spiceinit asks for one thread.
# FOLDER is made; it must not hold an earlier run. Returns the path of run.sp.
proc ::odeladder::spice::write_run {folder deck header} {
    if {![file isfile $deck]} { error "spice: deck $deck: no such file" }
    if {[file exists $folder] && [llength [glob -nocomplain -directory $folder -types {f d hidden} *]]} {
        error "spice: run folder $folder is not empty; each run needs a folder of its own"
    }
    set f [open $deck r]
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] eq "" || [string match .* [string trim [lindex $lines 0]]]} {
        error "spice: deck $deck: the first line must be its title"
    }
    file mkdir $folder
    set run [file join $folder run.sp]
    set f [open $run w]
    puts $f [lindex $lines 0]
    puts -nonewline $f $header
    puts $f [join [lrange $lines 1 end] \n]
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $f
    return $run
}

# Run ngspice in batch on FOLDER/run.sp (made by write_run), one thread, in FOLDER; the log is
# FOLDER/run.log. Returns the log's text. Fails if ngspice is missing, exits non-zero, runs past
# timeout_s seconds, or prints an error line.
proc ::odeladder::spice::run {folder} {
    return [finish $folder [start $folder]]
}

# Start the run of FOLDER (as run does) in the background and return its channel, which finish
# takes. Runs started this way go on side by side.
proc ::odeladder::spice::start {folder} {
    variable timeout_s
    set run [file join $folder run.sp]
    if {![file isfile $run]} { error "spice: $run: no such file (write_run makes it)" }
    foreach tool {ngspice timeout stdbuf env} {
        if {[Which $tool] eq ""} { error "spice: $tool is not on PATH" }
    }
    set folder [file normalize $folder]
    set log [file join $folder run.log]
    return [open [list | env -C $folder OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=$folder \
        timeout $timeout_s stdbuf -oL ngspice -b run.sp >& $log] w]
}

# Wait for the run of FOLDER on CHANNEL (from start) and return its log's text; fails as run
# does.
proc ::odeladder::spice::finish {folder channel} {
    variable timeout_s
    set run [file join $folder run.sp]
    set log [file join [file normalize $folder] run.log]
    set code [catch {close $channel} message options]
    set text ""
    if {[file isfile $log]} {
        set f [open $log r]
        set text [read $f]
        close $f
    }
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 124} {
            error "spice: $run: ngspice did not finish in $timeout_s s; see $log"
        }
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            error "spice: $run: ngspice exited with status [lindex $ec 2]:\
                [Errors $text 2]; see $log"
        }
        error "spice: $run: ngspice could not run: $message"
    }
    set found [Errors $text 2]
    if {$found ne ""} { error "spice: $run: ngspice error: $found; see $log" }
    return $text
}

# Run the prepared JOBS (dicts, each with the folder that write_run filled), LIMIT at a time,
# and return the results of COLLECT (a command prefix called with the job and its log text), in
# the order of JOBS. On a failure the runs still going are waited for, so that none outlives it,
# and the error is raised again.
proc ::odeladder::spice::run_jobs {jobs limit collect} {
    set waiting $jobs
    set running {}
    set results {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $limit} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lappend running [list $job [start [dict get $job folder]]]
        }
        lassign [lindex $running 0] job channel
        set running [lrange $running 1 end]
        if {[catch {{*}$collect $job [finish [dict get $job folder] $channel]} result options]} {
            foreach other $running { catch {close [lindex $other 1]} }
            return -options $options $result
        }
        lappend results $result
    }
    return $results
}

# Return the path of the program NAME on $PATH, or empty (read now, not from a cache).
proc ::odeladder::spice::Which {name} {
    if {![info exists ::env(PATH)]} { return "" }
    foreach dir [split $::env(PATH) :] {
        set path [file join $dir $name]
        if {$dir ne "" && [file isfile $path] && [file executable $path]} { return $path }
    }
    return ""
}

# Return up to MAX of the error lines of the log TEXT, joined by ' | ' (empty: none).
proc ::odeladder::spice::Errors {text max} {
    variable error_lines
    set found {}
    foreach line [split $text \n] {
        if {[regexp -- $error_lines $line]} { lappend found [string trim $line] }
    }
    return [join [lrange $found 0 [expr {$max - 1}]] { | }]
}

# Return a dict name -> value of the figure lines 'name = value ...' in the log TEXT (the form
# that print and meas write; text after the value is allowed; a name printed twice keeps the
# first spelling of its value). A name is a word that starts
# with a letter or _. Fails on a value that is not a finite decimal number (nan, inf,
# 1.2.3, a complex pair) and on a name printed twice with different values.
proc ::odeladder::spice::parse {text} {
    variable number
    set figures [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} { continue }
        if {![regexp $number $value]} {
            error "spice: line $n '[string trim $line]': $name is not a finite number"
        }
        if {![dict exists $figures $name]} {
            dict set figures $name $value
        } elseif {[dict get $figures $name] != $value} {
            error "spice: $name is printed twice, as [dict get $figures $name] and $value"
        }
    }
    return $figures
}

# Return the dict of the figures NAMES (a list) from the log TEXT, as parse reads them.
# Fails, naming them, when any is missing. WHERE names the log in the message.
proc ::odeladder::spice::figures {text names {where "the log"}} {
    set all [parse $text]
    set missing {}
    set figures [dict create]
    foreach name $names {
        if {[dict exists $all $name]} {
            dict set figures $name [dict get $all $name]
        } else {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "spice: $where prints no [join $missing {, }]"
    }
    return $figures
}

# Run the deck DECK under HEADER in the new run folder FOLDER and return the dict of its
# figures NAMES (each in the unit of its name). Fails as write_run, run and figures do.
proc ::odeladder::spice::run_deck {deck folder header names} {
    write_run $folder $deck $header
    set text [run $folder]
    return [figures $text $names [file join $folder run.log]]
}
