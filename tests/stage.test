# Tests of the stage bench (benches/stage.sp) through the runner (tcl/odeladder/spice.tcl).
# The behavioural cells tests/cases/dvcccta_stage*.spice hold planted responses (their comments
# give the hand calculations); variants of them, and of the deck, are made by text substitution
# into the test's run folder, each substitution checked to hit exactly one line.
# Run from the project root: tclsh tests/stage.test   (needs ngspice)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set deck [file join $root benches stage.sp]
set planted [file join $root tests cases dvcccta_stage.spice]
set curved [file join $root tests cases dvcccta_stage_curved.spice]
set stage_names {vos_mv k1 k2 k peak_db ring_dc k1_ring k2_ring
                 ib1_q_ua ib1_1_ua ib1_4_ua k_q k_1 k_4 k_drift_pct}
set names [concat $stage_names {f180_mhz loop_margin_db}]

# Hand figures of the planted cell: every ring node holds 200 fF against go = 1 mS
set pi [expr {acos(-1)}]
set tau_s [expr {200e-15 / 1e-3}]

# Q of H = 1/(1 + s*tau*(1 + s/p2)) with its pole at F2_HZ
proc quality {f2_hz} {
    expr {1.0 / sqrt(2 * $::pi * $f2_hz * $::tau_s)}
}

# Peak of that H over its DC value, dB
proc peak_db {f2_hz} {
    set q [quality $f2_hz]
    if {$q <= sqrt(0.5)} { return 0.0 }
    expr {20 * log10($q / sqrt(1 - 1 / (4 * $q * $q)))}
}

# Peak over DC, dB, of a Y path whose own pole is at FY_HZ and the O pole at F2_HZ, found on a
# grid of 2000 points a decade from 1 kHz to 10 GHz
proc peak_scan_db {f2_hz fy_hz} {
    set best 0.0
    for {set i 0} {$i <= 14000} {incr i} {
        set w [expr {2 * $::pi * 10 ** (3 + $i / 2000.0)}]
        # go/(1 + jw/p2) + jwC over go, then times (1 + jw/py)
        set a [expr {$w / (2 * $::pi * $f2_hz)}]
        set re [expr {1 / (1 + $a * $a)}]
        set im [expr {-$a / (1 + $a * $a) + $w * $::tau_s}]
        set b [expr {$w / (2 * $::pi * $fy_hz)}]
        set den [expr {hypot($re - $b * $im, $im + $b * $re)}]
        set best [expr {max($best, -20 * log10($den))}]
    }
    return $best
}

# Ring margin and its frequency for the pole F2_HZ and the gains K1, K2
proc margin_db {f2_hz k1 k2} {
    expr {20 * log10(2 * $::pi * $f2_hz * $::tau_s / ($k1 * $k2))}
}
proc f180_mhz {f2_hz} {
    expr {sqrt($f2_hz / (2 * $::pi * $::tau_s)) / 1e6}
}

# k_drift_pct of Go's POLY terms C1 and C2 (S/V and S/V^2) on go = 1 mS: go(s) = go + c1*s + c2*s^2
proc drift_pct {c1 c2} {
    set nominal [expr {1e-3 + $c1 + $c2}]
    set worst 0.0
    foreach s {0.25 4} {
        set ratio [expr {$nominal / (1e-3 + $c1 * $s + $c2 * $s * $s)}]
        set worst [expr {max($worst, abs($ratio - 1))}]
    }
    expr {100 * $worst}
}

# Return an empty run folder for the test NAME under build/tests/stage.
proc folder {name} {
    set dir [file join $::root build tests stage $name]
    file delete -force $dir
    return $dir
}

