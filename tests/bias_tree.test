# Tests of the bias tree of wave_lp4 and its check (tcl/odeladder/bias_tree.tcl, 'bin/odeladder biastree')

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require odeladder

set cli [file join $root bin odeladder]
set sizes_path sizes/bias_tree.tcl
set sizes [::odeladder::sizes::read $sizes_path]

# Make an empty folder for test NAME and return it.
proc scratch {name} {
    set dir [file join $::root build tests bias_tree-[pid] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Run bin/odeladder with ARGS; return {exit-status output}.
proc odeladder {args} {
    set code [catch {exec [info nameofexecutable] $::cli {*}$args 2>@1} out options]
    set status 0
    if {$code} {
        set ec [dict get $options -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status -1 }
    }
    return [list $status $out]
}

# The figures of a healthy two-cell tree at one iref of 15 uA, as the check's deck prints them:
# every margin 500 mV, ib1 = iref, ib2 = 8 * ib1, each output moving 0.1 % over the supply step
# (a supply figure of 100 V, 1 %/V) and 10 %/V at the AC point. Each pair of OVERRIDES is a
# figure name and its value.
set two [::odeladder::bias_tree::devices $sizes $sizes_path 2]
proc figures {args} {
    set f [dict create]
    foreach name [::odeladder::bias_tree::Names $::two 2 {15}] {
        switch -glob -- $name {
            iref_* { set v 15 }
            margin_* { set v 500 }
            vds_* { set v 1.5 }
            v_ib1_* { set v 1.2 }
            ib1_* - ib1up_* { set v 15 }
            ib2_* - ib2up_* { set v 120 }
            ib1ac_* { set v 1.5 }
            ib2ac_* { set v 12 }
            default { error "figures: no healthy value for $name" }
        }
        dict set f $name $v
    }
    foreach {name v} {ib1up_1_1_ua 15.015 ib1up_1_2_ua 15.015 ib2up_1_1_ua 120.12 ib2up_1_2_ua 120.12} {
        dict set f $name $v
    }
    foreach {name v} $args {
        if {![dict exists $f $name]} { error "figures: no figure $name to override" }
        dict set f $name $v
    }
    return $f
}

# The one point of FIGURES, and the misses of it
proc point {f} { lindex [::odeladder::bias_tree::points $f $::two 2 {15} 8 0.1] 0 }
proc missed {f} { ::odeladder::bias_tree::misses ss_hot [list [point $f]] }

# The ib1up value that gives ib1 = 15 uA a supply figure of V volts over the 0.1 V step
proc up_for {volts} { expr {15 + 15 * 0.1 / $volts} }

# A figure {output value} with its value to two places
proc two_places {figure} { list [lindex $figure 0] [format %.2f [lindex $figure 1]] }

# The log text that prints FIGURES, one 'name = value' line each, as the deck's echo lines do
proc log_of {figures} {
    set lines {}
    dict for {name value} $figures { lappend lines "$name = $value" }
    return [join $lines \n]
}

# --- device table, pins and range ---

test bt-1.1 {sixteen cells: 35 devices, one iref diode, its copy, the PMOS diode, 16 + 16 sources} -body {
    set table [::odeladder::bias_tree::devices $sizes $sizes_path 16]
    list [llength $table] [lmap d [lrange $table 0 3] {dict get $d name}] \
        [dict get [lindex $table end] name] \
        [lsort -unique [lmap d $table {expr {[string match mpa* [dict get $d name]] ? [dict get $d units] : [continue]}}]] \
        [lsort -unique [lmap d $table {expr {[string match mpb* [dict get $d name]] ? [dict get $d units] : [continue]}}]]
} -result {35 {mr mrc mpd mpa1} mpb16 1 8}

test bt-1.2 {each source's drain is its own output, each gate the PMOS diode's, the diode's gate on iref} -body {
    set table [::odeladder::bias_tree::devices $sizes $sizes_path 16]
    foreach d $table { set row([dict get $d name]) $d }
    lmap name {mr mrc mpd mpa7 mpb16} {
        set d $row($name)
        list $name {*}[lmap key {kind d g s w_um l_um nf} {dict get $d $key}]
    }
} -result {{mr nfet iref iref vss 20 2 2} {mrc nfet pg iref vss 20 2 2} {mpd pfet pg pg vdd 20 4 2} {mpa7 pfet ib1_7 pg vdd 20 4 2} {mpb16 pfet ib2_16 pg vdd 20 4 2}}

test bt-1.3 {the pins of sixteen cells: iref, ib1 then ib2 in cell order, vdd, vss} -body {
    set pins [::odeladder::bias_tree::pins 16]
    list [llength $pins] [lrange $pins 0 2] [lrange $pins 16 18] [lrange $pins end-1 end]
} -result {35 {iref ib1_1 ib1_2} {ib1_16 ib2_1 ib2_2} {vdd vss}}

test bt-1.4 {a cell count that is not a positive integer is refused} -body {
    list [catch {::odeladder::bias_tree::devices $sizes $sizes_path 0} m1] $m1 \
         [catch {::odeladder::bias_tree::devices $sizes $sizes_path 2.5} m2] $m2
} -result {1 {bias_tree: '0' cells is not a positive count} 1 {bias_tree: '2.5' cells is not a positive count}}

test bt-1.5 {a sizes file without pbias_l_um fails naming the file and the size} -body {
    set path tests/cases/bias_tree_missing.tcl
    list [catch {::odeladder::bias_tree::devices [::odeladder::sizes::read $path] $path 16} m] \
        [string match *bias_tree_missing.tcl* $m] [string match *pbias_l_um* $m]
} -result {1 1 1}

test bt-1.6 {ib2_units 0 is refused} -body {
    set path tests/cases/bias_tree_ib2_0.tcl
    list [catch {::odeladder::bias_tree::devices [::odeladder::sizes::read $path] $path 16} m] $m
} -result {1 {sizes: tests/cases/bias_tree_ib2_0.tcl: line 20: ib2_units = '0' is not a positive number: size ib2_units       0}}

test bt-1.7 {the iref range: 15 uA nominal, 3.1 and 72.5806 uA at the ends} -body {
    ::odeladder::bias_tree::range $sizes $sizes_path
} -result {nominal 15 lo 3.1 hi 72.5806}

test bt-1.8 {a range whose ends are swapped is refused} -body {
    set path tests/cases/bias_tree_range_swapped.tcl
    list [catch {::odeladder::bias_tree::range [::odeladder::sizes::read $path] $path} m] $m
} -result {1 {bias_tree: tests/cases/bias_tree_range_swapped.tcl: the iref range 60, 15, 0.9375 uA is not 0 < lo < nominal < hi}}

# --- points and misses on figures made here ---

test bt-2.1 {a healthy tree: least margin is the first device on equal values, no miss} -body {
    set p [point [figures]]
    list [dict get $p iref_ua] [dict get $p margin] [dict get $p copy] [dict get $p ratio] \
        [format %.3f [lindex [dict get $p supply] 1]] [missed [figures]]
} -result {15 {mr 500} {1 0.0} {1 0.0} 100.000 {}}

test bt-2.2 {a margin of 99.9 mV misses, 100 mV does not} -body {
    list [missed [figures margin_1_mpb2_mv 99.9]] [missed [figures margin_1_mpb2_mv 100]]
} -result {{{ss_hot, iref 15 uA: margin 99.9 mV at mpb2, under 100 mV}} {}}

test bt-2.3 {the least margin is found in either order} -body {
    list [dict get [point [figures margin_1_mpa1_mv 200 margin_1_mpb2_mv 150]] margin] \
         [dict get [point [figures margin_1_mpa1_mv 150 margin_1_mpb2_mv 200]] margin]
} -result {{mpb2 150} {mpa1 150}}

test bt-2.4 {a copy just past +10 % and just past -10 % misses; just inside does not} -body {
    list [missed [figures ib1_1_2_ua 16.5015 ib2_1_2_ua 132.012 ib1up_1_2_ua 16.5165 ib2up_1_2_ua 132.132]] \
         [missed [figures ib1_1_2_ua 13.4985 ib2_1_2_ua 107.988 ib1up_1_2_ua 13.512 ib2up_1_2_ua 108.096]] \
         [missed [figures ib1_1_2_ua 16.4985 ib2_1_2_ua 131.988 ib1up_1_2_ua 16.515 ib2up_1_2_ua 132.12]]
} -result {{{ss_hot, iref 15 uA: ib1_2 is iref +10.01 %, outside +-10 %}} {{ss_hot, iref 15 uA: ib1_2 is iref -10.01 %, outside +-10 %}} {}}

test bt-2.5 {the worst copy is the one farthest from zero, in either order and sign} -body {
    set a [figures ib1_1_1_ua 15.45 ib2_1_1_ua 123.6 ib1_1_2_ua 14.25 ib2_1_2_ua 114]
    set b [figures ib1_1_1_ua 14.25 ib2_1_1_ua 114 ib1_1_2_ua 15.45 ib2_1_2_ua 123.6]
    lmap p [list [point $a] [point $b]] {
        lassign [dict get $p copy] cell c
        list $cell [format %+.4f $c]
    }
} -result {{2 -0.0500} {1 -0.0500}}

test bt-2.6 {IB2/(8*IB1) just past +0.5 % and -0.5 % misses; just inside does not} -body {
    list [missed [figures ib2_1_1_ua 120.612 ib2up_1_1_ua 120.732]] \
         [missed [figures ib2_1_1_ua 119.388 ib2up_1_1_ua 119.508]] \
         [missed [figures ib2_1_1_ua 120.588 ib2up_1_1_ua 120.708]]
} -result {{{ss_hot, iref 15 uA: IB2/(8*IB1) of cell 1 is 1 +0.510 %, outside +-0.5 %}} {{ss_hot, iref 15 uA: IB2/(8*IB1) of cell 1 is 1 -0.510 %, outside +-0.5 %}} {}}

test bt-2.7 {the worst IB2/(8*IB1) is found in either order} -body {
    lmap f [list [figures ib2_1_1_ua 120.24 ib2_1_2_ua 119.64] [figures ib2_1_1_ua 119.64 ib2_1_2_ua 120.24]] {
        lassign [dict get [point $f] ratio] cell r
        list $cell [format %+.4f $r]
    }
} -result {{2 -0.0030} {1 -0.0030}}

test bt-2.8 {the ratio is the architecture's 8, not a count of the sizes file, and figures printed as integers divide as reals} -body {
    # A tree whose sources give IB2 = 7 * IB1 reads 12.5 % low whatever ib2_units says; 105 and
    # 15 are integers, which Tcl's expr divides to 0 unless the check makes them real
    lassign [dict get [point [figures ib2_1_1_ua 105 ib2up_1_1_ua 105.105]] ratio] cell r
    list $cell [format %+.4f $r]
} -result {1 -0.1250}

test bt-2.9 {a supply figure of 19.99 V misses, 20.01 V does not} -body {
    list [missed [figures ib1up_1_2_ua [up_for 19.99]]] [missed [figures ib1up_1_2_ua [up_for 20.01]]]
} -result {{{ss_hot, iref 15 uA: ib1_2 moves by its own value over 19.99 V of supply, under 20 V}} {}}

test bt-2.10 {the least supply figure is found in either order, a fall counting as a rise} -body {
    set a [figures ib1up_1_1_ua [up_for 40] ib2up_1_2_ua [expr {120 - 120 * 0.1 / 30}]]
    set b [figures ib1up_1_1_ua [up_for 30] ib2up_1_2_ua [expr {120 - 120 * 0.1 / 40}]]
    lmap p [list [point $a] [point $b]] {
        lassign [dict get $p supply] name v
        list $name [format %.2f $v]
    }
} -result {{ib2_2 30.00} {ib1_1 30.00}}

test bt-2.11 {an output that does not move over the step reads an unbounded supply figure and no miss} -body {
    set f [figures ib1up_1_1_ua 15 ib1up_1_2_ua 15 ib2up_1_1_ua 120 ib2up_1_2_ua 120]
    list [dict get [point $f] supply] [missed $f]
} -result {{ib1_1 Inf} {}}

test bt-2.12 {a missing figure fails naming it} -body {
    set f [figures]
    dict unset f ib2up_1_2_ua
    list [catch {point $f} m] $m
} -result {1 {bias_tree: no figure ib2up_1_2_ua}}

test bt-2.13 {a garbled figure fails naming it} -body {
    list [catch {point [figures margin_1_mpd_mv nan]} m1] $m1 [catch {point [figures ib1_1_1_ua 15uA]} m2] $m2
} -result {1 {bias_tree: margin_1_mpd_mv is 'nan', not a number} 1 {bias_tree: ib1_1_1_ua is '15uA', not a number}}

test bt-2.14 {an output that carries no current fails, so does an iref of zero} -body {
    list [catch {point [figures ib2_1_2_ua 0]} m1] $m1 [catch {point [figures iref_1_ua 0]} m2] $m2
} -result {1 {bias_tree: ib2_2 reads 0 uA at iref 15 uA, not a positive current} 1 {bias_tree: iref_1_ua is 0, not a positive current}}

test bt-2.15 {a healthy tree reads 1 %/V at DC and 10 %/V at the AC point, the first output on equal values} -body {
    set p [point [figures]]
    list [two_places [dict get $p dc]] [two_places [dict get $p ac]]
} -result {{ib1_1 1.00} {ib1_1 10.00}}

test bt-2.16 {the greatest AC figure is found in either order, and it is never a miss} -body {
    set a [figures ib1ac_1_2_ua 3.0 ib2ac_1_1_ua 36]
    set b [figures ib1ac_1_2_ua 4.5 ib2ac_1_1_ua 24]
    set loud [figures ib2ac_1_2_ua 1200]
    list [two_places [dict get [point $a] ac]] [two_places [dict get [point $b] ac]] \
        [two_places [dict get [point $loud] ac]] [missed $loud]
} -result {{ib2_1 30.00} {ib1_2 30.00} {ib2_2 1000.00} {}}

test bt-2.17 {the AC figure is the output's swing over its own current, not over iref} -body {
    # ib2_2 carries 120 uA, so 6 uA per volt is 5 %/V; ib1_1 at 12 uA with 1.5 uA per volt is 12.5 %/V
    set f [figures ib2ac_1_2_ua 6 ib1ac_1_2_ua 0.6 ib2ac_1_1_ua 6 ib1_1_1_ua 12 ib1up_1_1_ua 12.012]
    two_places [dict get [point $f] ac]
} -result {ib1_1 12.50}

test bt-2.18 {the greatest DC figure is found in either order, a fall counting as a rise} -body {
    set a [figures ib1up_1_1_ua [up_for 40] ib2up_1_2_ua [expr {120 - 120 * 0.1 / 30}]]
    set b [figures ib1up_1_1_ua [up_for 30] ib2up_1_2_ua [expr {120 - 120 * 0.1 / 40}]]
    list [two_places [dict get [point $a] dc]] [two_places [dict get [point $b] dc]]
} -result {{ib2_2 3.33} {ib1_1 3.33}}

test bt-2.19 {a missing, garbled or zero AC figure fails naming it} -body {
    set f [figures]
    dict unset f ib1ac_1_2_ua
    list [catch {point $f} m1] $m1 [catch {point [figures ib2ac_1_1_ua 1.5,0.2]} m2] $m2 \
        [catch {point [figures ib2ac_1_1_ua 0]} m3] $m3
} -result {1 {bias_tree: no figure ib1ac_1_2_ua} 1 {bias_tree: ib2ac_1_1_ua is '1.5,0.2', not a number} 1 {bias_tree: ib2_1 reads 0 uA at the AC point at iref 15 uA, so vdd carried no AC}}

test bt-2.20 {the run's log: a healthy one gives its point, one without an AC line or with a complex pair fails} -body {
    set job [dict create corner ss_hot folder build/nowhere devices $two count 2 irefs {15}]
    set healthy [::odeladder::bias_tree::Collect $job [log_of [figures]]]
    set f [figures]
    dict unset f ib2ac_1_2_ua
    set c1 [catch {::odeladder::bias_tree::Collect $job [log_of $f]} m1]
    set c2 [catch {::odeladder::bias_tree::Collect $job [log_of [figures ib1ac_1_1_ua 1.5,0.2]]} m2]
    list [two_places [dict get [lindex $healthy 0] ac]] $c1 $m1 $c2 [string match {spice: line * ib1ac_1_1_ua is not a finite number} $m2]
} -result {{ib1_1 10.00} 1 {spice: build/nowhere/run.log prints no ib2ac_1_2_ua} 1 1}

test bt-2.21 {a point without device margins is a miss, not a pass} -body {
    set f [figures]
    lindex [::odeladder::bias_tree::misses ss_hot [::odeladder::bias_tree::points $f {} 2 {15} 8 0.1]] 0
} -result {ss_hot, iref 15 uA: no device margin was read}

# --- one run at ss_hot on the committed netlists ---

set corner [::odeladder::corners::find [lindex [::odeladder::corners::read signoff/wave_lp4.limits.toml] 1] ss_hot]
set sixteen [::odeladder::bias_tree::devices $sizes $sizes_path 16]
set irefs {0.9375 15 60}
set run_dir [scratch run]
set run_code [catch {
    set header [::odeladder::spice::header -process [dict get $corner process] -temp_c [dict get $corner temp] \
        -vdd_v [dict get $corner vdd] -include {netlist/bias_tree.spice netlist/dvcccta.spice}]
    set deck [file join $run_dir step1.sp]
    set f [open $deck w]
    puts -nonewline $f [::odeladder::bias_tree::Deck $sixteen 16 $irefs [dict get $corner vdd] 0.1]
    close $f
    set run_figures [::odeladder::spice::run_deck $deck [file join $run_dir step1] $header \
        [::odeladder::bias_tree::Names $sixteen 16 $irefs]]
    set run_points [::odeladder::bias_tree::points $run_figures $sixteen 16 $irefs 8 0.1]
} run_message]

test bt-3.1 {the run at ss_hot meets every limit at the three irefs} -body {
    if {$run_code} { error $run_message }
    list [llength $run_points] [::odeladder::bias_tree::misses ss_hot $run_points]
} -result {3 {}}

test bt-3.2 {each source's vds is the supply less its output's voltage, within 1 mV} -body {
    if {$run_code} { error $run_message }
    set worst 0
    foreach k {1 2 3} {
        foreach i {1 9 16} {
            set hand [expr {[dict get $corner vdd] - [dict get $run_figures v_ib1_${k}_${i}_v]}]
            set err [expr {abs(abs([dict get $run_figures vds_${k}_mpa${i}_v]) - $hand)}]
            set worst [expr {max($worst, $err)}]
        }
    }
    expr {$worst < 1e-3 ? "ok" : "off by $worst V"}
} -result ok

test bt-3.3 {the iref diode's margin is below its own vds and above zero} -body {
    if {$run_code} { error $run_message }
    lmap k {1 2 3} {
        set vds [dict get $run_figures vds_${k}_mr_v]
        set mv [dict get $run_figures margin_${k}_mr_mv]
        expr {$mv > 0 && $mv < 1000 * $vds}
    }
} -result {1 1 1}

test bt-3.4 {the copy is the cell's ib1 over the applied iref, worked out from the figures} -body {
    if {$run_code} { error $run_message }
    set out {}
    foreach k {1 2 3} p $run_points {
        lassign [dict get $p copy] cell c
        set hand [expr {[dict get $run_figures ib1_${k}_${cell}_ua] / [lindex $irefs $k-1] - 1}]
        lappend out [expr {abs($c - $hand) < 1e-9 && [dict get $p iref_ua] == [lindex $irefs $k-1]}]
    }
    set out
} -result {1 1 1}

test bt-3.5 {the supply figure agrees with a second run at twice the step within 15 %} -body {
    if {$run_code} { error $run_message }
    set deck [file join $run_dir step2.sp]
    set f [open $deck w]
    puts -nonewline $f [::odeladder::bias_tree::Deck $sixteen 16 $irefs [dict get $corner vdd] 0.2]
    close $f
    set second [::odeladder::spice::run_deck $deck [file join $run_dir step2] $header \
        [::odeladder::bias_tree::Names $sixteen 16 $irefs]]
    set points2 [::odeladder::bias_tree::points $second $sixteen 16 $irefs 8 0.2]
    lmap p $run_points q $points2 {
        set a [lindex [dict get $p supply] 1]
        set b [lindex [dict get $q supply] 1]
        expr {abs($a / $b - 1) < 0.15 ? "ok" : "$a V against $b V"}
    }
} -result {ok ok ok}

test bt-3.6 {the planted tree with ib2_units 7 reads IB2/(8*IB1) 12.5 % low and misses} -body {
    set dir [scratch planted]
    set path tests/cases/bias_tree_ib2_7.tcl
    lassign [odeladder emit bias_tree --sizes $path --out $dir --netlist $dir] status out
    if {$status} { error "emit: $out" }
    set planted [::odeladder::bias_tree::devices [::odeladder::sizes::read $path] $path 16]
    set points [::odeladder::bias_tree::run $path 16 [file join $dir bias_tree.spice] \
        netlist/dvcccta.spice $corner [file join $dir check]]
    set misses [::odeladder::bias_tree::misses ss_hot $points]
    list [lmap p $points { expr {abs([lindex [dict get $p ratio] 1] + 0.125) < 0.005} }] \
        [llength [lsearch -all -glob $misses {*IB2/(8\*IB1) of cell * is 1 -12.*}]]
} -result {{1 1 1} 3}

test bt-3.7 {the run's AC figure is positive and above its DC figure at every iref} -body {
    if {$run_code} { error $run_message }
    lmap p $run_points {
        set dc [lindex [dict get $p dc] 1]
        set ac [lindex [dict get $p ac] 1]
        expr {$dc > 0 && $ac > $dc ? "ok" : "dc $dc, ac $ac %/V"}
    }
} -result {ok ok ok}

# --- the command ---

test bt-4.1 {biastree with a missing sizes file fails naming it} -body {
    lassign [odeladder biastree --sizes tests/cases/no_such_sizes.tcl] status out
    list $status [lindex [split $out \n] 0]
} -result {1 {odeladder biastree: biastree: tests/cases/no_such_sizes.tcl: no such file}}

test bt-4.2 {biastree with an unknown option is a usage error} -body {
    lindex [odeladder biastree --corner tt] 0
} -result 2

test bt-4.3 {biastree with an option lacking its value is a usage error} -body {
    lindex [odeladder biastree --sizes] 0
} -result 2

# --- the AC figure against the hand figures of a behavioural mirror ---

test bt-5.1 {the behavioural mirror of the case reads its hand figures at 1 MHz and at DC, within 0.1 %} -body {
    # Hand figures from tests/cases/bias_tree_mirror.spice: {greatest AC output and %/V, greatest
    # DC output and %/V, least supply output and V} at iref 10 uA, then at 2.5 uA
    if {$::odeladder::bias_tree::ac_hz != 1e6} { error "the case is worked out at 1 MHz, not $::odeladder::bias_tree::ac_hz Hz" }
    set irefs {10 2.5}
    set dir [scratch mirror]
    set deck [file join $dir mirror.sp]
    set f [open $deck w]
    puts -nonewline $f [::odeladder::bias_tree::Deck {} 1 $irefs 3.0 0.1]
    close $f
    set header [::odeladder::spice::header -process "" -temp_c 27 -vdd_v 3.0 \
        -include {tests/cases/bias_tree_mirror.spice}]
    set figures [::odeladder::spice::run_deck $deck [file join $dir run] $header \
        [::odeladder::bias_tree::Names {} 1 $irefs]]
    set points [::odeladder::bias_tree::points $figures {} 1 $irefs 8 0.1]
    set hand {
        {ib1_1 85.797 ib1_1 33.333 ib1_1 3.0}
        {ib2_1 282.843 ib1_1 88.889 ib1_1 1.125}
    }
    lmap p $points h $hand {
        lassign $h ac_name ac dc_name dc supply_name supply
        set read [list {*}[dict get $p ac] {*}[dict get $p dc] {*}[dict get $p supply]]
        set ok [expr {[lindex $read 0] eq $ac_name && [lindex $read 2] eq $dc_name && [lindex $read 4] eq $supply_name}]
        foreach i {1 3 5} want [list $ac $dc $supply] {
            if {abs([lindex $read $i] / $want - 1) > 1e-3} { set ok 0 }
        }
        expr {$ok ? "ok" : "read $read"}
    }
} -result {ok ok}

# --- the corners come from the limits file ---

set small_dir [scratch small]
set small_emit [odeladder emit bias_tree --prototype tests/cases/bias_tree_one_element.tcl \
    --out $small_dir --netlist $small_dir]

# Run the check on the four-cell tree with the limits file LIMITS; return {exit-status output}.
proc small_check {limits runs} {
    if {[lindex $::small_emit 0]} { error "emit: [lindex $::small_emit 1]" }
    odeladder biastree --netlist [file join $::small_dir bias_tree.spice] \
        --prototype tests/cases/bias_tree_one_element.tcl --limits $limits \
        --runs [file join $::small_dir $runs]
}

# The corner names at the start of the lines of OUT that report a point
proc corners_run {out} {
    lmap line [split $out \n] {
        if {![regexp {^(\w+) iref [0-9.]+ uA: } $line -> name]} continue
        set name
    }
}

set extra_code [catch {small_check tests/cases/bias_tree_corners_extra.toml extra} extra_run]

test bt-6.1 {a corner that only the limits file names is run, three irefs of it and nothing else} -body {
    if {$extra_code} { error $extra_run }
    lassign $extra_run status out
    list $status [lindex [split $out \n] 0] [corners_run $out] [lindex [split $out \n] end]
} -result {0 {biastree corners: fs_hot} {fs_hot fs_hot fs_hot} {biastree = pass}}

test bt-6.2 {corners missing from the limits file are not run; the rest run in the file's order} -body {
    lassign [small_check tests/cases/bias_tree_corners_missing.toml missing] status out
    list $status [lindex [split $out \n] 0] [corners_run $out]
} -result {0 {biastree corners: tt ss_hot} {tt tt tt ss_hot ss_hot ss_hot}}

test bt-6.3 {a limits file without corners fails naming the file} -body {
    lassign [odeladder biastree --limits tests/cases/corners_none.toml --runs [file join $small_dir none]] status out
    list $status [lindex [split $out \n] 0]
} -result {1 {odeladder biastree: corners: tests/cases/corners_none.toml has no [[corner]]}}

test bt-6.4 {each printed line carries the 1 MHz figure with its output, the DC one beside it, and the verdict} -body {
    if {$extra_code} { error $extra_run }
    lassign $extra_run status out
    set lines [lsearch -all -inline -regexp [split $out \n] {^fs_hot iref }]
    list [llength $lines] [llength [lsearch -all -regexp $lines \
        {dI/I [0-9.]+ %/V at DC \(ib[12]_[1-4]\) and [0-9.]+ %/V at 1 MHz \(ib[12]_[1-4]\), pass$}]] \
        [llength [lsearch -all [split $out \n] {biastree: the 1 MHz dI/I is printed, not judged*}]]
} -result {3 3 1}

file delete -force [file join $root build tests bias_tree-[pid]]
cleanupTests
