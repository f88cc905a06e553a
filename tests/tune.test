# Tests of the tune bench of wave_lp4 (benches/tune.sp and its post, bin/odeladder tunefigures):
# the post on point lines written here, then the whole bench on the behavioural cascade of
# tests/cases/wave_tuned.spice, whose gm follows iref by the first cut's law, with capacitor
# counts sized at that law's nominal gamma*gm.
# Run from the project root: tclsh tests/tune.test   (the last part needs ngspice)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set netlist [file join $root netlist wave_lp4.spice]
set design [file join $root designs wave_lp4.tcl]
set caps_sizes [file join $root sizes wave_lp4.tcl]
set unit_sizes [file join $root sizes mim_unit.tcl]
set tree [file join $root sizes bias_tree.tcl]
set tuned [file join $root tests cases wave_tuned.spice]
set work [file join $root build tests tune-[pid]]
file delete -force $work
source [file join $root tests wave_helpers.tcl]
set tune_deck [bench tune]
set cli [file join $root bin odeladder]

set irefs [odeladder::tune::points [odeladder::sizes::read $tree] $tree]

# --- point lines written here ---

# Return the deck output of ROWS, one {decays fc_mhz gain_db peak_db atten_4fc_db} a point
# in point order, at the tune points' irefs.
proc output {rows} {
    set lines [list "tune_columns point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db"]
    set point 0
    foreach row $rows iref $::irefs {
        incr point
        lappend lines "tune_point $point [format %g $iref] [join $row]"
    }
    return [join $lines \n]
}

# Thirteen decaying points from 1.2 MHz, 25 % apart, 0 dB, flat, 48 dB at 4*fc
proc clean {} {
    set rows {}
    for {set i 0} {$i < 13} {incr i} {
        lappend rows [list 1 [format %.6g [expr {1.2 * pow(1.25, $i)}]] 0 0 48]
    }
    return $rows
}

# ROWS with field FIELD (decays fc gain peak atten) of point POINT (1-based) set to VALUE
proc with {rows point field value} {
    set column [lsearch -exact {decays fc gain peak atten} $field]
    lset rows [expr {$point - 1}] $column $value
    return $rows
}

# The figures the post prints for ROWS, as a dict
proc post {rows} {
    odeladder::spice::parse [odeladder::tune::report [output $rows] $::tree]
}

# The valid column of the post's map for ROWS, point by point
proc valid {rows} {
    set flags {}
    foreach line [split [odeladder::tune::report [output $rows] $::tree] \n] {
        if {[regexp {^tune_map (\d+) \S+ \S+ \S+ \S+ \S+ \S+ ([01])\M} $line -> point flag]} {
            lappend flags $flag
        }
    }
    return $flags
}

test tu-1.1 {13 points from 3.1 to 72.5806 uA, 1.30053 apart, nominal 15 uA the 7th} -body {
    set ratios {}
    foreach a [lrange $irefs 0 end-1] b [lrange $irefs 1 end] {
        lappend ratios [format %.5f [expr {$b / $a}]]
    }
    list [llength $irefs] [lindex $irefs 0] [lindex $irefs end] [lindex $irefs 6] \
        [lsort -unique $ratios] \
        [odeladder::tune::nominal_point [odeladder::sizes::read $tree] $tree]
} -result {13 3.1 72.5806 15.0 1.30053 7}
test tu-1.2 {a range that puts nominal off the grid of points is refused} -body {
    set path [file join $root tests cases tune_range_off.tcl]
    odeladder::tune::points [odeladder::sizes::read $path] $path
} -returnCodes error -match glob -result {tune: *nominal iref 15 uA is not one of the 13 log-spaced points from 3 to 72.5806 uA*}
test tu-1.3 {a sizes file without the range's high end fails} -body {
    set path [file join $work tree_no_hi.tcl]
    spit $path [regsub -line {^size iref_hi_ua .*$} [slurp $tree] {}]
    odeladder::tune::points [odeladder::sizes::read $path] $path
} -returnCodes error -match glob -result {*iref_hi_ua*}

