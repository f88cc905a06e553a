# Tests of the ngspice runner and figure parser (tcl/odeladder/spice.tcl): good figures, and the
# inputs that must fail with a clear message (missing deck, garbled output, missing figure,
# ngspice error, ngspice missing, time-out, a reused run folder, a bad header).
# Run from the project root: tclsh tests/spice.test   (needs ngspice; no kit models)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

# Return an empty run folder's path for the test NAME under build/tests/spice.
proc folder {name} {
    set dir [file join $::root build tests spice $name]
    file delete -force $dir
    return $dir
}

# Return the path of test NAME's run folder, as it is.
proc folder_path {name} { file join $::root build tests spice $name }

# Write TEXT as the deck of test NAME (beside its run folder) and return the deck's path.
proc deck {name text} {
    set dir [file join $::root build tests spice decks]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set f [open $path w]
    puts $f $text
    close $f
    return $path
}

# A divider whose figure is known: vdd = 3.3 V over 1 kohm + 2 kohm, v_mv = 2200 mV.
set divider {* divider of known ratio
R1 vdd out 1k
R2 out 0 2k
Vdd vdd 0 {vdd}
.control
op
let v_mv = 1000*v(out)
print v_mv
.endc
.end}
set plain [odeladder::spice::header -process {}]

test spice-1.1 {a deck runs and its figure is read} -body {
    set got [odeladder::spice::run_deck [deck divider $divider] [folder divider] $plain v_mv]
    expr {abs([dict get $got v_mv] - 2200) < 1e-6}
} -result 1
test spice-1.2 {the header sets vdd: 3.0 V gives 2000 mV} -body {
    set header [odeladder::spice::header -process {} -vdd_v 3.0]
    set got [odeladder::spice::run_deck [deck divider3 $divider] [folder divider3] $header v_mv]
    expr {abs([dict get $got v_mv] - 2000) < 1e-6}
} -result 1
test spice-1.3 {the run folder holds one thread's .spiceinit} -body {
    odeladder::spice::write_run [folder init] [deck init $divider] $plain
    set f [open [file join [folder_path init] .spiceinit]]
    set text [read $f]
    close $f
    regexp -line {^set num_threads=1$} $text
} -result 1

# parse: figure lines as print and meas write them
test spice-2.1 {parse reads print and meas lines} -body {
    odeladder::spice::parse "Circuit: * x\nfp_hz               =  2.000000e+08\nk = -7.9e-01\nn = 3 at= 5e6\nDoing analysis at TEMP = 27.0"
} -result {fp_hz 2.000000e+08 k -7.9e-01 n 3}
test spice-2.2 {a figure printed twice with one value is read once} -body {
    odeladder::spice::parse "a = 1.0\na = 1.000e+00"
} -result {a 1.0}

# garbled output must fail
test spice-3.1 {a nan figure fails} -body {
    odeladder::spice::parse "a = 1\nx = nan"
} -returnCodes error -result {spice: line 2 'x = nan': x is not a finite number}
test spice-3.2 {a figure 1.2.3 fails} -body {
    odeladder::spice::parse "x = 1.2.3"
} -returnCodes error -result {spice: line 1 'x = 1.2.3': x is not a finite number}
test spice-3.3 {an inf figure fails} -body {
    odeladder::spice::parse "x = inf"
} -returnCodes error -result {spice: line 1 'x = inf': x is not a finite number}
test spice-3.4 {a complex figure fails} -body {
    odeladder::spice::parse "x = 1.0e+00,2.0e-01"
} -returnCodes error -result {spice: line 1 'x = 1.0e+00,2.0e-01': x is not a finite number}
test spice-3.5 {a figure with no value fails} -body {
    odeladder::spice::parse "x = "
} -returnCodes error -result {spice: line 1 'x =': x is not a finite number}
test spice-3.6 {a figure printed twice with different values fails, in either order} -body {
    list [catch {odeladder::spice::parse "x = 1\nx = 2"} a] $a \
         [catch {odeladder::spice::parse "x = 2\nx = 1"} b] $b
} -result {1 {spice: x is printed twice, as 1 and 2} 1 {spice: x is printed twice, as 2 and 1}}
test spice-3.7 {a garbled figure from a real run fails} -body {
    set text [string map {{print v_mv} {print v_mv
echo "v_nan = nan"}} $divider]
    odeladder::spice::run_deck [deck nan $text] [folder nan] $plain v_mv
} -returnCodes error -match glob -result {spice: line * 'v_nan = nan': v_nan is not a finite number}

