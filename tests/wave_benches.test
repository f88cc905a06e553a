# Tests of the wave_lp4 benches (benches/ac.sp and benches/op.sp) and their decay judgement
# through the runner, on stand-ins for the filter: passive LC ladders (tests/cases/wave_passive.spice,
# wave_ladder.spice), the emitted cascade on behavioural cells (wave_behavioural.spice), with
# gm*Rx planted at 0.71 or with cells that add a mode (wave_modes.spice), and damped sines
# (wave_decay.spice). The case files give the hand figures.
# Run from the project root: tclsh tests/wave_benches.test   (needs ngspice)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set netlist [file join $root netlist wave_lp4.spice]
set design [file join $root designs wave_lp4.tcl]
set caps_sizes [file join $root sizes wave_lp4.tcl]
set unit_sizes [file join $root sizes mim_unit.tcl]
set passive [file join $root tests cases wave_passive.spice]
set behavioural [file join $root tests cases wave_behavioural.spice]
set modes [file join $root tests cases wave_modes.spice]
set work [file join $root build tests wave_benches-[pid]]
file delete -force $work
source [file join $root tests wave_helpers.tcl]
set ac_deck [bench ac]
set op_deck [bench op]

set probes [concat vout $::odeladder::tb_wave::ring_nets]
set swing_names [concat {*}[lmap probe $probes {list early_${probe}_mv late_${probe}_mv}]]
set ac_names [concat decays $swing_names gain_db fc_mhz atten_4fc_db peak_db]
set void_names [concat decays $swing_names fc_mhz atten_4fc_db]
set judge_names [concat decays $swing_names]
set op_names {decays idd_ma vos_mv}

# Run DECK on the passive ladder with the substitutions SUBS.
proc passive {name deck names {subs {}}} {
    set path [spit [file join $::work $name case wave_passive.spice] [variant $::passive $subs]]
    return [run $name $deck [list $path] $names]
}

# Return the ac bench with its decay judgement taken out (decays set to 1), written for test NAME.
proc ac_alone {name} {
    set lines [split [slurp $::ac_deck] \n]
    set from [lsearch -all -regexp $lines {^\* decay judgement:}]
    set to [lsearch -all -exact $lines {set guard_plot = $curplot}]
    if {[llength $from] != 1 || [llength $to] != 1 || [lindex $from 0] > [lindex $to 0]} {
        error "ac_alone: $::ac_deck has no single decay judgement to take out"
    }
    set lines [lreplace $lines [lindex $from 0] [lindex $to 0] {let decays = 1}]
    if {[lsearch -regexp $lines {^\s*tran\M}] >= 0} {
        error "ac_alone: $::ac_deck runs a transient outside its decay judgement"
    }
    return [spit [file join $::work $name ac_alone.sp] [join $lines \n]]
}

# Return the verdict of FIGURES as 0 or 1, as ngspice prints it (0.0000000000e+00 or 1.0...)
proc decays {figures} {
    set value [dict get $figures decays]
    if {$value != 0 && $value != 1} { error "decays reads $value, neither 0 nor 1" }
    return [expr {int($value)}]
}

# Return the ac bench cut after its decay judgement, with SUBS (regsub pairs, each matching one
# line) applied, written for test NAME: the judgement alone, for stand-ins that are no filter.
proc judge_alone {name {subs {}}} {
    set lines [split [slurp $::ac_deck] \n]
    set end [lsearch -all -exact $lines {set guard_plot = $curplot}]
    if {[llength $end] != 1} { error "judge_alone: $::ac_deck has no single decay judgement" }
    set path [spit [file join $::work $name judge.sp] \
        [join [concat [lrange $lines 0 [lindex $end 0]] {.endc .end}] \n]]
    return [spit $path [variant $path $subs]]
}

# Run the judgement alone on the damped sines with the probes' AMPLITUDES (name -> volts) and
# RATIOS (name -> ratio); a probe not named is quiet.
proc sines {name amplitudes ratios} {
    set case [file join $::root tests cases wave_decay.spice]
    return [run $name [judge_alone $name] [list $case] $::judge_names \
        [sines_params $amplitudes $ratios]]
}

# The parameter line of wave_decay.spice for AMPLITUDES and RATIOS, as sines takes them
proc sines_params {amplitudes ratios} {
    set params .param
    foreach probe $::probes {
        set amplitude 0
        set ratio 1
        if {[dict exists $amplitudes $probe]} { set amplitude [dict get $amplitudes $probe] }
        if {[dict exists $ratios $probe]} { set ratio [dict get $ratios $probe] }
        append params " amp_$probe=$amplitude ratio_$probe=$ratio"
    }
    return $params
}

