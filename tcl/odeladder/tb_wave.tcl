# Benches of wave_lp4: ac, op, thd, noise and psrr (bin/odeladder emit tb_NAME makes
# tb_NAME.sch and NAME.sp). Every one starts with the same decay judgement.

namespace eval ::odeladder::tb_wave {
    # One net of each delay-free ring: B2 of L1 (ring with B1 of C1), B2 of C1 (with B1 of L2)
    # and B2 of L2 (with B1 of C2)
    variable ring_nets {l1_b2 c1_b2 l2_b2}

    # Decay judgement: a step on vin, then the swing of vout and of each ring net in two fixed
    # windows of equal length. A window is longer than one period of the slower-decaying pole
    # pair of a Butterworth at 0.8 MHz (1.35 us), the lowest cut-off the judgement serves.
    variable step_mv 20
    variable step_at_ns 20
    variable early_from_us 0.6
    variable window_us 1.4
    variable max_step_ns 1
    variable late_max_mv 1
    variable decay_ratio 0.5
    variable floor_uv 10

    # vcm: the datasheet's largest source resistance, then the on-chip line
    variable vcm_source_ohm 1
    variable vcm_line_ohm 1

    variable iref_ua 15
    variable load_pf 2

    # thd: a sine on vin after the guard, harmonics of the last period, and the share of the
    # last thd_periods periods outside the harmonics
    variable thd_freq_hz 1e6
    variable thd_amplitude_v 0.1
    variable thd_step_ns 0.5
    variable thd_stop_us 5
    variable thd_periods 3
    variable harmonics 9
    variable spur_limit_pct 0.1

    # noise and psrr
    variable noise_from_hz 10e3
    variable noise_to_hz 10e6
    variable psrr_at_hz 1e6
}

# Return the probes of the judgement, each {name expression}: vout and every ring net against vcms.
proc ::odeladder::tb_wave::Probes {} {
    variable ring_nets
    set probes [list [list vout {v(vout) - v(vcms)}]]
    foreach net $ring_nets {
        lappend probes [list $net "v(x1.$net) - v(vcms)"]
    }
    return $probes
}

# Return the window edges in us: the early window's start, the boundary and the late one's end.
proc ::odeladder::tb_wave::Windows {} {
    variable early_from_us
    variable window_us
    set middle [expr {$early_from_us + $window_us}]
    return [list $early_from_us $middle [expr {$middle + $window_us}]]
}

# Return the guard's control lines: the step response, then for every probe the swings of the
# two windows (early_P_mv, late_P_mv), their ratio_P when the early swing is not zero, and
# decays, 1 when every probe decays.
proc ::odeladder::tb_wave::guard {} {
    variable max_step_ns
    variable late_max_mv
    variable decay_ratio
    variable floor_uv
    lassign [Windows] from middle end
    set lines [list {* decay judgement: the step on vin, then the swing in two fixed windows} \
        "tran ${max_step_ns}n ${end}u 0 ${max_step_ns}n" \
        "* ngspice reads a window past the end of the transient as a swing of 0, so a transient" \
        "* that stops short must fail the run here" \
        "let tran_end = time\[length(time) - 1\]" \
        "if tran_end lt [format %g [expr {($end * 1e3 - $max_step_ns) * 1e-9}]]" \
        "  echo \"error: the transient ends at \$&tran_end s, before the late window closes\"" \
        "  meas tran tran_short when time = 1" \
        "end" \
        "let decays = 1"]
    foreach probe [Probes] {
        lassign $probe name expression
        lappend lines "" "* $name" \
            "let decay_$name = $expression" \
            "meas tran early_$name pp decay_$name from=${from}u to=${middle}u" \
            "meas tran late_$name pp decay_$name from=${middle}u to=${end}u" \
            "let early_${name}_mv = 1000*early_$name" \
            "let late_${name}_mv = 1000*late_$name" \
            "print early_${name}_mv late_${name}_mv" \
            "if early_$name gt 0" \
            "  let ratio_$name = late_$name/early_$name" \
            "  print ratio_$name" \
            "end" \
            "let decays_$name = 0" \
            "if late_$name le [format %g [expr {$late_max_mv * 1e-3}]]" \
            "  if late_$name le $decay_ratio*early_$name" \
            "    let decays_$name = 1" \
            "  end" \
            "  if late_$name le [format %g [expr {$floor_uv * 1e-6}]]" \
            "    let decays_$name = 1" \
            "  end" \
            "end" \
            "let decays = decays*decays_$name"
    }
    lappend lines "" "print decays" {set guard_plot = $curplot}
    return [join $lines \n]
}

