# Tests of the MIM unit and the capacitor unit counts (tcl/odeladder/mim.tcl).
#     tclsh tests/mim.test        (from the project root; needs ngspice and the kit)
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder
if {![namespace exists ::odeladder::mim]} { source [file join $root tcl odeladder mim.tcl] }

set tmproot [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    odeladder-mim-test-[pid]]
file delete -force $tmproot
file mkdir $tmproot
temporaryDirectory $tmproot

# Relative difference of A from B
proc off {a b} { expr {abs($a - $b) / abs($b)} }

# Return an empty run folder for NAME under build/tests/mim.
proc folder {name} {
    set dir [file join $::root build tests mim $name]
    file delete -force $dir $dir.sp
    return $dir
}

# Call ARGS; return {1 message} on an error, {0 result} otherwise.
proc attempt {args} {
    list [catch {uplevel 1 $args} result] $result
}

# The measured unit, one ngspice run for every test that needs it (about 40 s)
proc measured {} {
    if {![info exists ::measured]} { set ::measured [::odeladder::mim::measure_unit [folder unit]] }
    return $::measured
}

# Hand figures of the unit, C = ca (W + dw) (L + dw), W = L = 10 um. ca and dw are the kit's
# sw_cap_mim_ca and sw_cap_mim_dw in libs.tech/combined/continuous/parameters_cap_{nom,low,high}.spice
# at corner_factor 1:
#   nom   ca = 2e-15 F/um^2,               dw = 1.5e-7 m = 0.15 um    -> 206.045 fF
#   low   ca = 2e-15 - 2.2e-16 = 1.78e-15, dw = 1.5e-7 - 9.5e-8 = 0.055 um -> 179.9634 fF
#   high  ca = 2e-15 + 2.3e-16 = 2.23e-15, dw = 1.5e-7 + 9.5e-8 = 0.245 um -> 234.0609 fF
set hand_ff [dict create typical [expr {2e-15 * 10.15 ** 2 * 1e15}] \
    low [expr {1.78e-15 * 10.055 ** 2 * 1e15}] high [expr {2.23e-15 * 10.245 ** 2 * 1e15}]]
set unit_f 206.045e-15

# Measuring the unit

test mim-1.1 {the typical unit is 2e-15 F/um^2 * (10 + 0.15)^2 um^2 = 206.045 fF within 0.1 %; twice it is not} -body {
    set typical [dict get [measured] typical]
    list [format %.3f [dict get $hand_ff typical]] [expr {[off $typical 206.045] < 1e-3}] \
        [expr {[off [expr {2 * $typical}] 206.045] < 1e-3}] [expr {[off [expr {$typical / 2}] 206.045] < 1e-3}]
} -result {206.045 1 0 0}

test mim-1.2 {the low and high units match their hand figures within 0.1 %, and low < typical < high} -body {
    set m [measured]
    list [format %.4f [dict get $hand_ff low]] [format %.4f [dict get $hand_ff high]] \
        [expr {[off [dict get $m low] 179.9634] < 1e-3}] [expr {[off [dict get $m high] 234.0609] < 1e-3}] \
        [expr {[dict get $m low] < [dict get $m typical] && [dict get $m typical] < [dict get $m high]}]
} -result {179.9634 234.0609 1 1 1}

test mim-1.3 {the run folder holds the deck, the two corner circuits and the log, and asks for one thread} -body {
    measured
    set dir [file join $root build tests mim unit]
    list [lsort [lmap path [concat [glob -directory $dir *] [glob -directory $dir -types hidden .spice*]] {file tail $path}]] \
        [regexp -line {^set num_threads=1$} [viewFile [file join $dir .spiceinit]]] \
        [regexp -line {^\.lib \S+ ll$} [viewFile [file join $dir low.sp]]] \
        [regexp -line {^\.lib \S+ hh$} [viewFile [file join $dir high.sp]]]
} -result {{.spiceinit high.sp low.sp run.log run.sp} 1 1 1}