# missing things must fail
test spice-4.1 {a missing deck fails} -body {
    odeladder::spice::run_deck [file join $root benches nosuch.sp] [folder nodeck] $plain v_mv
} -returnCodes error -match glob -result {spice: deck */benches/nosuch.sp: no such file}
test spice-4.2 {a missing figure fails, naming it} -body {
    odeladder::spice::run_deck [deck missing $divider] [folder missing] $plain {v_mv i_ua}
} -returnCodes error -match glob -result {spice: */run.log prints no i_ua}
test spice-4.3 {an empty output misses every figure} -body {
    odeladder::spice::figures "" {a b}
} -returnCodes error -result {spice: the log prints no a, b}
test spice-4.4 {ngspice missing from PATH fails} -body {
    odeladder::spice::write_run [folder nongspice] [deck nongspice $divider] $plain
    set path $::env(PATH)
    set ::env(PATH) [file join $root build tests spice empty-path]
    try {
        odeladder::spice::run [folder_path nongspice]
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -result {spice: ngspice is not on PATH}
test spice-4.5 {a run that outlasts the time-out fails} -body {
    set text "* endless\nR1 a 0 1k\n.control\nlet i = 0\nwhile i ge 0\n  let i = i + 1\nend\n.endc\n.end"
    set odeladder::spice::timeout_s 2
    try {
        odeladder::spice::run_deck [deck endless $text] [folder endless] $plain v_mv
    } finally {
        set odeladder::spice::timeout_s 600
    }
} -returnCodes error -match glob -result {spice: *run.sp: ngspice did not finish in 2 s; see *}
test spice-4.6 {a missing kit model library fails} -body {
    set env_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $root build tests spice nokit]
    try {
        odeladder::spice::header -process tt
    } finally {
        set ::env(PDK_ROOT) $env_root
    }
} -returnCodes error -match glob -result {spice: the kit's model library */nokit/sky130A/* is missing}

# ngspice errors must fail
test spice-5.1 {an ngspice error line fails the run} -body {
    set text [string map {{let v_mv = 1000*v(out)} {let v_mv = 1000*v(nowhere)}} $divider]
    odeladder::spice::run_deck [deck badvec $text] [folder badvec] $plain v_mv
} -returnCodes error -match glob -result {spice: *: ngspice error: *}
test spice-5.2 {a fatal netlist error (non-zero exit) fails} -body {
    set text [string map {{R2 out 0 2k} {R2 out 0 {nopar}}} $divider]
    odeladder::spice::run_deck [deck fatal $text] [folder fatal] $plain v_mv
} -returnCodes error -match glob -result {spice: *: ngspice exited with status 1: *}
test spice-5.3 {a failed meas fails the run} -body {
    set text [string map {{print v_mv} {meas dc vx_v find v(out) at=5}} $divider]
    set text [string map {{op} {dc Vdd 0 3.3 0.1}} $text]
    odeladder::spice::run_deck [deck measfail $text] [folder measfail] $plain v_mv
} -returnCodes error -match glob -result {spice: *: ngspice error: *}

# the run folder and the header
test spice-6.1 {a folder that holds an earlier run is refused} -body {
    set dir [folder twice]
    odeladder::spice::write_run $dir [deck twice $divider] $plain
    odeladder::spice::write_run $dir [deck twice $divider] $plain
} -returnCodes error -match glob -result {spice: run folder */twice is not empty; each run needs a folder of its own}
test spice-6.2 {a deck without a title line is refused} -body {
    odeladder::spice::write_run [folder notitle] [deck notitle ".param a=1\n.end"] $plain
} -returnCodes error -match glob -result {spice: deck */notitle.sp: the first line must be its title}
test spice-6.3 {an unknown process is refused} -body {
    odeladder::spice::header -process nokit
} -returnCodes error -result {spice: header: process 'nokit' is not one of tt ss ff sf fs}
test spice-6.4 {a vdd that is not a number is refused} -body {
    odeladder::spice::header -process {} -vdd_v 3.3v
} -returnCodes error -result {spice: header: vdd '3.3v' is not a positive number of volts}
test spice-6.5 {a missing include is refused} -body {
    odeladder::spice::header -process {} -include [list [file join $root nosuch.spice]]
} -returnCodes error -match glob -result {spice: header: include */nosuch.spice: no such file}
test spice-6.6 {the header of a kit run} -body {
    odeladder::spice::header -process ss -temp_c -40 -vdd_v 3.0
} -match regexp -result {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss\n\.temp -40\n\.param vdd=3\.0\n$}

# Jobs side by side: three dividers at 3.0, 3.3 and 3.6 V, read back in their own order
proc jobs {prefix} {
    set jobs {}
    foreach vdd {3.0 3.3 3.6} {
        set name $prefix-$vdd
        odeladder::spice::write_run [folder $name] [deck $name $::divider] \
            [odeladder::spice::header -process {} -vdd_v $vdd]
        lappend jobs [dict create folder [folder_path $name] vdd $vdd]
    }
    return $jobs
}
proc divider_mv {job text} {
    format %.1f [dict get [odeladder::spice::figures $text v_mv] v_mv]
}
test spice-7.1 {jobs one and two at a time give their results in the jobs' order} -body {
    list [odeladder::spice::run_jobs [jobs one] 1 divider_mv] \
        [odeladder::spice::run_jobs [jobs two] 2 divider_mv]
} -result {{2000.0 2200.0 2400.0} {2000.0 2200.0 2400.0}}
test spice-7.2 {a job whose run fails fails the lot} -body {
    set jobs [jobs broken]
    set bad broken-nothing
    odeladder::spice::write_run [folder $bad] [deck $bad [string map {v(out) v(nothing)} $::divider]] $plain
    lset jobs 1 [dict create folder [folder_path $bad]]
    odeladder::spice::run_jobs $jobs 2 divider_mv
} -returnCodes error -match glob -result {spice: *broken-nothing*nothing*}

cleanupTests