# Return the control lines that follow the guard in every bench that prints figures of a
# decaying network: void_figure is 0 when the network decays, else it rests on a measure that
# cannot succeed, so every figure made from it fails and the run is void. WHY ends the note.
proc ::odeladder::tb_wave::void {why} {
    return [string map [list @WHY $why @FAIL [fail guard_void]] {if decays eq 1
  let void_figure = 0
else
  echo "note: the step response of the network does not decay; @WHY"
  @FAIL
  let void_figure = guard_void
end}]
}

# Return the measure NAME that cannot succeed (vout never goes 1 kV off vcm), taken in the
# guard's plot.
proc ::odeladder::tb_wave::fail {name} {
    return "meas tran $name when decay_vout = 1e3"
}

# Return the comment lines that state the guard and the sources, shared by the benches.
proc ::odeladder::tb_wave::Conditions {} {
    variable ring_nets
    variable step_mv
    variable step_at_ns
    variable max_step_ns
    variable late_max_mv
    variable decay_ratio
    variable floor_uv
    variable vcm_source_ohm
    variable vcm_line_ohm
    variable iref_ua
    variable load_pf
    lassign [Windows] from middle end
    return [string map [list @RINGS [join $ring_nets {, }] @STEPMV $step_mv @AT $step_at_ns \
        @FROM $from @MIDDLE $middle @END $end @MAX $max_step_ns @LATE $late_max_mv \
        @RATIO $decay_ratio @FLOOR $floor_uv @RS $vcm_source_ohm @RL $vcm_line_ohm \
        @IREF $iref_ua @LOAD $load_pf] {*
* Conditions:
*   supply {vdd} from signoff's corner (3.3 V at tt), drawn through Vdd only.
*   vcm = vdd/2 from an ideal source vcms, through Rvs = @RS ohm (the datasheet's largest vcm
*     source resistance) and Rvl = @RL ohm (the on-chip vcm line, estimated) into the vcm pin.
*   iref = @IREF uA from an ideal source off vdd, so idd counts it.
*   vin is referred to vcms; vout is loaded by @LOAD pF to vss.
*
* Decay judgement, first in every wave_lp4 bench: vin steps by @STEPMV mV at @AT ns, transient to
*   @END us with steps of at most @MAX ns. For vout and for @RINGS (one net of each
*   delay-free ring) the peak-to-peak swing is read from @FROM to @MIDDLE us (early) and from
*   @MIDDLE to @END us (late). A probe decays when its late swing is at most @LATE mV and either at
*   most @RATIO times its early swing or at most @FLOOR uV. decays = 1 when every probe decays.}]
}

# Return the element lines shared by the benches, with vin's source VIN_VALUE. With SINE, a
# second source Vsig (a sine of zero amplitude until the bench alters it) sits in series
# between Vin and vcms.
proc ::odeladder::tb_wave::Elements {vin_value {sine 0}} {
    variable vcm_source_ohm
    variable vcm_line_ohm
    variable iref_ua
    variable load_pf
    variable thd_freq_hz
    if {$sine} {
        set input [format {vsource    Vin     {vin vsig}     %s
vsource    Vsig    {vsig vcms}    sin(0 0 %g)} $vin_value $thd_freq_hz]
    } else {
        set input [format {vsource    Vin     {vin vcms}     %s} $vin_value]
    }
    return [string map [list @RS $vcm_source_ohm @RL $vcm_line_ohm @IREF $iref_ua \
        @LOAD $load_pf @INPUT $input] {# supply, vcm and bias
vsource    Vdd     {vdd 0}        {vdd}
vsource    Vcm     {vcms 0}       {vdd/2}
resistor   Rvs     {vcms vcml}    @RS
resistor   Rvl     {vcml vcm}     @RL
isource    Iref    {vdd iref}     @IREFu

# the filter, its input and load
@INPUT
capacitor  Cl      {vout 0}       @LOADp
instance   x1      {vin vout vcm iref vdd 0}                        wave_lp4}]
}