test mim-1.4 {a run folder that holds an earlier run is refused} -body {
    set dir [folder busy]
    file mkdir $dir
    close [open [file join $dir run.sp] w]
    attempt ::odeladder::mim::measure_unit $dir
} -match glob -result {1 {spice: run folder * is not empty; each run needs a folder of its own}}

test mim-1.5 {a kit that is not on this machine fails before any run} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $tmproot nokit]
    try {
        attempt ::odeladder::mim::measure_unit [folder nokit]
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
    }
} -match glob -result {1 {spice: the kit's model library */nokit/sky130A/libs.tech/combined/sky130.lib.spice is missing}}

test mim-1.6 {a missing, negative, zero or non-finite unit in the log, or units out of order, fail naming the log} -body {
    set good "mim_typical_ff = 206.045\nmim_low_ff = 179.9634\nmim_high_ff = 234.0609\n"
    set result [list [::odeladder::mim::Figures $good run.log]]
    foreach text [list "mim_typical_ff = 206.045\nmim_high_ff = 234.0609\n" \
                      [string map {179.9634 -179.9634} $good] [string map {234.0609 0} $good] \
                      [string map {206.045 nan} $good] [string map {206.045 1e999} $good] [string map {179.9634 206.045} $good]] {
        lappend result [lindex [attempt ::odeladder::mim::Figures $text run.log] 1]
    }
    join $result \n
} -result {typical 206.045 low 179.9634 high 234.0609
spice: run.log prints no mim_low_ff
mim: run.log: mim_low_ff '-179.9634' is not a finite positive number
mim: run.log: mim_high_ff '0' is not a finite positive number
spice: line 1 'mim_typical_ff = nan': mim_typical_ff is not a finite number
mim: run.log: mim_typical_ff '1e999' is not a finite positive number
mim: run.log: the units are not in order low < typical < high (206.045, 206.045, 234.0609 fF)}

# Unit counts

test mim-2.1 {12.83 pF of 206.045 fF units is 62 units} -body {
    ::odeladder::mim::units 12.83e-12 $unit_f
} -result 62

test mim-2.2 {counts round to the nearest unit on both sides of a half unit} -body {
    set result {}
    foreach count {62.4999 62.5001 149.4999 149.5001 1.4999 1.5001} {
        lappend result [::odeladder::mim::units [expr {$count * $unit_f}] $unit_f]
    }
    set result
} -result {62 63 149 150 1 2}

test mim-2.3 {a capacitor below half a unit still takes one unit} -body {
    list [::odeladder::mim::units [expr {0.4999 * $unit_f}] $unit_f] \
        [::odeladder::mim::units 1e-18 $unit_f]
} -result {1 1}

test mim-2.4 {a zero, negative or non-numeric capacitor or unit fails} -body {
    set result {}
    foreach {cd unit} [list 0 $unit_f -12.83e-12 $unit_f abc $unit_f {} $unit_f 1e999 $unit_f \
                           12.83e-12 0 12.83e-12 -1e-15 12.83e-12 fF] {
        lappend result [lindex [attempt ::odeladder::mim::units $cd $unit] 0]
    }
    list $result [lindex [attempt ::odeladder::mim::units -1 $unit_f] 1]
} -result {{1 1 1 1 1 1 1 1} {mim: capacitor '-1' is not a finite positive number}}

test mim-2.5 {wave_lp4 at 1053 uS: Cd = e gm / (2 w0), 12.83 pF and 30.98 pF within 0.1 %, 62 and 150 units} -body {
    set rows [::odeladder::mim::size_caps [::odeladder::prototype::read designs/wave_lp4.tcl] 1053e-6 $unit_f]
    set result {}
    foreach row $rows {
        dict with row {}
        set hand [expr {$value == 0.7654 ? 12.83 : 30.98}]
        lappend result [list $element $units [expr {[off [expr {$cd_f * 1e12}] $hand] < 1e-3}] \
            [expr {[off $drawn_f [expr {$units * $unit_f}]] < 1e-12}] \
            [expr {abs($error_pct - 100 * ($drawn_f / $cd_f - 1)) < 1e-9}]]
    }
    set result
} -result {{L1 62 1 1 1} {C1 150 1 1 1} {L2 150 1 1 1} {C2 62 1 1 1}}

test mim-2.6 {the drawn error is below half a unit: -0.41 % for L1 and -0.23 % for C1} -body {
    set rows [::odeladder::mim::size_caps [::odeladder::prototype::read designs/wave_lp4.tcl] 1053e-6 $unit_f]
    lmap row $rows { format %.2f [dict get $row error_pct] }
} -result {-0.41 -0.23 -0.23 -0.41}

test mim-2.7 {size_caps refuses a gm or a unit that is not positive} -body {
    set p [::odeladder::prototype::read designs/wave_lp4.tcl]
    list [lindex [attempt ::odeladder::mim::size_caps $p 0 $unit_f] 0] \
        [lindex [attempt ::odeladder::mim::size_caps $p 1053e-6 0] 1]
} -result {1 {mim: unit '0' is not a finite positive number}}

# Reading the tables

test mim-3.1 {the unit table reads into w, l and the three units} -body {
    ::odeladder::mim::read_unit_table tests/cases/mim_unit_good.tcl
} -result {w_um 10 l_um 10 typical 206.045 low 179.9634 high 234.0609}

test mim-3.2 {a missing unit table fails naming the file} -body {
    attempt ::odeladder::mim::read_unit_table tests/cases/mim_unit_none.tcl
} -result {1 {sizes: tests/cases/mim_unit_none.tcl: no such file}}

test mim-3.3 {a unit table without the low unit fails naming the file and the entry} -body {
    attempt ::odeladder::mim::read_unit_table tests/cases/mim_unit_missing.tcl
} -result {1 {sizes: tests/cases/mim_unit_missing.tcl: mim_unit_ff_low is missing}}

test mim-3.4 {a garbled line of the unit table fails naming the file and the line} -body {
    attempt ::odeladder::mim::read_unit_table tests/cases/mim_unit_garbled.tcl
} -result {1 {sizes: tests/cases/mim_unit_garbled.tcl: line 4: a line takes a name and one value: size mim_unit_ff_typical 206.045 fF}}

test mim-3.5 {a unit table whose low and high units are swapped fails naming the file} -body {
    attempt ::odeladder::mim::read_unit_table tests/cases/mim_unit_swapped.tcl
} -result {1 {mim: tests/cases/mim_unit_swapped.tcl: the units are not in order low < typical < high (234.0609, 206.045, 179.9634 fF)}}

test mim-3.6 {a missing capacitor table fails naming the file} -body {
    attempt ::odeladder::mim::read_cap_table tests/cases/mim_caps_none.tcl {L1 C1 L2 C2}
} -result {1 {sizes: tests/cases/mim_caps_none.tcl: no such file}}

test mim-3.7 {a capacitor table without C2 fails naming the file and the entry} -body {
    attempt ::odeladder::mim::read_cap_table tests/cases/mim_caps_missing.tcl {L1 C1 L2 C2}
} -result {1 {sizes: tests/cases/mim_caps_missing.tcl: cd_c2_units is missing}}

test mim-3.8 {a count that is not whole, or a line that is not a size line, fails naming the file} -body {
    list [attempt ::odeladder::mim::read_cap_table tests/cases/mim_caps_garbled.tcl {L1 C1 L2 C2}] \
        [attempt ::odeladder::mim::read_cap_table tests/cases/mim_caps_line.tcl {L1 C1 L2 C2}]
} -result {{1 {sizes: tests/cases/mim_caps_garbled.tcl: cd_c1_units = '150.5' is not a whole number}} {1 {sizes: tests/cases/mim_caps_line.tcl: line 5: not a 'size NAME VALUE' line: cd_l2_units = 150}}}

# Writing the tables

test mim-4.1 {a unit table written and read back gives the figures, and its first line says it is generated} -body {
    set path [file join $tmproot mim_unit.tcl]
    set figures {typical 206.0450001 low 179.96338450 high 234.06085575}
    ::odeladder::mim::write_unit_table $path $figures "the kit's cap_mim_m3_1 model (ngspice AC at 1 MHz)"
    set back [::odeladder::mim::read_unit_table $path]
    set first [lindex [split [viewFile $path] \n] 0]
    list $first [dict get $back w_um] [dict get $back l_um] \
        [lmap corner {typical low high} {expr {[off [dict get $back $corner] [dict get $figures $corner]] < 1e-6}}] \
        [glob -nocomplain -directory $tmproot *.part]
} -result {{# Generated by bin/odeladder mimunit from the kit's cap_mim_m3_1 model (ngspice AC at 1 MHz); do not edit} 10 10 {1 1 1} {}}

# write_cap_table takes the prototype and the cell, which the table names (mim-4.2b), so that
# emit can refuse counts made for another ladder or cell
test mim-4.2 {a capacitor table written and read back gives the counts, each line with its wanted and drawn pF} -body {
    set path [file join $tmproot wave_lp4.tcl]
    set prototype [::odeladder::prototype::read designs/wave_lp4.tcl]
    set rows [::odeladder::mim::size_caps $prototype 1053e-6 $unit_f]
    ::odeladder::mim::write_cap_table $path $rows 1053 $unit_f "designs/wave_lp4.tcl, sizes/mim_unit.tcl and the ports bench at tt on netlist/dvcccta.spice" \
        $prototype [::odeladder::mim::cell_identity tests/cases/mim_cell_small.spice]
    set lines [split [viewFile $path] \n]
    list [lindex $lines 0] [::odeladder::mim::read_cap_table $path {L1 C1 L2 C2}] \
        [dict get [::odeladder::sizes::read $path] gm_gamma_us] [lsearch -inline $lines {size cd_l1_units*}]
} -result {{# Generated by bin/odeladder capsize from designs/wave_lp4.tcl, sizes/mim_unit.tcl and the ports bench at tt on netlist/dvcccta.spice; do not edit} {L1 62 C1 150 L2 150 C2 62} 1053 {size cd_l1_units 62   ;# wanted 12.827 pF, drawn 12.775 pF}}

test mim-4.2b {the table's third and fourth lines name the prototype's cut-off and elements and the cell} -body {
    lrange [split [viewFile [file join $tmproot wave_lp4.tcl]] \n] 2 3
} -result {{# prototype: fc 5 MHz, source 1, load 1, L1 series L 0.7654, C1 shunt C 1.8485, L2 series L 1.8485, C2 shunt C 0.7654} {# cell: dvcccta sha256 b79e34a296d3615ee80ee1cc787ab1552a535499ea37c22bed06b114f28c782f (tests/cases/mim_cell_small.spice)}}

test mim-4.3 {a write into a missing folder fails naming the file and leaves nothing behind} -body {
    set path [file join $tmproot absent mim_unit.tcl]
    list [lindex [attempt ::odeladder::mim::write_unit_table $path {typical 206 low 180 high 234} note] 0] \
        [file exists $path] [file exists $path.part]
} -result {1 0 0}

test mim-4.4 {a failed write leaves the earlier table as it was} -body {
    set path [file join $tmproot kept.tcl]
    ::odeladder::mim::write_unit_table $path {typical 206 low 180 high 234} note
    set before [viewFile $path]
    set result [attempt ::odeladder::mim::write_unit_table $path {typical 206 low 180 high -1} note]
    list $result [string equal $before [viewFile $path]]
} -match glob -result {{1 {mim: */kept.tcl: high unit '-1' is not a finite positive number}} 1}

# capsize takes the cell's identity for the table, and the table read back passes its check
test mim-4.5 {capsize sizes wave_lp4 from a unit table at 1053 uS and writes the capacitor table} -body {
    set out [file join $tmproot capsize.tcl]
    set cell [::odeladder::mim::cell_identity tests/cases/mim_cell_small.spice]
    set rows [::odeladder::mim::capsize designs/wave_lp4.tcl tests/cases/mim_unit_good.tcl $out 1053 note $cell]
    list [lmap row $rows {dict get $row units}] [::odeladder::mim::read_cap_table $out {L1 C1 L2 C2}] \
        [::odeladder::mim::check_cap_table $out [::odeladder::prototype::read designs/wave_lp4.tcl] $cell]
} -result {{62 150 150 62} {L1 62 C1 150 L2 150 C2 62} {}}

# Command line

test mim-5.1 {an unknown option, an odd option list or an --out that is a folder is a usage error} -body {
    set result {}
    foreach {command arguments} [list cli_mimunit {--output x} cli_mimunit {--out} \
                                      cli_capsize {--gm-us 1053} cli_capsize [list --out $tmproot]] {
        catch {::odeladder::mim::$command {*}$arguments} message options
        lappend result [dict get $options -errorcode]
    }
    lappend result $message
} -result [list {ODELADDER USAGE} {ODELADDER USAGE} {ODELADDER USAGE} {ODELADDER USAGE} "capsize: --out $tmproot is a folder"]

test mim-5.2 {capsize refuses a cell netlist that is missing or has no dvcccta before the bench runs} -body {
    set runs [file join $tmproot runs-5.2]
    list [attempt ::odeladder::mim::cli_capsize --netlist tests/cases/none.spice --runs $runs] \
        [attempt ::odeladder::mim::cli_capsize --netlist tests/cases/wave_rc.spice --runs $runs] \
        [file exists $runs]
} -result {{1 {mim: the cell netlist tests/cases/none.spice: no such file}} {1 {mim: the cell netlist tests/cases/wave_rc.spice has no .subckt dvcccta}} 0}

# The transconductance the capacitors are sized from

# The bench runs on the cell netlist it is given, so the committed one is named here; it must
# not read the behavioural cell's planted 1100 uS
test mim-6.1 {the ports bench at tt gives gm_gamma_us between 900 and 1200 uS (1053 uS extracted)} -body {
    set gm [::odeladder::mim::ports_gm_us [folder ports] netlist/dvcccta.spice]
    list [expr {$gm > 900 && $gm < 1200}] [string is double -strict $gm] [expr {[off $gm 1100] < 1e-3}]
} -result {1 1 0}

# The behavioural cell plants gamma*gm = 1.1 mS (its comments). At 1100 uS and 206.045 fF:
#   L1, C2: 0.7654 * 1.1e-3 / (2 * 2 pi 5e6) = 13.400 pF = 65.03 units -> 65
#   C1, L2: 1.8485 * 1.1e-3 / (2 * 2 pi 5e6) = 32.362 pF = 157.06 units -> 157
test mim-6.2 {capsize runs the ports bench on the cell it is given: the planted 1100 uS, 65 and 157 units} -body {
    set out [file join $tmproot ideal.tcl]
    set runs [file join $root build tests mim capsize-ideal]
    file delete -force $runs
    set printed [exec [info nameofexecutable] bin/odeladder capsize --netlist tests/cases/dvcccta_ideal.spice \
        --units tests/cases/mim_unit_good.tcl --out $out --runs $runs]
    regexp -line {^gm_gamma_us = (\S+)$} $printed -> gm
    set lines [split [viewFile $out] \n]
    list [expr {[off $gm 1100] < 1e-3}] [::odeladder::mim::read_cap_table $out {L1 C1 L2 C2}] \
        [string match "*the ports bench at tt on tests/cases/dvcccta_ideal.spice; do not edit" [lindex $lines 0]] \
        [string equal [lindex $lines 3] "# cell: dvcccta sha256 [dict get [::odeladder::mim::cell_identity \
            tests/cases/dvcccta_ideal.spice] sha256] (tests/cases/dvcccta_ideal.spice)"]
} -result {1 {L1 65 C1 157 L2 157 C2 65} 1 1}

# What the counts were sized for

set wave_lp4 [::odeladder::prototype::read designs/wave_lp4.tcl]
set small [::odeladder::mim::cell_identity tests/cases/mim_cell_small.spice]
set other [::odeladder::mim::cell_identity tests/cases/mim_cell_other.spice]

# Write the table NAME in the scratch folder for PROTOTYPE at CELL and return its path.
proc table_for {name prototype cell} {
    set path [file join $::tmproot $name.tcl]
    set rows [::odeladder::mim::size_caps $prototype 1053e-6 $::unit_f]
    ::odeladder::mim::write_cap_table $path $rows 1053 $::unit_f note $prototype $cell
    return $path
}

# The error of checking the table PATH for PROTOTYPE at CELL; a table in the scratch folder is
# named PATH in it
proc refusal {path prototype cell} {
    if {![catch {::odeladder::mim::check_cap_table $path $prototype $cell} message]} { return accepted }
    if {[string match $::tmproot/* $path]} { return [string map [list $path PATH] $message] }
    return $message
}

test mim-7.1 {the cell's checksum is the sha256 of its statements, as Python's hashlib has it} -body {
    list [dict get $small sha256] [dict get $other sha256]
} -result {b79e34a296d3615ee80ee1cc787ab1552a535499ea37c22bed06b114f28c782f 21aeadb13ac4dddb734352acf5f43c7678895c9bc2016a9dd27a912e010983ac}

test mim-7.2 {comments, blank lines and spacing leave the checksum; a changed value does not} -body {
    set text [viewFile mim_cell_small.spice [file join $root tests cases]]
    set spaced [file join $tmproot spaced.spice]
    set changed [file join $tmproot changed.spice]
    makeFile "** sch_path: /elsewhere/x.sch\n\n[string map {{Go o vss} {Go  o   vss}} $text]\n* the end\n" spaced.spice
    makeFile [string map {{Rz   z vss    1k} {Rz z vss 1.1k}} $text] changed.spice
    list [string equal [dict get [::odeladder::mim::cell_identity $spaced] sha256] [dict get $small sha256]] \
        [string equal [dict get [::odeladder::mim::cell_identity $changed] sha256] [dict get $small sha256]]
} -result {1 0}

test mim-7.3 {counts sized for a prototype at a cell are accepted for that prototype and cell} -body {
    refusal [table_for match $wave_lp4 $small] $wave_lp4 $small
} -result accepted

test mim-7.4 {wave_lp4's counts are refused for a 3rd-order Butterworth at 2 MHz, with the capsize command} -body {
    set third [::odeladder::prototype::read tests/cases/wave_butterworth3_2mhz.tcl]
    refusal [table_for lp4 $wave_lp4 $small] $third $small
} -result {mim: PATH holds counts for another prototype (fc 5 MHz, source 1, load 1, L1 series L 0.7654, C1 shunt C 1.8485, L2 series L 1.8485, C2 shunt C 0.7654), not for tests/cases/wave_butterworth3_2mhz.tcl (fc 2 MHz, source 1, load 1, L1 series L 1, C1 shunt C 2, L2 series L 1); size the capacitors of this prototype at this cell with 'bin/odeladder capsize --prototype tests/cases/wave_butterworth3_2mhz.tcl --netlist tests/cases/mim_cell_small.spice --out build/sizes/wave_butterworth3_2mhz.tcl' and give build/sizes/wave_butterworth3_2mhz.tcl to emit as --caps}

test mim-7.5 {the committed counts name designs/wave_lp4.tcl and are refused for the 3rd-order ladder} -body {
    set cell [::odeladder::mim::cell_identity netlist/dvcccta.spice]
    list [refusal sizes/wave_lp4.tcl $wave_lp4 $cell] \
        [string match "mim: sizes/wave_lp4.tcl holds counts for another prototype (fc 5 MHz, *), not for*" \
            [refusal sizes/wave_lp4.tcl [::odeladder::prototype::read tests/cases/wave_butterworth3_2mhz.tcl] $cell]]
} -result {accepted 1}

test mim-7.6 {counts made for another cell are refused, in both directions, naming both checksums} -body {
    list [refusal [table_for small $wave_lp4 $small] $wave_lp4 $other] \
        [refusal [table_for other $wave_lp4 $other] $wave_lp4 $small]
} -result {{mim: PATH holds counts sized at another cell (dvcccta of tests/cases/mim_cell_small.spice, sha256 b79e34a296d3...), not at dvcccta of tests/cases/mim_cell_other.spice (sha256 21aeadb13ac4...); size the capacitors of this prototype at this cell with 'bin/odeladder capsize --prototype designs/wave_lp4.tcl --netlist tests/cases/mim_cell_other.spice --out build/sizes/wave_lp4.tcl' and give build/sizes/wave_lp4.tcl to emit as --caps} {mim: PATH holds counts sized at another cell (dvcccta of tests/cases/mim_cell_other.spice, sha256 21aeadb13ac4...), not at dvcccta of tests/cases/mim_cell_small.spice (sha256 b79e34a296d3...); size the capacitors of this prototype at this cell with 'bin/odeladder capsize --prototype designs/wave_lp4.tcl --netlist tests/cases/mim_cell_small.spice --out build/sizes/wave_lp4.tcl' and give build/sizes/wave_lp4.tcl to emit as --caps}}

test mim-7.7 {a missing or garbled identity line fails, naming the file and the line} -body {
    set advice "; size the capacitors of this prototype at this cell with*"
    list [string match "mim: tests/cases/mim_caps_no_cell.tcl has no '# cell:' line, so nothing says what its counts were sized for$advice" \
            [refusal tests/cases/mim_caps_no_cell.tcl $wave_lp4 $small]] \
        [string match "mim: tests/cases/mim_caps_missing.tcl has no '# prototype:' line, *$advice" \
            [refusal tests/cases/mim_caps_missing.tcl $wave_lp4 $small]] \
        [string match "mim: tests/cases/mim_caps_garbled_prototype.tcl line 4: '# prototype: fc 5 MHz, * C1 shunt 1.8485, *' is not a prototype line as capsize writes it$advice" \
            [refusal tests/cases/mim_caps_garbled_prototype.tcl $wave_lp4 $small]] \
        [string match "mim: tests/cases/mim_caps_garbled_cell.tcl line 4: '# cell: dvcccta sha256 *' is not a cell line as capsize writes it$advice" \
            [refusal tests/cases/mim_caps_garbled_cell.tcl $wave_lp4 $small]]
} -result {1 1 1 1}

test mim-7.8 {an identity line given twice, or a table that is not there, fails} -body {
    set path [table_for twice $wave_lp4 $small]
    set lines [split [viewFile $path] \n]
    makeFile [join [linsert $lines 4 [lindex $lines 2]] \n] twice.tcl
    list [refusal $path $wave_lp4 $small] [refusal [file join $tmproot none.tcl] $wave_lp4 $small]
} -match glob -result {{mim: PATH line 5: a second '# prototype:' line (the first is line 3); size the capacitors*} {mim: PATH: no such file; size the capacitors*}}

test mim-7.9 {a count missing from a table of the right identity fails, naming it, with the capsize command} -body {
    set sixth [::odeladder::prototype::read tests/cases/wave_butterworth6.tcl]
    set path [table_for sixth $sixth $small]
    makeFile [join [lsearch -all -inline -not [split [viewFile $path] \n] {size cd_l3_units *}] \n] sixth.tcl
    refusal $path $sixth $small
} -result {mim: PATH: cd_l3_units is missing, so element L3 has no capacitor; size the capacitors of this prototype at this cell with 'bin/odeladder capsize --prototype tests/cases/wave_butterworth6.tcl --netlist tests/cases/mim_cell_small.spice --out build/sizes/wave_butterworth6.tcl' and give build/sizes/wave_butterworth6.tcl to emit as --caps}

file delete -force $tmproot
cleanupTests