proc slurp {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Return the text of PATH with each PATTERN -> REPLACEMENT of SUBS applied (regsub, line by
# line); fails unless each pattern matches exactly one line.
proc variant {subs {path {}}} {
    if {$path eq ""} { set path $::planted }
    set lines [split [slurp $path] \n]
    foreach {pattern replacement} $subs {
        set hits [lsearch -all -regexp $lines $pattern]
        if {[llength $hits] != 1} {
            error "variant: '$pattern' matches [llength $hits] lines, not one"
        }
        set i [lindex $hits 0]
        lset lines $i [regsub -- $pattern [lindex $lines $i] $replacement]
    }
    return [join $lines \n]
}

# Write TEXT to PATH (its folder made).
proc spill {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts $f $text
    close $f
}

# Run the stage bench (or the deck text DECK_TEXT) in the folder of test NAME on the cell
# text CELL and return its figures NAMES (default all); the log is NAME/run/run.log.
proc stage {name cell {deck_text {}} {names {}}} {
    set dir [folder $name]
    set path [file join $dir cell dvcccta.spice]
    spill $path $cell
    set deck $::deck
    if {$deck_text ne ""} {
        set deck [file join $dir deck stage.sp]
        spill $deck $deck_text
    }
    set header [odeladder::spice::header -process {} -temp_c 27 -vdd_v 3.3 -include [list $path]]
    if {$names eq ""} { set names $::names }
    return [odeladder::spice::run_deck $deck [file join $dir run] $header $names]
}

# Run as stage does and return {failed log}: 1 when the run failed, and the log's text.
proc stage_log {name cell {deck_text {}}} {
    set failed [catch {stage $name $cell $deck_text}]
    list $failed [slurp [file join $::root build tests stage $name run run.log]]
}

# Return "name: got G, want W" for each figure of WANT (a dict of name {value tolerance})
# that FIGURES misses. Empty when all agree.
proc misfits {figures want} {
    set bad {}
    dict for {name spec} $want {
        lassign $spec w tolerance
        set g [dict get $figures $name]
        if {!(abs($g - $w) <= $tolerance)} { lappend bad "$name: got $g, want $w" }
    }
    return $bad
}

# The figure lines NAME of the log TEXT
proc printed {text name} {
    regexp -all -line "^\\s*$name\\s*=" $text
}

# The lines of the log TEXT that void a whole run: the runner's error lines, and signoff's
# (a line starting with error: or Error, or a failed measure)
proc run_voids {text} {
    set found [regexp -all -line {^\s*(error:|Error\M|ERROR\M|fatal\M|Fatal\M)|failed!} $text]
    if {[odeladder::spice::Errors $text 1] ne ""} { incr found }
    return $found
}

# ring_dc over -k1*k2_ring, the agreement that the ring check holds to 1 %
proc ring_ratio {figures} {
    set ring [dict get $figures ring_dc]
    format %.5f [expr {$ring / (-[dict get $figures k1] * [dict get $figures k2_ring])}]
}

# The planted cell: every figure as the case file works it out.
test st-1.1 {planted cell: every figure reads its hand value} -body {
    misfits [stage planted [slurp $planted]] [dict create \
        vos_mv {0.75 0.01} k1 {1 1e-6} k2 {1 1e-6} k {1 1e-6} peak_db {0 1e-9} \
        ring_dc {-1 1e-6} k1_ring {1 1e-6} k2_ring {1 1e-6} loop_margin_db [list [margin_db 5e9 1 1] 0.01] \
        f180_mhz [list [f180_mhz 5e9] 2] ib1_q_ua {3.75 1e-9} ib1_1_ua {15 1e-9} \
        ib1_4_ua {60 1e-9} k_q {1 1e-6} k_1 {1 1e-6} k_4 {1 1e-6} k_drift_pct {0 1e-6}]
} -result {}
test st-1.2 {a planted offset of -2.5 uA reads vos_mv -2.5} -body {
    set got [stage offset [variant {{^Ios vss z 0\.75u$} {Ios vss z -2.5u}}]]
    misfits $got {vos_mv {-2.5 0.01}}
} -result {}

# Peaking: just past and just inside 0.1 dB, and near 2 dB
test st-2.1 {pole at 1.34 GHz peaks 0.110 dB, past 0.1} -body {
    set got [stage peak_134 [variant {{^\.param f2=5e9$} {.param f2=1.34e9}}]]
    list [misfits $got [dict create peak_db [list [peak_db 1.34e9] 0.005]]] \
        [expr {[dict get $got peak_db] > 0.1}] [format %.3f [peak_db 1.34e9]]
} -result {{} 1 0.110}
test st-2.2 {pole at 1.36 GHz peaks 0.093 dB, inside 0.1} -body {
    set got [stage peak_136 [variant {{^\.param f2=5e9$} {.param f2=1.36e9}}]]
    list [misfits $got [dict create peak_db [list [peak_db 1.36e9] 0.005]]] \
        [expr {[dict get $got peak_db] < 0.1}] [format %.3f [peak_db 1.36e9]]
} -result {{} 1 0.093}
test st-2.3 {pole at 620 MHz peaks near 2 dB, within 0.02 dB} -body {
    set got [stage peak_620 [variant {{^\.param f2=5e9$} {.param f2=620e6}}]]
    list [misfits $got [dict create peak_db [list [peak_db 620e6] 0.02]]] [format %.2f [peak_db 620e6]]
} -result {{} 2.02}

# The larger peak of H1 and H2, in both orders: a later pole on one Y path lifts its peak
test st-2.4 {Y2 pole at 800 MHz: peak_db is H2's, above H1's} -body {
    set got [stage peak_y2 [variant [list {^\.param f2=5e9$} {.param f2=620e6} \
        {^(Cp2 .*\*)f2\)\}$} "\\1800e6)\}"]]]
    set want [peak_scan_db 620e6 800e6]
    list [misfits $got [dict create peak_db [list $want 0.02]]] [expr {$want > [peak_db 620e6] + 0.3}]
} -result {{} 1}
test st-2.5 {Y1 pole at 700 MHz: peak_db is H1's, above H2's} -body {
    set got [stage peak_y1 [variant [list {^\.param f2=5e9$} {.param f2=620e6} \
        {^(Cp1 .*\*)f2\)\}$} "\\1700e6)\}"]]]
    set want [peak_scan_db 620e6 700e6]
    list [misfits $got [dict create peak_db [list $want 0.02]]] [expr {$want > [peak_db 620e6] + 0.1}] \
        [expr {$want < [peak_scan_db 620e6 800e6] - 0.1}]
} -result {{} 1 1}

