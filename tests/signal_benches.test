# Tests of the thd, noise and psrr benches of wave_lp4 on circuits with hand figures (the case files give them)

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require odeladder

set netlist [file join $root netlist wave_lp4.spice]
set design [file join $root designs wave_lp4.tcl]
set caps_sizes [file join $root sizes wave_lp4.tcl]
set unit_sizes [file join $root sizes mim_unit.tcl]
set behavioural [file join $root tests cases wave_behavioural.spice]
set work [file join $root build tests signal_benches-[pid]]
file delete -force $work
source [file join $root tests wave_helpers.tcl]

set thd_deck [bench thd]
set noise_deck [bench noise]
set psrr_deck [bench psrr]
set thd_names {decays vout_pp_mv spur_pct thd_pct hd2_pct hd3_pct}
set noise_names {decays vn_uvrms vn_1m_nv}
set psrr_names {decays gain_1m_db vdd_gain_1m_db psrr_1m_db}

# Run DECK on the case file CASE (tests/cases) with the parameter line PARAMS.
proc stand_in {name deck case names {params {}} {process {}}} {
    run $name $deck [list [file join $::root tests cases $case]] $names $params $process
}

# Run the thd bench on the polynomial with a2, a3 and a spur of SPUR_V at SPUR_HZ.
proc shaper {name a2 a3 {spur_v 0} {spur_hz 1e6}} {
    stand_in $name $::thd_deck wave_shaper.spice $::thd_names \
        ".param a2=$a2 a3=$a3 spur_v=$spur_v spur_hz=$spur_hz"
}

# Return the figures printed in the log of test NAME's run, whatever else failed.
proc printed {name} {
    odeladder::spice::parse [slurp [file join $::work $name run run.log]]
}

# --- thd ---

test thd-1.1 {a linear stand-in: THD below 0.01 %, no spur, 200 mVpp} -body {
    set got [shaper linear 0 0]
    list [expr {$got eq "" ? "" : [dict get $got thd_pct] < 0.01}] \
        [misfits $got {decays {1 0} vout_pp_mv {200 0.01} spur_pct {0 0.001} hd2_pct {0 0.001}}]
} -result {1 {}}

test thd-1.2 {a2 = 0.4, a3 = 2: THD 2.0311 %, HD2 1.9704 %, HD3 0.4926 %, by hand} -body {
    misfits [shaper both 0.4 2] {thd_pct {2.0311 0.001} hd2_pct {1.9704 0.001}
        hd3_pct {0.4926 0.0005} spur_pct {0 0.001} vout_pp_mv {204.0 0.05}}
} -result {}

test thd-1.3 {a cubic just past 1 % reads 1.0100 %, one just inside 0.9900 %} -body {
    list [misfits [shaper past 0 4.1662] {thd_pct {1.0100 0.0002} hd3_pct {1.0100 0.0002}}] \
         [misfits [shaper inside 0 4.0812] {thd_pct {0.9900 0.0002} hd3_pct {0.9900 0.0002}}]
} -result {{} {}}

test thd-1.4 {a spur between the bins just past 0.1 % voids the harmonic figures} -body {
    set code [catch {shaper spur_past 0 0 0.11e-3 [expr {4e6 / 3}]} message]
    list $code [string match {spice: *ngspice error: *spur_measure*} $message] \
        [misfits [printed spur_past] {spur_pct {0.110 0.001}}] \
        [dict exists [printed spur_past] thd_pct]
} -result {1 1 {} 0}

test thd-1.5 {a spur between the bins just inside 0.1 % is printed, and fourier alone misreads it} -body {
    set got [shaper spur_inside 0 0 0.09e-3 [expr {4e6 / 3}]]
    # fourier's one period leaks the spur into its harmonic bins; the case holds no harmonic
    list [misfits $got {spur_pct {0.090 0.001}}] [expr {[dict get $got thd_pct] > 0.01}]
} -result {{} 1}

test thd-1.6 {an oscillation at 149 MHz that the sine wakes after the judgement voids the run} -body {
    set code [catch {shaper waking 0 0 1e-3 149e6} message]
    list $code [string match {spice: *ngspice error: *spur_measure*} $message] \
        [misfits [printed waking] {decays {1 0} spur_pct {1.0 0.05}}]
} -result {1 1 {}}