# Return vin's source: the guard's step, and AC 1 V for the benches that sweep.
proc ::odeladder::tb_wave::Step {} {
    variable step_mv
    variable step_at_ns
    return "pwl(0 0 ${step_at_ns}n 0 [expr {$step_at_ns + 1}]n ${step_mv}m) ac 1"
}

# Record the wave_lp4 bench NAME: its TITLE line, the shared conditions and then COMMENT (comment
# lines), the shared elements (SINE adds Vsig), and a control block of the guard, then BODY.
proc ::odeladder::tb_wave::bench {name title comment body {sine 0}} {
    ::odeladder::testbench::define $name [list \
        title "\n* $title\n" \
        comment "[Conditions]\n*\n[string trim $comment \n]" \
        elements [Elements [Step] $sine] \
        control "\n.control\nset num_threads=1\n[guard]\n\n[string trim $body \n]\n.endc\n"]
}

# Return the ac bench's AC and its figures as control lines indented by two, shared with the
# tune bench. ABOVE_HZ, when given, fails the run on a cut-off above it before 4*fc is read.
proc ::odeladder::tb_wave::AcLines {{above_hz {}}} {
    set check {}
    if {$above_hz ne ""} {
        set check [string map [list @HZ [format %.0f $above_hz] @MHZ [format %g [expr {$above_hz / 1e6}]]] {
  if fc_hz gt @HZ
    echo "error: tune point $point: the cut-off $&fc_mhz MHz lies above @MHZ MHz, past the range of the judgement and of the sweep"
    meas ac above_range when gain_rel = 1e3
    let fc_hz = above_range
  end}]
    }
    return [string cat {  ac dec 100 10k 100Meg
  let gain = db(v(vout)/v(vin))
  meas ac gain_db find gain at=100k
  let gain_rel = gain - gain_db
  meas ac fc_hz when gain_rel = -3.0103 fall=1
  let fc_mhz = fc_hz/1e6} $check {
  let f4_hz = 4*fc_hz
  meas ac gain_4fc_db find gain_rel at=$&f4_hz
  let atten_4fc_db = -gain_4fc_db
  let peak_db = vecmax(gain_rel)}]
}

::odeladder::tb_wave::bench ac {ac bench of wave_lp4: decay judgement, then the small-signal response} {
* AC 10 kHz to 100 MHz, 100 points a decade, after the guard:
*   gain_db       vout/vin at 100 kHz, dB
*   fc_mhz        where the gain first falls 10*log10(2) dB below gain_db, MHz
*   atten_4fc_db  gain_db minus the gain at 4*fc, dB
*   peak_db       the greatest gain of the sweep minus gain_db, dB
* A network that does not decay has no cut-off: fc_mhz = 0 and atten_4fc_db = 0 are printed
* and the AC is not measured, so the rows fail as figures.
} [string map [list @AC [::odeladder::tb_wave::AcLines]] {
if decays eq 1
@AC
  print gain_db fc_mhz atten_4fc_db peak_db
else
  echo "note: the step response of the network does not decay, so it has no cut-off"
  let fc_mhz = 0
  let atten_4fc_db = 0
  print fc_mhz atten_4fc_db
end}]

::odeladder::tb_wave::bench op {op bench of wave_lp4: decay judgement, then the operating point} {
* Operating point after the guard, vin at vcms:
*   idd_ma   current out of Vdd: the cells, the bias tree and iref, mA
*   vos_mv   v(vout) - v(vcm), the pin, mV
* An oscillating network has no operating point worth a figure: when decays = 0 a measure
* that cannot succeed (guard_void) is taken and both figures are made from it, so ngspice
* fails them and the run is void.
} [string cat [::odeladder::tb_wave::void "its operating point is void"] {
op
let idd_ma = -1000*vdd#branch + {$guard_plot}.void_figure
let vos_mv = 1000*(v(vout) - v(vcm)) + {$guard_plot}.void_figure
print idd_ma vos_mv}]

