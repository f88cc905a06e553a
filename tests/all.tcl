# tests/all.tcl -- runs every tests/*.test, each in its own tclsh from the project root, and ends
# with the one line 'N passed, N failed' (tcltest's counts, summed). Exit status 1 when N failed > 0.
#
# tests/misses lists known failing tests, one a line: 'NAME # reason'. A listed test that fails
# prints 'MISS NAME: reason' and is not counted as failed; a listed test that passes, or that no
# file runs, is counted as failed (remove it from the list). A skipped test, a file that prints
# no tcltest summary (a crash) and a file that runs past the time-out count as failed too.
#
#     tclsh tests/all.tcl            (make test)

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# Seconds one test file may run before it is stopped and counted as failed (a hung run only).
set file_timeout_s 1800

# Return a dict NAME -> reason from tests/misses; an entry without a reason is an error.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} { return $misses }
    set f [open $path r]
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} { continue }
        if {![regexp {^\s*(\S+)\s+#\s*(\S.*?)\s*$} $line -> name reason]} {
            close $f
            error "$path line $n: '$line' is not 'NAME # reason'"
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

set passed 0
set failed 0
set ran {}
set misses [read_misses [file join tests misses]]
set seen_pass {}
set seen_fail {}
foreach file [lsort [glob -nocomplain -directory tests *.test]] {
    set code [catch {
        exec timeout $file_timeout_s [info nameofexecutable] $file -verbose ps 2>@1
    } out options]
    set summary 0
    set names_failed {}
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend seen_pass $name
            continue
        }
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend names_failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            puts "SKIP $name: counted as failed (a test that can't run is no pass)"
            incr failed
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                      $line -> total p s f]} {
            set summary 1
            incr passed $p
            # Failures that printed no name (none expected) still count.
            incr failed [expr {max(0, $f - [llength $names_failed])}]
        }
    }
    foreach name $names_failed {
        lappend seen_fail $name
        if {[dict exists $misses $name]} {
            puts "MISS $name: [dict get $misses $name]"
        } else {
            incr failed
        }
    }
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"
            && [lindex [dict get $options -errorcode] 2] == 124} {
        puts "FAIL $file: stopped after $file_timeout_s s"
        incr failed
    } elseif {!$summary} {
        puts "FAIL $file: no tcltest summary (it crashed or never ran its tests)"
        incr failed
    }
}
dict for {name reason} $misses {
    if {$name in $seen_pass} {
        puts "FAIL $name passes: remove it from tests/misses"
        incr passed -1
        incr failed
    } elseif {$name ni $seen_fail} {
        puts "FAIL $name is listed in tests/misses but no file runs it: remove it from the list"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