# Run DECK on the 0 dB passive ladder at FC_HZ.
proc ladder {name deck names fc_hz} {
    return [run $name $deck [list [file join $::root tests cases wave_ladder.spice]] $names \
        ".param fc_hz=$fc_hz"]
}

# Run DECK on the behavioural cascade scaled to FC_MHZ (gm and 1/Rx follow fc, so gm*Rx stays
# GM_RX), with the cells of SWAPS (instance name -> subcircuit of wave_modes.spice) and the
# parameter line PARAMS.
proc modal {name deck names fc_mhz gm_rx {swaps {}} {params {}}} {
    set text "[join [block] \n]\n"
    dict for {cell kind} $swaps {
        if {[regsub -line -nocase "^($cell\\s.*\\s)dvcccta\\s*$" $text "\\1$kind" text] != 1} {
            error "modal: the block has no single dvcccta line $cell"
        }
    }
    set network [spit [file join $::work $name case wave_lp4.spice] $text]
    set sizes [sizing]
    set gm_us [expr {[dict get $sizes gm_gamma_us] * $fc_mhz / 5.0}]
    set line [format {.param gm_gamma_us=%s gm_rx=%s mim_unit_ff=%s} \
        $gm_us $gm_rx [dict get $sizes mim_unit_ff]]
    if {$params ne ""} { append line "\n.param $params" }
    return [run $name $deck [list $network $::behavioural $::modes] $names $line]
}

# The stand-in ring of wave_modes.spice at RING_Q, and the growing mode of 0.16 MHz at 3 MHz
set mode_params {ring_hz=140e6 ring_q0=0.7 ring_lim=0.45e-3 mode_hz=3e6 mode_grow_hz=0.16e6
    mode_amp=46.35e-3 mode_kick=2e5}
proc mode_params {ring_q} { return "ring_q=$ring_q [join $::mode_params]" }

# Passive ladder. The 2 ohm of the vcm line shifts every figure by at most a third of its
# tolerance (see the case file). The early swing of vout is 10 mV times the spread of the
# Butterworth step response over 0.58 to 1.98 us after the step (numpy: 0.00778 mV).
test wb-1.1 {passive ladder: decays, -6.02 dB, 5.00 MHz, 48.16 dB at 4 fc} -body {
    set got [passive passive_5mhz $ac_deck $ac_names]
    misfits $got {decays {1 0} gain_db {-6.0206 0.03} fc_mhz {5.00 0.025}
        atten_4fc_db {48.16 0.2} peak_db {0 0.01} early_vout_mv {0.00778 0.0002}
        late_vout_mv {0 1e-6}}
} -result {}

# The judgement does not follow the cut-off: the ladder at 1.5 MHz decays and reads its own
# cut-off. The old guard read a level at 350 to 500 ns and voided this stable ladder.
test wb-1.2 {passive ladder at 1.5 MHz: decays, 1.50 MHz, 48.16 dB} -body {
    set got [passive passive_1.5mhz $ac_deck $ac_names {{fc_hz=5e6} {fc_hz=1.5e6}}]
    misfits $got {decays {1 0} fc_mhz {1.50 0.0075} atten_4fc_db {48.16 0.2} gain_db {-6.0206 0.03}}
} -result {}

# Below the 0.8 MHz the judgement serves, a stable ladder's own tail is still above the late
# limit: 1.20 mV of vout from 2.0 to 3.4 us at 0.5 MHz (numpy, 10 mV times the step response),
# so it reads decays = 0. The tune bench refuses points down there rather than read them.
test wb-1.3 {passive ladder at 0.5 MHz, below the judgement's range: late vout 1.20 mV, decays = 0} -body {
    set got [passive passive_0.5mhz $ac_deck $void_names {{fc_hz=5e6} {fc_hz=0.5e6}}]
    misfits $got {decays {0 0} fc_mhz {0 0} atten_4fc_db {0 0} early_vout_mv {9.44 0.1}
        late_vout_mv {1.196 0.02}}
} -result {}