test tu-2.1 {thirteen good points: all valid, fc_low and fc_high at the ends, no crossing of 2.5 is missed} -body {
    set got [post [clean]]
    list [dict get $got unstable_points] [dict get $got valid_points] [dict get $got fc_low_mhz] \
        [dict get $got iref_low_ua] [dict get $got fc_high_mhz] [dict get $got iref_high_ua]
} -result {0 13 1.2 3.1 17.4623 72.5806}

# Missing and garbled lines
test tu-2.2 {no column line fails} -body {
    odeladder::tune::report [join [lrange [split [output [clean]] \n] 1 end] \n] $tree
} -returnCodes error -match glob -result {tune: the output has 0 column lines*}
test tu-2.3 {two column lines fail} -body {
    set text [output [clean]]
    odeladder::tune::report "[lindex [split $text \n] 0]\n$text" $tree
} -returnCodes error -match glob -result {tune: the output has 2 column lines*}
test tu-2.4 {a changed column line fails} -body {
    odeladder::tune::report [regsub {peak_db atten_4fc_db} [output [clean]] {atten_4fc_db peak_db}] $tree
} -returnCodes error -match glob -result {tune: line 1: *is not the column line*}
test tu-2.5 {a missing point line fails} -body {
    set lines [split [output [clean]] \n]
    odeladder::tune::report [join [lreplace $lines end end] \n] $tree
} -returnCodes error -match glob -result {tune: the output has 12 point lines of 13*}
test tu-2.6 {a point printed twice fails} -body {
    set lines [split [output [clean]] \n]
    odeladder::tune::report [join [linsert $lines 3 [lindex $lines 2]] \n] $tree
} -returnCodes error -match glob -result {tune: line 4: point 2 is printed twice}
test tu-2.7 {points out of order fail} -body {
    set lines [split [output [clean]] \n]
    set swapped [lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]]
    odeladder::tune::report [join $swapped \n] $tree
} -returnCodes error -match glob -result {tune: line 3: point 3 comes after 1 points*}
test tu-2.8 {a fourteenth point fails} -body {
    odeladder::tune::report "[output [clean]]\ntune_point 14 80 1 20 0 0 48" $tree
} -returnCodes error -match glob -result {tune: line 15: point '14' is not one of 1 to 13}
test tu-2.9 {a point line short of a field fails} -body {
    odeladder::tune::report [regsub {tune_point 5 (\S+) 1 (\S+) 0 0 48} [output [clean]] {tune_point 5 \1 1 \2 0 0}] $tree
} -returnCodes error -match glob -result {tune: line 6: *is not 'tune_point point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db'}
test tu-2.10 {the line ngspice prints after a failed operating point (empty fields) fails} -body {
    odeladder::tune::report [regsub {tune_point 1 [^\n]*} [output [clean]] {tune_point 1 3.1 0    }] $tree
} -returnCodes error -match glob -result {tune: line 2: *is not 'tune_point*}
test tu-2.11 {nan, inf and a garbled number fail} -body {
    set messages {}
    foreach value {nan inf 1.2.3 -} {
        catch {odeladder::tune::report [output [with [clean] 4 peak $value]] $tree} message
        lappend messages [string match "tune: line 5: peak_db '$value' is not a finite number" $message]
    }
    set messages
} -result {1 1 1 1}
test tu-2.12 {a point run at another iref fails} -body {
    odeladder::tune::report [regsub {tune_point 7 15 } [output [clean]] {tune_point 7 15.01 }] $tree
} -returnCodes error -match glob -result {tune: line 8: point 7 ran at iref = 15.01 uA, not its 15.0 uA}
test tu-2.13 {decays that is neither 0 nor 1 fails} -body {
    odeladder::tune::report [output [with [clean] 2 decays 0.5]] $tree
} -returnCodes error -match glob -result {tune: line 3: point 2 reads decays = 0.5, neither 0 nor 1}

# Each condition of a valid point just inside and just past its limit
test tu-3.1 {peak 1.0000 dB is valid, 1.0001 dB is not} -body {
    valid [with [with [clean] 3 peak 1.0000] 4 peak 1.0001]
} -result {1 1 1 0 1 1 1 1 1 1 1 1 1}
test tu-3.2 {gain against the nominal point's 0.5 dB: 1.5 and -0.5 valid, 1.5001 and -0.5001 not} -body {
    set rows [with [clean] 7 gain 0.5]
    set rows [with [with $rows 2 gain 1.5] 3 gain -0.5]
    valid [with [with $rows 9 gain 1.5001] 10 gain -0.5001]
} -result {1 1 1 1 1 1 1 1 0 0 1 1 1}
test tu-3.3 {attenuation 40.000 dB at 4*fc is valid, 39.999 dB is not} -body {
    valid [with [with [clean] 12 atten 40.000] 13 atten 39.999]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 0}
test tu-3.4 {points that do not decay are counted and not valid} -body {
    set got [post [with [with [clean] 13 decays 0] 5 decays 0]]
    list [dict get $got unstable_points] [dict get $got valid_points] [dict get $got fc_high_mhz] \
        [valid [with [with [clean] 13 decays 0] 5 decays 0]]
} -result {2 11 13.9698 {1 1 1 1 0 1 1 1 1 1 1 1 0}}
test tu-3.5 {a nominal point that does not decay leaves no reference gain, so no point is valid} -body {
    set rows [with [clean] 7 decays 0]
    set report [odeladder::tune::report [output $rows] $tree]
    set got [odeladder::spice::parse $report]
    list [dict get $got unstable_points] [dict get $got valid_points] [dict exists $got fc_low_mhz] \
        [dict exists $got fc_high_mhz] [dict exists $got iref_low_ua] \
        [string match "*note: no point is valid*" $report]
} -result {1 0 0 0 0 1}
test tu-3.6 {a cut-off of 0.7999 MHz fails the run, decaying or not; 0.8 MHz does not} -body {
    set inside [dict get [post [with [clean] 1 fc 0.8]] fc_low_mhz]
    set failures {}
    foreach decays {1 0} {
        catch {post [with [with [clean] 1 fc 0.7999] 1 decays $decays]} message
        lappend failures [string match "tune: point 1 (iref 3.1 uA) has its cut-off at 0.7999 MHz, below the 0.8 MHz*" $message]
    }
    list $inside $failures
} -result {0.8 {1 1}}
test tu-3.7 {a cut-off of 25.0001 MHz fails the run; 25 MHz does not} -body {
    set inside [dict get [post [with [clean] 13 fc 25]] fc_high_mhz]
    catch {post [with [clean] 13 fc 25.0001]} message
    list $inside [string match "tune: point 13 (iref 72.5806 uA) has its cut-off at 25.0001 MHz, above the 25 MHz*" $message]
} -result {25 1}

# Least and greatest, in both orders, and the lower iref of equals
test tu-4.1 {the least fc is found wherever it lies, in both orders} -body {
    set a [with [with [clean] 1 fc 1.5] 4 fc 1.4]
    set b [with [with [clean] 1 fc 1.4] 4 fc 1.5]
    list [dict get [post $a] fc_low_mhz] [dict get [post $a] iref_low_ua] \
        [dict get [post $b] fc_low_mhz] [dict get [post $b] iref_low_ua]
} -result {1.4 6.81909 1.4 3.1}
test tu-4.2 {the greatest fc is found wherever it lies, in both orders} -body {
    set a [with [with [clean] 13 fc 16] 10 fc 17]
    set b [with [with [clean] 13 fc 17] 10 fc 16]
    list [dict get [post $a] fc_high_mhz] [dict get [post $a] iref_high_ua] \
        [dict get [post $b] fc_high_mhz] [dict get [post $b] iref_high_ua]
} -result {17 32.9956 17 72.5806}
test tu-4.3 {of equal least cut-offs the lower iref is printed} -body {
    set got [post [with [with [clean] 3 fc 1.1] 5 fc 1.1]]
    list [dict get $got fc_low_mhz] [dict get $got iref_low_ua]
} -result {1.1 5.2433}

# Crossings, worked out by hand: iref = i1*(i2/i1)^(ln(2.5/f1)/ln(f2/f1))
test tu-4.4 {2.5 MHz between points 3 (2.4 MHz) and 4 (2.6 MHz): 5.99525 uA by hand} -body {
    set rows [with [with [clean] 3 fc 2.4] 4 fc 2.6]
    expr {abs([dict get [post $rows] iref_2p5_ua] - 5.99525) < 1e-4}
} -result 1
test tu-4.5 {7.5 MHz across an invalid point 10: between points 9 (7.0) and 11 (8.2), 31.905 uA by hand} -body {
    set rows [with [with [with [clean] 9 fc 7.0] 10 fc 7.6] 11 fc 8.2]
    set rows [with $rows 10 peak 1.2]
    expr {abs([dict get [post $rows] iref_7p5_ua] - 31.905) < 1e-3}
} -result 1
test tu-4.6 {a valid point exactly at 2.5 MHz gives its own iref} -body {
    dict get [post [with [clean] 5 fc 2.5]] iref_2p5_ua
} -result 8.86846
test tu-4.7 {valid points that do not reach 7.5 MHz: a note and no figure} -body {
    set rows {}
    set i 0
    foreach row [clean] {
        lappend rows [lreplace $row 1 1 [format %.6g [expr {0.9 * pow(7.0 / 0.9, $i / 12.0)}]]]
        incr i
    }
    set report [odeladder::tune::report [output $rows] $tree]
    list [dict exists [odeladder::spice::parse $report] iref_7p5_ua] \
        [string match "*note: the valid points do not reach 7.5 MHz*" $report]
} -result {0 1}
test tu-4.8 {fc_low and fc_high just past and just inside 2.5 and 7.5 MHz are printed as read} -body {
    set past [with [with [clean] 1 fc 2.5001] 13 fc 7.4999]
    set inside [with [with [clean] 1 fc 2.4999] 13 fc 7.5001]
    foreach i {2 3 4 5 6 7 8 9 10 11 12} { set past [with $past $i fc [expr {2.6 + 0.4 * $i}]] }
    foreach i {2 3 4 5 6 7 8 9 10 11 12} { set inside [with $inside $i fc [expr {2.6 + 0.4 * $i}]] }
    list [dict get [post $past] fc_low_mhz] [dict get [post $past] fc_high_mhz] \
        [dict get [post $inside] fc_low_mhz] [dict get [post $inside] fc_high_mhz]
} -result {2.5001 7.4999 2.4999 7.5001}

# The post as signoff runs it
test tu-5.1 {tunefigures reads SIGNOFF_DIR/run.log and prints the figures} -body {
    set folder [file join $work signoff_dir]
    spit [file join $folder run.log] [output [clean]]
    set out [exec env SIGNOFF_DIR=$folder tclsh $cli tunefigures]
    dict get [odeladder::spice::parse $out] fc_low_mhz
} -result 1.2
test tu-5.2 {tunefigures fails on a missing log and on a garbled one, and without a log to read} -body {
    set garbled [spit [file join $work garbled.log] [regsub {tune_point 3 } [output [clean]] {tune_point x }]]
    list [catch {exec tclsh $cli tunefigures --log [file join $work none.log]}] \
        [catch {exec tclsh $cli tunefigures --log $garbled}] \
        [catch {exec env -u SIGNOFF_DIR tclsh $cli tunefigures} message] \
        [string match "*no --log PATH and no SIGNOFF_DIR*" $message]
} -result {1 1 1 1}
test tu-5.3 {the deck's AC and figures are the ac bench's, at the sizes' points} -body {
    set tune [split [slurp $tune_deck] \n]
    set ac [split [slurp [bench ac]] \n]
    set problems {}
    foreach line {{ac dec 100 10k 100Meg} {let gain = db(v(vout)/v(vin))} {meas ac gain_db find gain at=100k}
        {let gain_rel = gain - gain_db} {meas ac fc_hz when gain_rel = -3.0103 fall=1}
        {meas ac gain_4fc_db find gain_rel at=$&f4_hz} {let atten_4fc_db = -gain_4fc_db}
        {let peak_db = vecmax(gain_rel)}} {
        if {[lsearch -exact $ac "  $line"] < 0} { lappend problems "not in the ac bench: $line" }
        if {[lsearch -exact $tune "  $line"] < 0} { lappend problems "not in the tune bench: $line" }
    }
    set list [lsearch -inline -regexp $tune {^set tune_irefs = }]
    regexp {\( (.*) \)} $list -> values
    foreach value $values iref $irefs {
        if {abs($value / ($iref * 1e-6) - 1) > 1e-6} { lappend problems "point $value A, not $iref uA" }
    }
    set problems
} -result {}

# --- the whole bench on the behavioural cascade ---

# The knots of the case file are the first cut's gamma*gm. The network of every run takes the
# committed netlist's block with its capacitor counts replaced by those of designs/wave_lp4.tcl
# sized at the first cut's gamma*gm (1052.63 uS, mim::capsize), so the nominal point sits at 5 MHz
# and a point's cut-off is 5 MHz*g/1052.63 whatever cell is landed, as worked out by hand below.
proc law_counts {} {
    set path [file join $::work law_counts.tcl]
    if {![file exists $path]} {
        file mkdir $::work
        ::odeladder::mim::capsize $::design $::unit_sizes $path 1052.63 \
            "tests/tune.test: the counts of the knots' law" [::odeladder::mim::cell_identity $::netlist]
    }
    return [odeladder::sizes::read $path]
}

# Run the tune bench on the cascade of wave_tuned.spice with the parameter line PARAMS and the
# cells of SWAPS (instance -> subcircuit); returns the deck's output.
proc tuned_run {name params {swaps {}}} {
    set counts [law_counts]
    set text "[join [block] \n]\n"
    foreach {cap key} {xc_l1 cd_l1_units xc_c1 cd_c1_units xc_l2 cd_l2_units xc_c2 cd_c2_units} {
        if {[regsub -line -nocase "^(X$cap\\s.*\\sm=)\\d+\\s*$" $text "\\1[dict get $counts $key]" text] != 1} {
            error "tuned_run: the block has no single capacitor line X$cap"
        }
    }
    dict for {cell kind} $swaps {
        if {[regsub -line -nocase "^($cell\\s.*\\s)dvcccta\\s*$" $text "\\1$kind" text] != 1} {
            error "tuned_run: the block has no single dvcccta line $cell"
        }
    }
    set network [spit [file join $::work $name case wave_lp4.spice] $text]
    set header [odeladder::spice::header -process {} -vdd_v 3.3 -include [list $network $::tuned]]
    append header ".param mim_unit_ff=[dict get [sizing] mim_unit_ff] $params\n"
    set folder [file join $::work $name run]
    odeladder::spice::write_run $folder $::tune_deck $header
    return [odeladder::spice::run $folder]
}

# The map and figures of a run's OUTPUT: a dict of figures and, under map, one dict a point
proc reading {output} {
    set report [odeladder::tune::report $output $::tree]
    set got [odeladder::spice::parse $report]
    set map {}
    foreach line [split $report \n] {
        if {[regexp {^tune_map (\d+) (\S+) ([01]) (\S+) (\S+) (\S+) (\S+) ([01])} $line -> p iref d fc gain peak atten v]} {
            lappend map [dict create iref $iref decays $d fc $fc gain $gain peak $peak atten $atten valid $v]
        }
    }
    dict set got map $map
    return $got
}

# gamma*gm of the case file's default law at IBSCALE, interpolated in log-log by hand
set law {0.125 165.3 0.176777 231.3 0.25 321.4 0.353553 442.1 0.5 600.3 0.707107 802.2 1 1052.6
    1.41421 1354.0 2 1705.8 2.82843 2104.2 4 2543.2 5.65685 3016.1 8 3515.4}
proc law_us {ibscale} {
    foreach {s1 g1} [lrange $::law 0 end-2] {s2 g2} [lrange $::law 2 end] {
        if {$s1 eq ""} { break }
        if {$ibscale >= $s1 && $ibscale <= $s2} {
            return [expr {$g1 * pow($g2 / $g1, log($ibscale / $s1) / log($s2 / $s1))}]
        }
    }
    error "law_us: $ibscale is outside the knots"
}

# The clean run, once
proc clean_run {} {
    if {![info exists ::clean_reading]} { set ::clean_reading [reading [tuned_run clean {}]] }
    return $::clean_reading
}

test tu-6.1 {first-cut law: fc = 5 MHz*g/1052.63 at every point, by hand within the capacitor rounding} -body {
    set got [clean_run]
    set bound [fc_bound]
    set bad {}
    foreach point [dict get $got map] iref $irefs {
        set hand [expr {5.0 * [law_us [expr {$iref / 15.0}]] / 1052.63}]
        if {abs([dict get $point fc] / $hand - 1) > $bound} {
            lappend bad "iref $iref: fc [dict get $point fc], by hand $hand"
        }
        if {![dict get $point valid]} { lappend bad "iref $iref: not valid" }
    }
    list $bad [dict get $got unstable_points] [dict get $got valid_points] \
        [dict get $got iref_low_ua] [dict get $got iref_high_ua]
} -result {{} 0 13 3.1 72.5806}
# By hand from the law: fc 2.0781 MHz at 5.2433 uA and 2.6217 MHz at 6.81909 uA give 6.4623 uA for
# 2.5 MHz; 7.2463 MHz at 25.3708 uA and 8.5833 MHz at 32.9956 uA give 26.763 uA for 7.5 MHz. An
# error e in fc moves them by about e/0.86, the law's slope there.
test tu-6.2 {first-cut law: the crossings of 2.5 and 7.5 MHz by hand, 6.4623 and 26.763 uA} -body {
    set got [clean_run]
    set tolerance [expr {[fc_bound] / 0.8}]
    list [expr {abs([dict get $got iref_2p5_ua] / 6.4623 - 1) < $tolerance}] \
        [expr {abs([dict get $got iref_7p5_ua] / 26.763 - 1) < $tolerance}]
} -result {1 1}

# The planted run. gm_scale 1.03501 puts point 9 at 7.5 MHz (7.2463 MHz by hand at scale 1).
# Point by point: 13 oscillates (gm_rx 0.71 above 4.2 times nominal), 9 carries the DR-31 mode,
# 6 and 5 peak 1.05 and 0.95 dB (bump 0.128838 and 0.115623 at 1 MHz), 8, 4 and 10 are +1.05,
# -1.05 and -0.95 dB off in gain, and 11 has a band-pass of weight 4 at 40 MHz that lifts 4*fc.
# The vcm line's 2 ohm carries the shaped cell's X current, so gain and peak read up to about
# 0.02 dB nearer 0 than the plants.
set planted_params {gm_scale=1.03501 unstable_above=4.2 mode_at=1.69139 bump_at=0.768915
    bump=0.128838 bump2_at=0.59123 bump2=0.115623 gain_at=1.30053 gain_db=1.05 gain2_at=0.454606
    gain2_db=-1.05 gain3_at=2.19971 gain3_db=-0.95 hump_at=2.86079 hump=4}
proc planted_run {} {
    if {![info exists ::planted_reading]} {
        set ::planted_reading [reading [tuned_run planted [join $::planted_params] \
            {xl2_b2 dvcccta_mode xc2_b2 dvcccta_shaped}]]
    }
    return $::planted_reading
}
test tu-6.3 {planted points: valid, unstable and the figures of the valid ones} -body {
    set got [planted_run]
    list [lmap point [dict get $got map] {dict get $point valid}] \
        [lmap point [dict get $got map] {dict get $point decays}] \
        [dict get $got unstable_points] [dict get $got valid_points] \
        [dict get $got iref_low_ua] [dict get $got iref_high_ua]
} -result {{1 1 1 0 1 0 1 0 0 1 0 1 0} {1 1 1 1 1 1 1 1 0 1 1 1 0} 2 7 3.1 55.8083}
test tu-6.4 {planted points read as planted: peaks 1.05 and 0.95 dB, gains +1.05, -1.05 and -0.95 dB, 7.5 MHz at point 9} -body {
    set map [dict get [planted_run] map]
    set at {}
    foreach {point field want tolerance} {6 peak 1.05 0.015 5 peak 0.95 0.015 8 gain 1.05 0.025
            4 gain -1.05 0.025 10 gain -0.95 0.025} {
        set value [dict get [lindex $map [expr {$point - 1}]] $field]
        if {!(abs($value - $want) <= $tolerance)} { lappend at "point $point $field $value, not $want" }
    }
    set fc9 [dict get [lindex $map 8] fc]
    if {abs($fc9 / 7.5 - 1) > [fc_bound]} { lappend at "point 9 at $fc9 MHz" }
    set atten [dict get [lindex $map 10] atten]
    if {!($atten < 40)} { lappend at "point 11 attenuates $atten dB" }
    set at
} -result {}
# The crossings skip the invalid points: 2.5 MHz between points 3 and 5, 7.5 MHz between 7 and 10
test tu-6.5 {planted run: the crossings are interpolated between valid neighbours only} -body {
    set got [planted_run]
    set map [dict get $got map]
    set bad {}
    foreach {name target a b} {iref_2p5_ua 2.5 3 5 iref_7p5_ua 7.5 7 10} {
        set pa [lindex $map [expr {$a - 1}]]
        set pb [lindex $map [expr {$b - 1}]]
        set ia [dict get $pa iref]
        set ib [dict get $pb iref]
        set hand [expr {$ia * pow($ib / $ia, log($target / [dict get $pa fc]) / log([dict get $pb fc] / [dict get $pa fc]))}]
        if {abs([dict get $got $name] / $hand - 1) > 1e-5} { lappend bad "$name [dict get $got $name], by hand $hand" }
    }
    set bad
} -result {}

# A law that spans 2.51 to 7.49 MHz (past both rows) and one that spans 2.49 to 7.51 MHz, log-spaced
# over the points. fc is in proportion to g, so the clean run's nominal point (g = 1052.6 uS)
# gives g for each cut-off.
proc spanned {name low high} {
    set fc7 [dict get [lindex [dict get [clean_run] map] 6] fc]
    set params {}
    set i 0
    foreach iref $::irefs {
        set fc [expr {$low * pow($high / $low, $i / 12.0)}]
        incr i
        append params [format " law_s%d=%.8g law_g%d=%.8g" $i [expr {$iref / 15.0}] $i \
            [expr {1052.6 * $fc / $fc7}]]
    }
    reading [tuned_run $name $params]
}
test tu-6.6 {cut-offs just past the rows: fc_low 2.51 and fc_high 7.49 MHz} -body {
    set got [spanned span_past 2.51 7.49]
    list [expr {abs([dict get $got fc_low_mhz] - 2.51) < 0.003}] \
        [expr {abs([dict get $got fc_high_mhz] - 7.49) < 0.009}] [dict get $got valid_points]
} -result {1 1 13}
test tu-6.7 {cut-offs just inside the rows: fc_low 2.49 and fc_high 7.51 MHz} -body {
    set got [spanned span_inside 2.49 7.51]
    list [expr {abs([dict get $got fc_low_mhz] - 2.49) < 0.003}] \
        [expr {abs([dict get $got fc_high_mhz] - 7.51) < 0.009}] [dict get $got valid_points]
} -result {1 1 13}
test tu-6.8 {a stable network whose lowest point lies at 0.76 MHz fails the run} -body {
    odeladder::tune::report [tuned_run below gm_scale=0.6] $tree
} -returnCodes error -match glob -result {tune: point 1 (iref 3.1 uA) has its cut-off at 0.76* MHz, below the 0.8 MHz*}

cleanupTests