# Return the thd bench's control lines after the guard: the sine, the harmonics of the last
# period by fourier, and the share outside the harmonics by its own sums over whole periods.
proc ::odeladder::tb_wave::ThdControl {} {
    variable thd_freq_hz
    variable thd_amplitude_v
    variable thd_step_ns
    variable thd_stop_us
    variable thd_periods
    variable harmonics
    variable spur_limit_pct
    set period_points [expr {round(1e9 / $thd_freq_hz / $thd_step_ns)}]
    set last [expr {round($thd_stop_us * 1e3 / $thd_step_ns) - 1}]
    set first [expr {$last + 1 - $thd_periods * $period_points}]
    set last_from_us [expr {$thd_stop_us - 1e6 / $thd_freq_hz}]
    return [string map [list @FREQ [format %g $thd_freq_hz] @AMPLITUDE $thd_amplitude_v \
        @STEP $thd_step_ns @STOP $thd_stop_us @GRID $period_points @FIRST $first @LAST $last \
        @FROM $last_from_us @HARMONICS $harmonics @NFREQS [expr {$harmonics + 1}] \
        @SPUR $spur_limit_pct \
        @VOID [::odeladder::tb_wave::void "the sine is not run and its figures are void"]] {@VOID

if decays eq 1
  * the sine in place of the step, settled before the periods that are analysed
  alter @vin[pwl] = [ 0 0 1 0 ]
  alter @vsig[sin] = [ 0 @AMPLITUDE @FREQ ]
  tran @STEPn @STOPu 0 @STEPn
  set sine_plot = $curplot
  meas tran vout_pp pp v(vout) from=@FROMu to=@STOPu

  * power outside dc and harmonics 1 to @HARMONICS over the last whole periods, on a uniform grid
  linearize v(vout)
  set uniform_plot = $curplot
  let t = time[@FIRST,@LAST]
  let w = v(vout)[@FIRST,@LAST]
  let w = w - mean(w)
  let total = mean(w*w)
  let inside = 0
  let fundamental = 0
  let k = 1
  while k le @HARMONICS
    let phase = 2*pi*k*@FREQ*t
    let power = 2*(mean(w*sin(phase))^2 + mean(w*cos(phase))^2)
    if k eq 1
      let fundamental = power
    end
    let inside = inside + power
    let k = k + 1
  end
  let outside = total - inside
  if outside lt 0
    let outside = 0
  end
  let spur_pct = 100*sqrt(outside/fundamental)
  if spur_pct gt @SPUR
    echo "note: more than @SPUR % of the output is outside the harmonics; the harmonic figures are void"
    meas tran spur_measure when v(vout) = 1e3
    let spur_void = spur_measure
  else
    let spur_void = 0
  end

  * harmonics of the last period
  setplot $sine_plot
  set fourgridsize = @GRID
  set nfreqs = @NFREQS
  fourier @FREQ v(vout)
  let harm = fourier11[1]
  let vout_pp_mv = 1000*vout_pp
  let spur_pct = {$uniform_plot}.spur_pct
  let thd_pct = thd11 + {$uniform_plot}.spur_void
  let hd2_pct = 100*harm[2]/harm[1] + {$uniform_plot}.spur_void
  let hd3_pct = 100*harm[3]/harm[1] + {$uniform_plot}.spur_void
  print vout_pp_mv spur_pct
  print thd_pct hd2_pct hd3_pct
else
  let thd_pct = void_figure
  print thd_pct
end}]
}

::odeladder::tb_wave::bench thd {thd bench of wave_lp4: decay judgement, then a 1 MHz sine and its harmonics} {
* After the guard vin carries a sine of 0.1 V amplitude (200 mVpp) at 1 MHz about vcms, from
*   Vsig in series with Vin. Transient to 5 us with a fixed step of 0.5 ns, then:
*   vout_pp_mv   peak-to-peak vout over the last period, mV
*   thd_pct      ngspice fourier over the last period, harmonics 2 to 9 against the first, %
*   hd2_pct      second harmonic against the first, %
*   hd3_pct      third harmonic against the first, %
*   spur_pct     rms of the output outside dc and harmonics 1 to 9 over the last three
*                periods, against the rms of the fundamental, %. fourier sees only its bins, so
*                a spur or an oscillation between them shows here. Above 0.1 % the harmonic
*                figures rest on a measure that cannot succeed and the run is void.
* A network that does not decay runs no sine: its figures are void as the op bench's are.
} [::odeladder::tb_wave::ThdControl] 1