# Without a ring net the judgement has nothing to probe. ngspice alone would go on and print
# decays = 0 and fc_mhz = 0, so the run must fail on its error lines.
test wb-1.4 {a network without the ring net c1_b2 fails the run, not decays = 0} -body {
    passive no_ring $ac_deck $void_names {{^Bc1 c1_b2 } {Bc1 c1_x }}
} -returnCodes error -match glob -result {spice: *ngspice error: *x1.c1_b2*}

# The 0 dB ladder over the range the judgement serves. At 0.8 MHz the late swing and the ratio
# are those of the analytic step response (case file): 0.538 mV and 0.047.
# The tune bench serves cut-offs up to 25 MHz, where its AC sweep reaches 4*fc.
test wb-1.5 {0 dB passive ladder from 0.8 to 25 MHz: decays at every cut-off} -body {
    set bad {}
    foreach fc_mhz {0.8 1 2.5 3.5 5 7.5 15 20 25} {
        set got [ladder ladder_$fc_mhz [judge_alone ladder_$fc_mhz] $judge_names ${fc_mhz}e6]
        if {[decays $got] != 1} { lappend bad "$fc_mhz MHz: decays [decays $got]" }
    }
    set got [ladder ladder_low [judge_alone ladder_low] $judge_names 0.8e6]
    lappend bad {*}[misfits $got {early_vout_mv {11.44 0.05} late_vout_mv {0.538 0.005}}]
    set bad
} -result {}

# The judgement against its limits, on damped sines whose swings the case file gives: the
# late swing against 1 mV, the ratio against 0.5 and the floor of 10 uV, each just inside and
# just past, on vout and on a ring net.
test wb-1.6 {damped sines: the ratio just inside and just past 0.5} -body {
    list [decays [sines ratio_in {vout 0.60642e-3} {vout 0.49}]] \
        [decays [sines ratio_past {vout 0.57719e-3} {vout 0.51}]] \
        [decays [sines ratio_ring_in {c1_b2 0.60642e-3} {c1_b2 0.49}]] \
        [decays [sines ratio_ring_past {c1_b2 0.57719e-3} {c1_b2 0.51}]]
} -result {1 0 1 0}
test wb-1.7 {damped sines: the late swing just inside and just past 1 mV} -body {
    set inside [sines late_in {l1_b2 2.19439e-3} {l1_b2 0.3}]
    set past [sines late_past {l1_b2 2.23872e-3} {l1_b2 0.3}]
    list [decays $inside] [decays $past] \
        [misfits $inside {early_l1_b2_mv {3.3001 0.001} late_l1_b2_mv {0.99 0.0005}}] \
        [misfits $past {late_l1_b2_mv {1.01 0.0005}}]
} -result {1 0 {} {}}
test wb-1.8 {damped sines: an undamped swing just inside and just past the 10 uV floor} -body {
    list [decays [sines floor_in {l2_b2 4.95e-6} {l2_b2 1}]] \
        [decays [sines floor_past {l2_b2 5.05e-6} {l2_b2 1}]] \
        [decays [sines floor_vout_past {vout 5.05e-6} {vout 1}]]
} -result {1 0 0}
test wb-1.9 {one probe that does not decay fails the judgement, whichever it is, in both orders} -body {
    list [decays [sines vout_bad {vout 0.57719e-3 l2_b2 0.60642e-3} {vout 0.51 l2_b2 0.49}]] \
        [decays [sines ring_bad {vout 0.60642e-3 l2_b2 0.57719e-3} {vout 0.49 l2_b2 0.51}]] \
        [decays [sines both_good {vout 0.60642e-3 l2_b2 0.60642e-3} {vout 0.49 l2_b2 0.49}]]
} -result {0 0 1}

# A swing that cannot be measured fails the run. ngspice reads a window past the end of the
# transient as a swing of 0, so a transient that stops short is caught by its end time.
test wb-1.10 {a transient that stops before the late window closes fails the run} -body {
    set deck [judge_alone short_tran {{^tran (\S+) 3.4u 0 (\S+)$} {tran \1 3u 0 \2}}]
    run short_tran $deck [list [file join $root tests cases wave_decay.spice]] $judge_names \
        [sines_params {} {}]
} -returnCodes error -match glob -result {spice: *ngspice error: *before the late window closes*}
test wb-1.11 {a swing measure that fails fails the run, not decays = 0} -body {
    set deck [judge_alone lost_measure {{^(meas tran late_l2_b2 pp) decay_l2_b2 } {\1 decay_nothing }}]
    run lost_measure $deck [list [file join $root tests cases wave_decay.spice]] $judge_names \
        [sines_params {} {}]
} -returnCodes error -match glob -result {spice: *ngspice error: *late_l2_b2*}