# Ring margin: by hand with unequal gains, just past and just inside 6 dB, and no turn
test st-3.1 {k2 0.97 and a pole at 1.5 GHz: the margin by hand within 0.1 dB} -body {
    set got [stage ring_hand [variant {{^\.param f2=5e9$} {.param f2=1.5e9}
        {^Gz2 z vss ny2 vss 1m$} {Gz2 z vss ny2 vss 0.97m}}]]
    misfits $got [dict create loop_margin_db [list [margin_db 1.5e9 1 0.97] 0.1] \
        f180_mhz [list [f180_mhz 1.5e9] 5] ring_dc {-0.97 1e-5} k {0.97 1e-6}]
} -result {}
test st-3.2 {pole at 1.57 GHz: margin 5.90 dB, past 6} -body {
    set got [stage ring_157 [variant {{^\.param f2=5e9$} {.param f2=1.57e9}}]]
    list [misfits $got [dict create loop_margin_db [list [margin_db 1.57e9 1 1] 0.02]]] \
        [expr {[dict get $got loop_margin_db] < 6}] [format %.2f [margin_db 1.57e9 1 1]]
} -result {{} 1 5.90}
test st-3.3 {pole at 1.61 GHz: margin 6.12 dB, inside 6} -body {
    set got [stage ring_161 [variant {{^\.param f2=5e9$} {.param f2=1.61e9}}]]
    list [misfits $got [dict create loop_margin_db [list [margin_db 1.61e9 1 1] 0.02]]] \
        [expr {[dict get $got loop_margin_db] >= 6}] [format %.2f [margin_db 1.61e9 1 1]]
} -result {{} 1 6.12}
test st-3.4 {a ring that turns less than 180 degrees to 10 GHz: the margin at 10 GHz, a note} -body {
    set got [stage ring_short [variant {{^\.param f2=5e9$} {.param f2=1e12}}]]
    # |T| = 1/|1 + jw*tau - w^2*tau/p2|^2 at 10 GHz
    set w [expr {2 * $pi * 1e10}]
    set want [expr {40 * log10(hypot(1 - $w * $tau_s / 1e12 / (2 * $pi) * $w, $w * $tau_s))}]
    set log [slurp [file join $root build tests stage ring_short run run.log]]
    list [misfits $got [dict create loop_margin_db [list $want 0.01] f180_mhz {10000 1e-6}]] \
        [regexp {note: the ring's phase turns less than 180 degrees} $log]
} -result {{} 1}

# k is the lower gain, in both orders, past and inside both ends of 0.989 .. 1.011
foreach {id g1 g2 want} {
    4.1 0.988m 1m 0.988   4.2 1m 0.988m 0.988
    4.3 1.012m 1.010m 1.010   4.4 1.010m 1.012m 1.010   4.5 1.012m 1.012m 1.012
} {
    test st-$id "k1 $g1, k2 $g2 read k $want" -body {
        set got [stage k_[string map {. _} $id] [variant [list \
            {^Gz1 vss z ny1 vss 1m$} "Gz1 vss z ny1 vss $g1" \
            {^Gz2 z vss ny2 vss 1m$} "Gz2 z vss ny2 vss $g2"]]]
        set k1 [expr {[string trimright $g1 m] * 1.0}]
        set k2 [expr {[string trimright $g2 m] * 1.0}]
        misfits $got [dict create k [list $want 1e-6] k1 [list $k1 1e-6] k2 [list $k2 1e-6] \
            ring_dc [list [expr {-$k1 * $k2}] 1e-5] k_1 [list $want 1e-5]]
    } -result {}
}

# Drift over bias: go(s) = go + c1*s + c2*s^2, the larger drift at 4 or at 0.25, past and
# inside 1.1 %
foreach {id c1 c2 where} {
    5.1 7.64u -0.767u 4      5.2 5.90u -0.449u 4
    5.3 -19.28u 3.53u 0.25   5.4 -19.55u 4.17u 0.25
} {
    test st-$id "go drifts by $c1*s + $c2*s^2: k_drift_pct by hand, the larger at $where" -body {
        set got [stage drift_[string map {. _} $id] [variant [list \
            {^(Go o vss POLY\(2\) no vss ib1 vss 0 1m 0 0) 0 (0 0 0) 0$} "\\1 $c1 \\2 $c2"]]]
        set a [expr {[string map {u e-6} $c1] * 1.0}]
        set b [expr {[string map {u e-6} $c2] * 1.0}]
        set nominal [expr {1e-3 + $a + $b}]
        set quarter [expr {100 * abs($nominal / (1e-3 + $a / 4 + $b / 16) - 1)}]
        set four [expr {100 * abs($nominal / (1e-3 + 4 * $a + 16 * $b) - 1)}]
        list [misfits $got [dict create k_drift_pct [list [drift_pct $a $b] 1e-3] \
            k_1 [list [expr {1e-3 / $nominal}] 1e-6]]] \
            [expr {$where == 4 ? $four > $quarter : $quarter > $four}] \
            [expr {[dict get $got k_drift_pct] > 1.1}]
    } -result [list {} 1 [expr {$id in {5.1 5.3}}]]
}
test st-5.5 {a stage whose IB1 ignores ibscale: an error line and no k_drift_pct} -body {
    set deck_text [variant {{^Ib1s vdd ib1s \{15u\*ibscale\}$} {Ib1s vdd ib1s 15u}} $deck]
    lassign [stage_log bias_fixed [slurp $planted] $deck_text] failed log
    list $failed [regexp {error: IB1 reads 15, 15 and 15 uA} $log] [printed $log k_drift_pct] \
        [printed $log k_q]
} -result {1 1 0 1}

# A run at another bias (signoff appends '.param ibscale=X' for the at-rows): the stage's figures
# at that bias, a note in place of the drift figures, and no failure
test st-5.6 {a run at ibscale 4: k and the ring at that bias, a note and no drift figures} -body {
    set deck_text [variant {{^\.param ibscale=1$} {.param ibscale=4}} $deck]
    set dir [folder at_4]
    set path [file join $dir cell dvcccta.spice]
    spill $path [variant {{^(Go o vss POLY\(2\) no vss ib1 vss 0 1m 0 0) 0 (0 0 0) 0$} "\\1 7.64u \\2 -0.767u"}]
    spill [file join $dir deck stage.sp] $deck_text
    set header [odeladder::spice::header -process {} -temp_c 27 -vdd_v 3.3 -include [list $path]]
    set got [odeladder::spice::run_deck [file join $dir deck stage.sp] [file join $dir run] $header \
        {vos_mv k1 k2 k peak_db ring_dc loop_margin_db}]
    set log [slurp [file join $dir run run.log]]
    # go(4) = 1m + 4*7.64u - 16*0.767u, so k = 1m/go(4)
    set want [expr {1e-3 / (1e-3 + 4 * 7.64e-6 - 16 * 0.767e-6)}]
    list [misfits $got [dict create k [list $want 1e-6]]] \
        [regexp {note: this run is at ibscale = 4} $log] [printed $log k_drift_pct] [printed $log k_q]
} -result {{} 1 0 0}

# Runs that must fail: a cut y2 gate, a ring that is not the filter's, a cell without a z pin
# and a missing cell file. A ring that is not the filter's gives a void line, not an error line,
# because signoff takes an error line as the fault of the whole run. The margin's two figures
# are missing, so the runner still fails the run.
test st-6.1 {a cut y2 gate: error and void lines, no peak_db, no loop_margin_db, the run fails} -body {
    lassign [stage_log y2_cut [variant {{^Gy2 vss ny2 y2 vcm 1m$} {Gy2 vss ny2 y2 vcm 0}}]] failed log
    list $failed [regexp {error: h2 of the stage is zero at 1 kHz} $log] \
        [regexp {void: the ring reads 0 at 1 kHz with k1 1 and k2_ring 0,} $log] [printed $log peak_db] \
        [printed $log loop_margin_db] [printed $log k_drift_pct]
} -result {1 1 1 0 0 0}
test st-6.2 {a y2 gate with 20 kohm to vcm: the ring reads -0.952, no loop_margin_db} -body {
    lassign [stage_log y2_leak [variant {{^(Cy2 y2 vss 10f)$} "\\1\nRy2leak y2 vcm 20k"}]] failed log
    regexp -line {^ring_dc = (\S+)} $log -> ring
    list $failed [regexp {void: the ring reads} $log] [printed $log loop_margin_db] \
        [format %.4f $ring] [printed $log k]
} -result {1 1 0 -0.9524 1}

# The ring gate of 1 %: a leak on the y2 gate lowers A's gain in the ring alone, to
# 1/(1 + 1/(go*R)): 0.98837 for 85 kohm (1.16 % off) and 0.99174 for 120 kohm (0.83 % off)
test st-6.3 {a y2 gate with 85 kohm to vcm: 1.16 % off, no loop_margin_db} -body {
    lassign [stage_log y2_leak_85k [variant {{^(Cy2 y2 vss 10f)$} "\\1\nRy2leak y2 vcm 85k"}]] failed log
    regexp -line {^ring_dc = (\S+)} $log -> ring
    list $failed [regexp {void: the ring reads} $log] [printed $log loop_margin_db] [format %.5f $ring]
} -result {1 1 0 -0.98837}
test st-6.4 {a y2 gate with 120 kohm to vcm: 0.83 % off, the margin is printed} -body {
    set got [stage y2_leak_120k [variant {{^(Cy2 y2 vss 10f)$} "\\1\nRy2leak y2 vcm 120k"}]]
    list [format %.5f [dict get $got ring_dc]] [expr {[dict get $got loop_margin_db] > 15}]
} -result {-0.99174 1}
test st-6.5 {a cell whose Y2 adds: B adds in the ring, k2_ring -1, no loop_margin_db} -body {
    lassign [stage_log y2_adds [variant {{^Gy2 vss ny2 y2 vcm 1m$} {Gy2 ny2 vss y2 vcm 1m}}]] failed log
    list $failed [regexp {void: the ring reads 1 at 1 kHz with k1 1 and k2_ring -1,} $log] \
        [printed $log loop_margin_db] [printed $log peak_db]
} -result {1 1 0 1}

test st-6.6 {a cell without a z pin fails} -body {
    stage no_z [variant {{^\.subckt dvcccta y1 y2 vcm x z o } {.subckt dvcccta y1 y2 vcm x o }}]
} -returnCodes error -match glob -result {spice: *}
test st-6.7 {a missing cell file fails} -body {
    set header [odeladder::spice::header -process {} -include [list [file join $root tests cases nosuch.spice]]]
    odeladder::spice::run_deck $deck [folder missing_cell] $header $names
} -returnCodes error -match glob -result {spice: header: include */nosuch.spice: no such file}
test st-6.8 {a variant whose pattern hits no line is refused} -body {
    variant {{^Rq nothing} {x}}
} -returnCodes error -result {variant: '^Rq nothing' matches 0 lines, not one}

# The ring on a cell with a 12 mV offset and tanh Y transfers: B's y2 sits 12 mV below vcm,
# where its gain is sech^2(0.2) of k2. The margin and the ring check take that gain, k2_ring.
# The ring reads 3.9 % off -k1*k2 here, so a check on the stage's own k2 would void the margin
# (st-7.1's last element).
set k2_curved [expr {1 - tanh(0.012 / 0.06) ** 2}]

# Run the stage bench on CELL (and the deck text DECK_TEXT) for the figures NAMES, by default
# all but the margin's; return {figures log}.
proc stage_void {name cell {deck_text {}} {names {}}} {
    if {$names eq ""} { set names $::stage_names }
    set figures [stage $name $cell $deck_text $names]
    list $figures [slurp [file join $::root build tests stage $name run run.log]]
}

# The runner's message for the full list of figures on the log TEXT
proc missing {text} {
    catch {odeladder::spice::figures $text $::names} message
    return $message
}

test st-7.1 {curved cell: every figure by hand, the ring on B's gain at its own level} -body {
    set got [stage curved [slurp $curved]]
    set k1 [dict get $got k1]
    set k2 [dict get $got k2]
    list [misfits $got [dict create \
        vos_mv {-12 0.01} k1 {1 1e-6} k2 {1 1e-6} k {1 1e-6} peak_db {0 1e-9} \
        k1_ring {1 1e-6} k2_ring [list $k2_curved 1e-5] ring_dc [list [expr {-$k2_curved}] 1e-5] \
        loop_margin_db [list [margin_db 5e9 1 $k2_curved] 0.01] f180_mhz [list [f180_mhz 5e9] 2] \
        k_q {1 1e-6} k_1 {1 1e-6} k_4 {1 1e-6} k_drift_pct {0 1e-6}]] \
        [format %.6f $k2_curved] [format %.4f [margin_db 5e9 1 $k2_curved]] \
        [expr {abs([dict get $got ring_dc] + $k1 * $k2) > 0.03 * $k1 * $k2}]
} -result {{} 0.961043 16.3087 1}

# The 1 % agreement on both sides, on the curved cell. A leak R on the y2 gate loads za alone,
# so A passes 1/(1 + x) of k1, x = 1/(go*R). A leak on the y1 gate loads zs twice and za once,
# so A passes (1 + 2x)/(1 + x) of k1. B's gain moves with za's level, and k2_ring follows it.
foreach {id gate ohms ratio} {
    7.2 y2 85k 0.98837   7.3 y2 120k 0.99174   7.4 y1 85k 1.01163   7.5 y1 120k 1.00826
} {
    set x [expr {1 / (1e-3 * [string trimright $ohms k] * 1e3)}]
    set hand [expr {$gate eq "y2" ? 1 / (1 + $x) : (1 + 2 * $x) / (1 + $x)}]
    set void [expr {abs($hand - 1) > 0.01}]
    test st-$id "a $gate gate with $ohms to vcm: ring_dc reads $ratio of -k1*k2_ring" -body {
        lassign [stage_void leak_[string map {. _} $id] [variant [list \
            "^(C$gate $gate vss 10f)\$" "\\1\nR${gate}leak $gate vcm $ohms"] $curved]] got log
        list [ring_ratio $got] [format %.5f $hand] [regexp {void: the ring reads} $log] \
            [printed $log loop_margin_db] [printed $log f180_mhz] [run_voids $log]
    } -result [list $ratio $ratio $void [expr {!$void}] [expr {!$void}] 0]
}

# Broken rings: every figure but the margin's still prints, with no line that voids the run
test st-7.6 {a cut ring gate (B's y2 at vcm): ring_dc 0, the margin void, the rest printed} -body {
    set deck_text [variant {{^xb vcm za } {xb vcm vcm }} $deck]
    lassign [stage_void ring_cut [slurp $curved] $deck_text] got log
    list [misfits $got [dict create vos_mv {-12 0.01} k {1 1e-6} peak_db {0 1e-9} k_drift_pct {0 1e-6} \
        k1_ring {1 1e-6} k2_ring {0 1e-12} ring_dc {0 1e-12}]] \
        [regexp {void: the ring reads 0 at 1 kHz with k1 1 and k2_ring 0,} $log] \
        [printed $log loop_margin_db] [printed $log f180_mhz] [run_voids $log] [missing $log]
} -result {{} 1 0 0 0 {spice: the log prints no f180_mhz, loop_margin_db}}
test st-7.7 {a flipped ring gate (za on B's y1): ring_dc +k1*k2_ring, the margin void} -body {
    set deck_text [variant {{^xb vcm za vcm } {xb za vcm vcm }} $deck]
    lassign [stage_void ring_flipped [slurp $curved] $deck_text] got log
    list [misfits $got [dict create k {1 1e-6} k_drift_pct {0 1e-6} \
        k2_ring [list [expr {-$k2_curved}] 1e-5] ring_dc [list $k2_curved 1e-5]]] \
        [regexp {void: the ring reads 0.961043 at 1 kHz with k1 1 and k2_ring -0.961043,} $log] \
        [printed $log loop_margin_db] [run_voids $log]
} -result {{} 1 0 0}
test st-7.8 {A's y1 off the break: za reads nothing, no k2_ring and no margin, the rest printed} -body {
    set deck_text [variant {{^xa ra } {xa vcm }} $deck]
    set names [lsearch -all -inline -not -exact $stage_names k2_ring]
    lassign [stage_void ring_open [slurp $curved] $deck_text $names] got log
    list [misfits $got [dict create k {1 1e-6} k1_ring {0 1e-12} ring_dc {0 1e-12}]] \
        [regexp {void: A passes nothing into za at 1 kHz} $log] [printed $log k2_ring] \
        [printed $log loop_margin_db] [run_voids $log]
} -result {{} 1 0 0 0}


# A cut gate that still leaks: B's y2 reads za through 1 Mohm against 10 kohm to vcm. The divider
# takes A's offset down with the signal, so B works at vcm and its gain in the ring is 1/101 =
# 0.0099010, and the 1.01 Mohm loads A's 1 kohm output to k1_ring = 1/(1 + 1k/1.01meg) = 0.99901.
# ring_dc is -k1_ring*k2_ring by construction and k1_ring is within 1 % of k1, so only the check
# of B's own gain against the stage's voids this ring.
test st-7.9 {a leaky cut ring gate: k2_ring 0.0099, below half of k2, the margin void} -body {
    set leak "Rleak za zleak 1meg\nRleakg zleak vcm 10k\nxb vcm zleak "
    set deck_text [variant [list {^xb vcm za } $leak] $deck]
    lassign [stage_void ring_leak [slurp $curved] $deck_text] got log
    list [misfits $got [dict create k {1 1e-6} k1_ring {0.99901 1e-5} k2_ring {0.0099010 2e-6}]] \
        [regexp {void: the ring reads \S+ at 1 kHz with k1 1 and k2_ring 0.0099} $log] \
        [printed $log loop_margin_db] [run_voids $log]
} -result {{} 1 0 0}

cleanupTests