# Return the noise bench's control lines after the guard: the band's noise at vout, void unless
# its density is positive over the whole band.
proc ::odeladder::tb_wave::NoiseControl {} {
    variable noise_from_hz
    variable noise_to_hz
    return [string map [list @FROM [format %g $noise_from_hz] @TO [format %g $noise_to_hz] \
        @FAIL [fail density_measure] @VOID [void "its noise is void"]] {@VOID

noise v(vout) vin dec 100 @FROM @TO
set noise_totals = $curplot
setplot previous
set spectrum_plot = $curplot
let density = onoise_spectrum
* nan fails every comparison, so a nan anywhere fails the mean
let density_good = 0
if mean(density) gt 0
  if vecmin(density) gt 0
    let density_good = 1
  end
end
setplot $guard_plot
let density_good = {$spectrum_plot}.density_good
if density_good eq 1
  let density_void = 0
else
  echo "note: the output noise density is negative or nan somewhere in the band; the noise is void"
  @FAIL
  let density_void = density_measure
end
setplot $spectrum_plot
let vn_1m_nv = 1e9*density[200] + {$guard_plot}.void_figure + {$guard_plot}.density_void
let vn_uvrms = 1e6*{$noise_totals}.onoise_total + {$guard_plot}.void_figure + {$guard_plot}.density_void
print vn_uvrms vn_1m_nv}]
}

# Return the psrr bench's control lines after the guard: the gain from vin, then from vdd.
proc ::odeladder::tb_wave::PsrrControl {} {
    variable psrr_at_hz
    return [string map [list @AT [format %g $psrr_at_hz] @VOID [void "its rejection is void"]] {@VOID

ac lin 1 @AT @AT
let gain = v(vout)/(v(vin) - v(vcms))
set signal_plot = $curplot
alter vin acmag = 0
alter vdd acmag = 1
ac lin 1 @AT @AT
let vdd_gain = v(vout)/v(vdd)
let gain_1m_db = db({$signal_plot}.gain) + {$guard_plot}.void_figure
let vdd_gain_1m_db = db(vdd_gain) + {$guard_plot}.void_figure
let psrr_1m_db = gain_1m_db - vdd_gain_1m_db
print gain_1m_db vdd_gain_1m_db psrr_1m_db}]
}

::odeladder::tb_wave::bench noise {noise bench of wave_lp4: decay judgement, then the output noise} {
* Noise at vout against vin, 10 kHz to 10 MHz, 100 points a decade, after the guard:
*   vn_uvrms     output noise integrated over the band, uVrms
*   vn_1m_nv     output noise density at 1 MHz, nV/rtHz
* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice reports as a
* density of nan. A band with a density that is not positive everywhere voids the figures, as
* a network that does not decay does.
} [::odeladder::tb_wave::NoiseControl]

::odeladder::tb_wave::bench psrr {psrr bench of wave_lp4: decay judgement, then the rejection of vdd at 1 MHz} {
* AC at 1 MHz after the guard, first from vin (vdd quiet), then from vdd (vin at vcms):
*   gain_1m_db       vout/vin, dB
*   vdd_gain_1m_db   vout/vdd, dB
*   psrr_1m_db       gain_1m_db - vdd_gain_1m_db, dB
* vcm and iref come from ideal sources, so only vdd carries the ripple.
} [::odeladder::tb_wave::PsrrControl]