# Behavioural network at gm*Rx = 1
test wb-2.1 {the netlist's wave_lp4 block is the cascade of designs/wave_lp4.tcl} -body {
    set lines [block]
    set problems {}
    if {[lindex $lines 0] ne ".subckt wave_lp4 vin vout vcm iref vdd vss"} {
        lappend problems "first line: [lindex $lines 0]"
    }
    set cells {}
    set caps {}
    set bias {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {[*]*} [lindex $words 0]]} { continue }
        switch -glob -nocase -- [lindex $words end],[lindex $words 0] {
            dvcccta,x* { lappend cells [lrange $words 0 6] }
            bias_tree,x* { lappend bias [lrange $words 1 end-1] }
            default {
                if {[lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
                    lappend caps [lrange $words 0 6]
                } else {
                    lappend problems "line not of the cascade: $line"
                }
            }
        }
    }
    set want_cells {}
    set want_caps {}
    foreach cell [odeladder::wave::cascade [odeladder::prototype::read $design]] {
        dict with cell {
            lappend want_cells [list $name $y1 $y2 vcm vcm $z $z]
            if {$cd} {
                lappend want_caps [list Xxc_[string tolower $element] $z vss \
                    sky130_fd_pr__cap_mim_m3_1 W=10 L=10]
            }
        }
    }
    if {$cells ne $want_cells} { lappend problems "cells: $cells" }
    set drawn [lmap cap $caps {lrange $cap 0 5}]
    if {$drawn ne $want_caps} { lappend problems "capacitors: $caps" }
    foreach cap $caps {
        if {![regexp {^m=[1-9][0-9]*$} [lindex $cap 6]]} { lappend problems "count: $cap" }
    }
    set pins {iref}
    foreach bank {ib1 ib2} {
        for {set i 1} {$i <= 16} {incr i} { lappend pins ${bank}_$i }
    }
    lappend pins vdd vss
    if {$bias ne [list $pins]} { lappend problems "bias tree: $bias" }
    set problems
} -result {}
test wb-2.2 {behavioural network: decays, 0 dB, 5.00 MHz within the rounding, 48.40 dB} -body {
    set got [behavioural ideal_ac $ac_deck $ac_names 1]
    set bound [fc_bound]
    misfits $got [dict create decays {1 0} gain_db {0 0.05} fc_mhz [list 5.00 [expr {5.00 * $bound}]] \
        atten_4fc_db {48.40 0.3} peak_db {0 0.05}]
} -result {}
test wb-2.3 {behavioural network: op bench reads idd 1.615 mA and no offset} -body {
    set got [behavioural ideal_op $op_deck $op_names 1]
    misfits $got {decays {1 0} idd_ma {1.615 0.016} vos_mv {0 0.01}}
} -result {}

test wb-2.4 {behavioural network scaled from 0.8 to 24 MHz: decays, and fc follows gm} -body {
    set bad {}
    set bound [fc_bound]
    foreach fc_mhz {0.8 1 2.5 3.5 5 7.5 15 20 24} {
        set got [modal scaled_$fc_mhz $ac_deck $ac_names $fc_mhz 1]
        lappend bad {*}[misfits $got [dict create decays {1 0} \
            fc_mhz [list $fc_mhz [expr {$fc_mhz * $bound}]]]]
    }
    set bad
} -result {}

