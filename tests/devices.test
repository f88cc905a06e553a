# Tests of the devices page (tcl/odeladder/devices.tcl): its two derived figures against direct
# ngspice runs of one transistor, its figures against the reader's own lookups, and the inputs
# that must fail. The tables are made at run time under build/tests/.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set work [file join $root build tests devices-[pid]]
file delete -force $work
file mkdir $work

# Run bin/odeladder with ARGS; return {exit-code output}
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root bin odeladder] {*}$args 2>@1} out]
    return [list $code $out]
}

# Make the tt table NAME under the work folder with the grid options ARGS, once; return its folder
proc table {name args} {
    set folder [file join $::work $name]
    if {![file exists [file join $folder tt.csv]]} {
        lassign [odeladder gmid --corner tt {*}$args --out $folder --runs [file join $::work $name-runs] \
            --jobs 1] code out
        if {$code} { error "gmid table $name: $out" }
    }
    return $folder
}

# The one point of the derived-figure tests, and the grid the page needs
proc point_table {} { table point --lengths 1 --vds 1.65 --vsb 0 }
proc page_table {} { table page --lengths {0.5 1 2 4} --vds 1.65 --vsb {0 1.65} }

# Write a limits file with the corners NAMES of the cell's limits; return its path
proc limits {names} {
    lassign [::odeladder::corners::read signoff/dvcccta.limits.toml] kit corners
    set lines [list "kit = \"$kit\""]
    foreach name $names {
        set corner [::odeladder::corners::find $corners $name]
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"[dict get $corner process]\"" \
            "vdd = [dict get $corner vdd]" "temp = [dict get $corner temp]"
    }
    set path [file join $::work [join $names _].limits.toml]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

# Copy the tables folder FROM to a new folder NAME, passing each line of every table through
# the command prefix EDIT (which returns the line); return the new folder
proc planted {from name {edit {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $from *.csv] {
        set f [open $path r]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        if {[llength $edit]} { set lines [lmap line $lines {{*}$edit $line}] }
        set f [open [file join $folder [file tail $path]] w]
        puts $f [join $lines \n]
        close $f
    }
    return $folder
}

# Return the text of the file PATH
proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Return the cells of the row CORNER of DEVICE's table on the page TEXT, the corner left out
proc row {text device corner} {
    set inside 0
    foreach line [split $text \n] {
        if {[string match "### sky130_fd_pr__${device}_*" $line]} { set inside 1 }
        if {$inside && [string match "| $corner |*" $line]} {
            return [lrange [lmap cell [split [string trim $line |] |] {string trim $cell}] 1 end]
        }
    }
    error "the page has no $device row '$corner'"
}

# Return 1 if the page's cell CELL is VALUE rounded to three significant digits
proc same3 {cell value} {
    set unit [expr {pow(10, floor(log10($value)) - 2)}]
    return [expr {abs($cell - $value) <= 0.5 * $unit * 1.0001}]
}

# Return the regular expression RE with each space matching a run of spaces or line breaks, as
# the page wraps its paragraphs
proc Words {re} { string map {" " {\s+}} $re }

# Run DECK (text whose first line is its title) of tt in the run folder NAME; return the folder
proc direct {name deck} {
    set folder [file join $::work $name]
    set path $folder.sp
    set f [open $path w]
    puts $f $deck
    close $f
    ::odeladder::spice::write_run $folder $path [::odeladder::spice::header -process tt -temp_c 27 -vdd_v 3.3]
    ::odeladder::spice::run $folder
    return $folder
}

# The table's point of DEVICE at L = 1 um, |VDS| = 1.65 V, VSB = 0, gm/ID = 10
proc point {device} {
    set table [::odeladder::gmid::load [point_table] tt]
    return [::odeladder::gmid::lookup $table $device 1 1.65 0 gm_id_per_v 10]
}

# Frequency (Hz) where the drain current of DEVICE, held at |VDS| = 1.65 V, equals the AC
# current driven into its gate; the inductor holds the gate at its DC voltage and is open at
# these frequencies.
proc unity_hz {device vgs_v} {
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set folder [direct unity-$device "unity current gain of $device
vd d 0 [expr {$sign * 1.65}]
vb b 0 0
vg h 0 [expr {$sign * $vgs_v}]
lg h g 1e6
ig 0 g dc 0 ac 1
x1 d g 0 b sky130_fd_pr__${device}_g5v0d10v5 w=10 l=1
hd sense 0 vd 1
.control
ac dec 200 1e7 1e11
meas ac f_unity_hz when vm(sense)=1 fall=1
.endc
.end"]
    set log [slurp [file join $folder run.log]]
    return [dict get [::odeladder::spice::figures $log f_unity_hz] f_unity_hz]
}

# Frequency (Hz) where the input-referred noise of DEVICE from a dense sweep is twice its white
# floor, the floor read at FLOOR_HZ
proc corner_hz {device vgs_v floor_hz} {
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set folder [direct noise-$device "input noise of $device
vg g 0 [expr {$sign * $vgs_v}] ac 1
vd a 0 [expr {$sign * 1.65}]
vm a d 0
vb b 0 0
x1 d g 0 b sky130_fd_pr__${device}_g5v0d10v5 w=10 l=1
hs s 0 vm 1
.control
set sqrnoise
set wr_singlescale
noise v(s) vg dec 50 100 1e9
setplot previous
wrdata spectrum.dat inoise_spectrum
.endc
.end"]
    set rows {}
    foreach line [split [string trim [slurp [file join $folder spectrum.dat]]] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 2 || ![regexp $::odeladder::spice::number [lindex $row 0]]
                || ![regexp $::odeladder::spice::number [lindex $row 1]]} {
            error "$folder/spectrum.dat: '$line' is not a frequency and a density"
        }
        lappend rows $row
    }
    set floor {}
    foreach row $rows {
        if {abs([lindex $row 0] / $floor_hz - 1) < 1e-6} { set floor [lindex $row 1] }
    }
    if {$floor eq ""} { error "$folder/spectrum.dat has no point at $floor_hz Hz" }
    set found {}
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low f0 s0
        lassign $high f1 s1
        if {$s0 >= 2 * $floor && $s1 < 2 * $floor} {
            set t [expr {log($s0 / (2 * $floor)) / log($s0 / $s1)}]
            set found [expr {$f0 * pow($f1 / $f0, $t)}]
        }
    }
    if {$found eq ""} { error "$folder/spectrum.dat never falls through twice its floor" }
    return $found
}

# fT of the table against a direct AC run. The direct run's unity current gain falls at
# gm/(2 pi sqrt(Cgg^2 - Cdg^2)), a little above gm/(2 pi Cgg), because the drain current also
# carries the gate-to-drain transcapacitance current; in saturation Cdg is up to about 0.4 Cgg
# (the channel charge partition), so the ratio lies between 1 and 1.1. The table's Cgg is taken
# at 10 MHz and its point is interpolated between 10 mV steps, a percent at most. We accept a
# ratio of 0.95 to 1.15, which a factor of 2 or 2 pi is far outside.
foreach device {nfet pfet} n {1 2} {
    test devices-1.$n "fT of the $device at gm/ID = 10 matches a direct unity-current-gain run" -body {
        set point [point $device]
        set ratio [expr {[unity_hz $device [dict get $point vgs_v]] / [::odeladder::gmid::ft_hz $point]}]
        if {$ratio < 0.95 || $ratio > 1.15} { return "ratio $ratio" }
        return ok
    } -result ok
}

# The 1/f corner of the table against a dense noise sweep. The floor is read at 100 MHz, where
# the flicker noise of a corner near 1 MHz is down to a few percent of the floor and the
# gate-to-drain capacitance changes the gain by under a percent; the table's point is
# interpolated between 10 mV steps. We accept a ratio of 0.8 to 1.25, which still catches a
# factor of 2.
foreach device {nfet pfet} n {1 2} {
    test devices-2.$n "1/f corner of the $device at gm/ID = 10 matches a dense noise sweep" -body {
        set point [point $device]
        set ratio [expr {[corner_hz $device [dict get $point vgs_v] 1e8]
                         / [::odeladder::gmid::flicker_corner_hz $point]}]
        if {$ratio < 0.8 || $ratio > 1.25} { return "ratio [format %.3f $ratio]" }
        return ok
    } -result ok
}

test devices-3 {a missing tables folder fails with a clear message} -body {
    lassign [odeladder devices --limits [limits tt] --tables [file join $work none] \
        --out [file join $work out-3]] code out
    list $code [string match "*tables folder*none: no such folder*" $out] \
        [file exists [file join $work out-3 devices.md]]
} -result {1 1 0}

test devices-4 {a corner of the limits file without its table fails, naming the corner} -body {
    lassign [odeladder devices --limits [limits {tt fs}] --tables [page_table] \
        --out [file join $work out-4]] code out
    list $code [string match "*no table for corner 'fs'*no such file*" $out] \
        [file exists [file join $work out-4 devices.md]]
} -result {1 1 0}

test devices-5 {a table without a point the page needs (here VSB = 1.65 V) fails, naming it} -body {
    lassign [odeladder devices --limits [limits tt] --tables [point_table] \
        --out [file join $work out-5]] code out
    list $code [string match "*tt.csv: nfet has no VSB = 1.65 *" $out] [file exists [file join $work out-5 devices.md]]
} -result {1 1 0}

test devices-6 {a table of another temperature than its corner fails} -body {
    set tables [planted [page_table] hot {string map {"# temp_c = 27" "# temp_c = 125"}}]
    lassign [odeladder devices --limits [limits tt] --tables $tables --out [file join $work out-6]] code out
    list $code [string match "*125 C, but corner tt*is at 27 C*" $out]
} -result {1 1}

test devices-7 {tables of one limits file made by different ngspice versions fail} -body {
    set tables [planted [page_table] mixed]
    set text [slurp [file join $tables tt.csv]]
    set f [open [file join $tables fs.csv] w]
    puts -nonewline $f [string map {"# corner = tt" "# corner = fs" "# process = tt" "# process = fs"
        "# ngspice = ngspice-45" "# ngspice = ngspice-44"} $text]
    close $f
    lassign [odeladder devices --limits [limits {tt fs}] --tables $tables --out [file join $work out-7]] code out
    list $code [string match "*disagree on ngspice*" $out]
} -result {1 1}

test devices-8 {the figures on the page at tt equal the reader's own lookups} -body {
    set out [file join $work out-8]
    lassign [odeladder devices --limits [limits tt] --tables [page_table] --out $out] code message
    if {$code} { error $message }
    set text [slurp [file join $out devices.md]]
    set table [::odeladder::gmid::load [page_table] tt]
    set wrong {}
    foreach device {nfet pfet} {
        set cells [row $text $device tt]
        set want {}
        foreach vsb {0 1.65} {
            lappend want [dict get [::odeladder::gmid::lookup $table $device 1 1.65 $vsb gm_id_per_v 10] vth_v]
        }
        set range [::odeladder::gmid::range $table $device 1 1.65 0]
        lappend want [dict get $range gm_id_max] [dict get $range gm_id_min]
        foreach l_um {0.5 1 2 4} {
            set point [::odeladder::gmid::lookup $table $device $l_um 1.65 0 gm_id_per_v 10]
            lappend want [expr {[::odeladder::gmid::ft_hz $point] / 1e6}]
        }
        foreach l_um {1 2} {
            set point [::odeladder::gmid::lookup $table $device $l_um 1.65 0 gm_id_per_v 10]
            lappend want [expr {[::odeladder::gmid::flicker_corner_hz $point] / 1e3}]
        }
        if {[llength $cells] != [llength $want]} { lappend wrong "$device: [llength $cells] cells" }
        foreach cell $cells value $want k [lsearch -all $want *] {
            set ok [expr {$k < 2 ? $cell eq [format %.3f $value] : [same3 $cell $value]}]
            if {!$ok} { lappend wrong "$device column [expr {$k + 2}]: page $cell, reader $value" }
        }
    }
    return $wrong
} -result {}

test devices-9 {a 1/f fit without a positive white floor leaves an explained cell, never a zero} -body {
    # Plant a 1 MHz density a thousandth of the 10 kHz one on the nfet curve at L = 1 um
    proc flatten {line} {
        set fields [split $line ,]
        if {[lrange $fields 0 3] ne {nfet 1 1.65 0}} { return $line }
        return [join [lreplace $fields end end [expr {[lindex $fields end-1] * 1e-3}]] ,]
    }
    set tables [planted [page_table] floorless flatten]
    set out [file join $work out-9]
    lassign [odeladder devices --limits [limits tt] --tables $tables --out $out] code message
    if {$code} { error $message }
    set text [slurp [file join $out devices.md]]
    lassign [lrange [row $text nfet tt] end-1 end] short long
    list $short [expr {$long > 0}] [regexp {fits\s+no\s+positive\s+white\s+floor} $text] \
        [expr {[lindex [row $text pfet tt] end-1] > 0}]
} -result {{no fit} 1 1 1}

test devices-10 {the page begins with its generated-file line and names the run as asked} -body {
    set out [file join $work out-10]
    lassign [odeladder devices --limits [limits tt] --tables [page_table] --out $out] code message
    if {$code} { error $message }
    set plain [slurp [file join $out devices.md]]
    lassign [odeladder devices --limits [limits tt] --tables [page_table] --out $out \
        --run "make gmid at commit abc1234"] code message
    if {$code} { error $message }
    set named [slurp [file join $out devices.md]]
    list [string match "<!-- Generated by bin/odeladder devices from *.csv (make devices); edit the generator. -->\n# Devices\n*" $plain] \
        [regexp [Words {made with ngspice 45 and the model library `[^`]+sky130.lib.spice` \(`make gmid`\)}] $plain] \
        [regexp [Words {made by make gmid at commit abc1234, with ngspice 45}] $named]
} -result {1 1 1}

test devices-11 {the plots are PNG files within the size limit, and one byte past it fails} -body {
    set out [file join $work out-11]
    set written [::odeladder::devices::write [limits tt] [page_table] $out "" tables]
    set largest 0
    set kinds {}
    foreach path [lrange $written 1 end] {
        set f [open $path rb]
        lappend kinds [expr {[read $f 8] eq "\x89PNG\r\n\x1a\n"}]
        close $f
        set largest [expr {max($largest, [file size $path])}]
    }
    set limit $::odeladder::devices::plot_max_bytes
    set ::odeladder::devices::plot_max_bytes [expr {$largest - 1}]
    set short [catch {::odeladder::devices::write [limits tt] [page_table] $out "" tables} message]
    set ::odeladder::devices::plot_max_bytes $largest
    set exact [catch {::odeladder::devices::write [limits tt] [page_table] $out "" tables}]
    set ::odeladder::devices::plot_max_bytes $limit
    list [llength $written] $kinds [expr {$largest <= $limit}] $short [string match "*bytes, more than*" $message] \
        $exact [llength [glob -nocomplain -directory $out -tails devices_*.png]]
} -result {4 {1 1 1} 1 1 1 0 3}

test devices-12 {without gnuplot the command fails and writes no page} -body {
    set bin [file join $work bin]
    file mkdir $bin
    file delete [file join $bin tclsh]
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    set out [file join $work out-12]
    set code [catch {exec env PATH=$bin tclsh [file join $root bin odeladder] devices --limits [limits tt] \
        --tables [page_table] --out $out 2>@1} message]
    list $code [string match "*gnuplot is not on PATH*" $message] [file exists [file join $out devices.md]]
} -result {1 1 0}

test devices-13 {three significant digits without an exponent} -body {
    lmap value {6404.2 1290.9 74.71 0.5597 18.72 1000.4 99.96} {::odeladder::devices::significant $value}
} -result {6400 1290 74.7 0.560 18.7 1000 100}

# The work folder is kept when a test failed
set failed $::tcltest::numTests(Failed)
cleanupTests
if {!$failed} { file delete -force $work }