# Return the tune bench's control lines: at every iref of IREFS_UA (uA, lowest first) the decay
# judgement and then the ac bench's AC and its figures, ending in one point line:
#   tune_point P IREF_UA DECAYS FC_MHZ GAIN_DB PEAK_DB ATTEN_4FC_DB
# The AC runs at every point, so that a point whose network does not decay still shows where
# its cut-off lies: the post (bin/odeladder tunefigures) fails the run when a point lies below
# the range the judgement serves. A cut-off above ABOVE_MHZ fails here, because the AC sweep
# ends at 4 times it.
proc ::odeladder::tb_wave::TuneControl {irefs_ua above_mhz} {
    set indexes {}
    for {set i 1} {$i <= [llength $irefs_ua]} {incr i} { lappend indexes $i }
    set irefs_a [lmap ua $irefs_ua {format %.6e [expr {$ua * 1e-6}]}]
    set guard [join [lmap line [split [guard] \n] {expr {$line eq "" ? "" : "  $line"}}] \n]
    return [string map [list @IREFS [join $irefs_a] @INDEXES [join $indexes] @GUARD $guard \
        @AC [AcLines [expr {$above_mhz * 1e6}]] @COLUMNS [join $::odeladder::tune::columns]] {set tune_irefs = ( @IREFS )
echo "tune_columns @COLUMNS"
foreach point @INDEXES
  alter iref dc = $tune_irefs[$point]
  echo "note: tune point $point, iref $tune_irefs[$point] A"
@GUARD

  * the ac bench's AC and its figures, at every point
@AC
  let point_decays = {$guard_plot}.decays
  let iref_ua = 1e6*@iref[dc]
  echo "tune_point $point $&iref_ua $&point_decays $&fc_mhz $&gain_db $&peak_db $&atten_4fc_db"
  destroy all
end}]
}

# Record the tune bench: the ac bench's conditions and elements, and a loop over the tune points
# of sizes/bias_tree.tcl in one run.
proc ::odeladder::tb_wave::define_tune {} {
    set path [file join $::odeladder::bias_tree::root sizes bias_tree.tcl]
    set sizes [::odeladder::sizes::read $path]
    set irefs [::odeladder::tune::points $sizes $path]
    set nominal [::odeladder::tune::nominal_point $sizes $path]
    set above $::odeladder::tune::above_mhz
    set values [lmap ua $irefs {format %.4g $ua}]
    set lines {}
    for {set i 0} {$i < [llength $values]} {incr i 7} {
        lappend lines "*   [join [lrange $values $i [expr {$i + 6}]] {, }]"
    }
    ::odeladder::testbench::define tune [list \
        title "\n* tune bench of wave_lp4: at each of [llength $irefs] iref points, the decay judgement and the ac bench's AC\n" \
        comment [string cat [Conditions] "\n*\n" [string map [list @COUNT [llength $irefs] \
            @LIST [join $lines \n] @NOMINAL $nominal @BELOW $::odeladder::tune::below_mhz \
            @ABOVE $above @PEAK $::odeladder::tune::peak_max_db \
            @GAIN $::odeladder::tune::gain_span_db @ATTEN $::odeladder::tune::atten_min_db] {* Tune points: @COUNT values of iref log-spaced over the control range of sizes/bias_tree.tcl,
*   nominal being point @NOMINAL, in one ngspice run with iref altered between points, uA:
@LIST
* At each point: the decay judgement above, then the ac bench's AC (10 kHz to 100 MHz, 100 points
*   a decade; gain_db at 100 kHz, fc_mhz at -3.0103 dB, atten_4fc_db, peak_db) and one line:
*   tune_point P IREF_UA DECAYS FC_MHZ GAIN_DB PEAK_DB ATTEN_4FC_DB. The AC runs at every point,
*   so a point that does not decay still shows its cut-off (that of the linearised network).
*   A cut-off above @ABOVE MHz fails the run here (4*fc is past the sweep).
* The post, bin/odeladder tunefigures, reads the point lines and prints:
*   unstable_points            the points that do not decay
*   valid_points               the points that decay, peak at most @PEAK dB, have a gain within
*                              @GAIN dB of the nominal point's and an atten_4fc_db of at least @ATTEN
*   fc_low_mhz, fc_high_mhz    the least and the greatest fc of the valid points, and their
*   iref_low_ua, iref_high_ua  irefs; with no valid point none of the four is printed, so the rows
*                              that read them fail
*   iref_2p5_ua, iref_7p5_ua   the iref at which fc crosses 2.5 and 7.5 MHz, fc and iref both in log
*                              between neighbouring valid points; a note where they do not reach it
* A point line missing, repeated or garbled, or a point whose cut-off lies below @BELOW MHz (the
* lowest the decay judgement is calibrated for), fails the run.}]] \
        elements [Elements [Step]] \
        control "\n.control\nset num_threads=1\n[TuneControl $irefs $above]\n.endc\n"]
}
::odeladder::tb_wave::define_tune