# Planted gm*Rx = 0.71 (IB2 halved): the network oscillates, and only the judgement says so.
# Its swing is bounded by the cells' tanh, so both windows read alike.
test wb-3.1 {gm*Rx 0.71: decays = 0, fc_mhz = 0, atten_4fc_db = 0, a bounded swing} -body {
    set got [behavioural planted_ac $ac_deck $void_names 0.71]
    set log [slurp [file join $work planted_ac run run.log]]
    set ratio [expr {[dict get $got late_l1_b2_mv] / [dict get $got early_l1_b2_mv]}]
    list [misfits $got {decays {0 0} fc_mhz {0 0} atten_4fc_db {0 0} late_vout_mv {1000 900}
        late_l1_b2_mv {1000 999}}] [expr {$ratio > 0.9 && $ratio < 1.1}] \
        [dict exists [odeladder::spice::parse $log] gain_db]
} -result {{} 1 0}
test wb-3.2 {gm*Rx 0.71: the ac bench's AC alone reads 4.59 MHz and 45.7 dB} -body {
    set deck [ac_alone planted_ac_alone]
    set names {gain_db fc_mhz atten_4fc_db peak_db}
    set planted [behavioural planted_ac_alone $deck $names 0.71]
    set ideal [behavioural ideal_ac_alone $deck $names 1]
    list [misfits $planted {gain_db {6.49 0.15} fc_mhz {4.59 0.12} atten_4fc_db {45.7 1.0}
        peak_db {0.76 0.15}}] \
        [misfits $ideal {gain_db {0 0.05} fc_mhz {5.00 0.05} atten_4fc_db {48.40 0.3}}]
} -result {{} {}}
test wb-3.4 {gm*Rx 0.71 at the top of the tune bench's range, 25 MHz: decays = 0} -body {
    decays [modal planted_25mhz [judge_alone planted_25mhz] $judge_names 25 0.71]
} -result 0
test wb-3.3 {gm*Rx 0.71: the op bench's run fails on the void measure} -body {
    behavioural planted_op $op_deck $op_names 0.71
} -returnCodes error -match glob -result {spice: *ngspice error: *guard_void*}

# A ring of two cells that oscillates near 140 MHz with about 1 mV pp on l1_b2, in a filter that
# is otherwise stable. A second simulation at a 0.1 ns step reads 0.64 mV pp where the bench's
# 1 ns step reads 0.98 mV; both read a ratio of 1 (doc/wave_lp4.md, calibration of the step).
test wb-4.1 {a 140 MHz ring of about 1 mV pp on l1_b2: decays = 0, ratio 1, the rest decays} -body {
    set got [modal ring $ac_deck $void_names 5 1 {xl1_b2 dvcccta_peaky xc1_b1 dvcccta_peaky} \
        [mode_params 1.1]]
    set ratio [expr {[dict get $got late_l1_b2_mv] / [dict get $got early_l1_b2_mv]}]
    list [misfits $got {decays {0 0} late_l1_b2_mv {0.8 0.3} late_vout_mv {0 0.001}}] \
        [expr {abs($ratio - 1) < 0.02}]
} -result {{} 1}
test wb-4.2 {the same ring just past marginal (Q 1.05) still reads decays = 0 at the bench's step} -body {
    set got [modal ring_marginal $ac_deck $void_names 5 1 {xl1_b2 dvcccta_peaky xc1_b1 dvcccta_peaky} \
        [mode_params 1.05]]
    set ratio [expr {[dict get $got late_l1_b2_mv] / [dict get $got early_l1_b2_mv]}]
    list [decays $got] [expr {abs($ratio - 1) < 0.02}]
} -result {0 1}

# A mode growing at 0.16 MHz, 3 MHz, added to vout (the case the old guard passed at 0.45 mV) and
# to the ring net l2_b2 at 7.5 MHz. It grows by exp(2*pi*0.16 MHz*1.4 us) = 4.09 a window.
test wb-4.3 {a slowly growing mode on vout at 5 MHz: decays = 0, ratio about 4.1} -body {
    set got [modal growing $ac_deck $void_names 5 1 {xc2_b2 dvcccta_mode} [mode_params 1.1]]
    set ratio [expr {[dict get $got late_vout_mv] / [dict get $got early_vout_mv]}]
    list [decays $got] [expr {abs($ratio / 4.09 - 1) < 0.1}]
} -result {0 1}
test wb-4.4 {the growing mode on l2_b2 at a 7.5 MHz cut-off: decays = 0, ratio about 4.1} -body {
    set got [modal growing_fast $ac_deck $void_names 7.5 1 {xl2_b2 dvcccta_mode} [mode_params 1.1]]
    set ratio [expr {[dict get $got late_l2_b2_mv] / [dict get $got early_l2_b2_mv]}]
    list [decays $got] [expr {abs($ratio / 4.09 - 1) < 0.1}]
} -result {0 1}

test wb-4.5 {the growing mode on l2_b2 at a 20 MHz cut-off: decays = 0, ratio about 4.1} -body {
    set got [modal growing_top $ac_deck $void_names 20 1 {xl2_b2 dvcccta_mode} [mode_params 1.1]]
    set ratio [expr {[dict get $got late_l2_b2_mv] / [dict get $got early_l2_b2_mv]}]
    list [decays $got] [expr {abs($ratio / 4.09 - 1) < 0.1}]
} -result {0 1}

cleanupTests