test thd-2.1 {the cascade on behavioural cells decays, runs the sine and shows no spur; its odd cells give no HD2} -body {
    set got [behavioural settled_thd $thd_deck $thd_names 1]
    # The cells' ports saturate on a tanh, so the distortion is odd and well above the row
    list [misfits $got {decays {1 0} spur_pct {0 0.01} hd2_pct {0 0.001}}] \
        [expr {abs([dict get $got thd_pct] / [dict get $got hd3_pct] - 1) < 0.02}] \
        [expr {[dict get $got vout_pp_mv] > 100 && [dict get $got vout_pp_mv] < 200}]
} -result {{} 1 1}

# --- noise ---

test noise-1.1 {an RC of 10 kohm and 10 pF: 19.264 uVrms over the band, 10.902 nV/rtHz at 1 MHz} -body {
    misfits [stand_in rc $noise_deck wave_rc.spice $noise_names ".param r_ohm=10k c_f=8p"] \
        {decays {1 0} vn_uvrms {19.264 0.05} vn_1m_nv {10.902 0.03}}
} -result {}

test noise-1.2 {a fully-on nfet_g5v0d10v5 across the output gives a nan density, which voids the noise} -body {
    set code [catch {stand_in switch $noise_deck wave_switch.spice $noise_names {} tt} message]
    list $code [string match {spice: *ngspice error: *density_measure*} $message] \
        [dict exists [printed switch] vn_uvrms] [expr {[dict get [printed switch] decays] == 1}]
} -result {1 1 0 1}

# --- psrr ---

test psrr-1.1 {a divider just past 30 dB reads 29.99 dB, one just inside 30.01 dB} -body {
    list [misfits [stand_in psrr_past $psrr_deck wave_divider.spice $psrr_names ".param ra_ohm=1k rb_ohm=31.5864k"] \
            {decays {1 0} psrr_1m_db {29.99 0.0005} gain_1m_db {-0.2714 0.0002} vdd_gain_1m_db {-30.2614 0.0002}}] \
         [misfits [stand_in psrr_inside $psrr_deck wave_divider.spice $psrr_names ".param ra_ohm=1k rb_ohm=31.6592k"] \
            {psrr_1m_db {30.01 0.0005} gain_1m_db {-0.2708 0.0002} vdd_gain_1m_db {-30.2808 0.0002}}]
} -result {{} {}}

# --- every bench fails on a network that does not decay ---

foreach {bench deck names} [list thd $thd_deck $thd_names noise $noise_deck $noise_names \
                                psrr $psrr_deck $psrr_names] {
    test planted-$bench "gm*Rx 0.71: the $bench bench's run fails on the void measure" -body {
        list [catch {behavioural planted_$bench $deck $names 0.71} message] \
            [string match {spice: *ngspice error: *guard_void*} $message] \
            [expr {[dict get [printed planted_$bench] decays] == 0}]
    } -result {1 1 1}
}

test guard-1.1 {a stand-in without the ring net fails the thd run} -body {
    set path [spit [file join $work no_ring case.spice] \
        [variant [file join $root tests cases wave_shaper.spice] {{^Vring l1_b2 vout 0} {Vring l1_c1 vout 0}
            {^Bout l1_b2 vss} {Bout l1_c1 vss}}]]
    run no_ring $thd_deck [list $path] $thd_names ".param a2=0 a3=0 spur_v=0 spur_hz=1e6"
} -returnCodes error -match glob -result {spice: *ngspice error: *x1.l1_b2*}

test guard-1.2 {every wave_lp4 bench runs the same decay judgement first, and its void where it prints figures} -body {
    set guard [::odeladder::tb_wave::guard]
    set void [::odeladder::tb_wave::fail guard_void]
    lmap name {ac op thd noise psrr} {
        set text [slurp [bench $name]]
        set at [string first $guard $text]
        set head ".control\nset num_threads=1\n"
        set control [string first $head $text]
        list $name [expr {$control > 0 && $at == $control + [string length $head]}] \
            [expr {$name eq "ac" || [string first $void $text] > $at}]
    }
} -result {{ac 1 1} {op 1 1} {thd 1 1} {noise 1 1} {psrr 1 1}}

file delete -force $work
cleanupTests
