# Benches of wave_lp4 (bin/odeladder emit tb_ac and tb_op make tb_ac.sch, ac.sp, tb_op.sch and
# op.sp of them). Every one starts with the same settle guard.

namespace eval ::odeladder::tb_wave {
    # A net inside the delay-free ring of L1 and C1: B2 of L1, which is A1 of C1
    variable ring_net l1_b2

    # Settle guard: a step on vin, then the peak-to-peak swing at the end of the window
    variable step_mv 20
    variable step_at_ns 20
    variable window_ns 500
    variable judge_from_ns 350
    variable max_step_ns 0.1
    variable settle_mv 1

    # vcm: the datasheet's largest source resistance, then the on-chip line
    variable vcm_source_ohm 1
    variable vcm_line_ohm 1

    variable iref_ua 15
    variable load_pf 2
}

# Return the guard's control lines: the step response, settle_vout_mv, settle_ring_mv and
# decays (1 when both swings at the end of the window are within settle_mv, else 0).
proc ::odeladder::tb_wave::guard {} {
    variable ring_net
    variable window_ns
    variable judge_from_ns
    variable max_step_ns
    variable settle_mv
    return [string map [list @RING x1.$ring_net @STEP $max_step_ns @END $window_ns \
        @FROM $judge_from_ns @LIMIT $settle_mv] {* settle guard: the step on vin, then the swing at the end of the window
tran @STEPn @ENDn 0 @STEPn
let guard_vout = v(vout) - v(vcms)
let guard_ring = v(@RING) - v(vcms)
meas tran guard_vout_pp pp guard_vout from=@FROMn to=@ENDn
meas tran guard_ring_pp pp guard_ring from=@FROMn to=@ENDn
let settle_vout_mv = 1000*guard_vout_pp
let settle_ring_mv = 1000*guard_ring_pp
let decays = 0
if settle_vout_mv le @LIMIT
  if settle_ring_mv le @LIMIT
    let decays = 1
  end
end
print decays settle_vout_mv settle_ring_mv
set guard_plot = $curplot}]
}

# Return the comment lines that state the guard and the sources, shared by the benches.
proc ::odeladder::tb_wave::Conditions {} {
    variable ring_net
    variable step_mv
    variable step_at_ns
    variable window_ns
    variable judge_from_ns
    variable max_step_ns
    variable settle_mv
    variable vcm_source_ohm
    variable vcm_line_ohm
    variable iref_ua
    variable load_pf
    return [string map [list @RING $ring_net @STEPMV $step_mv @AT $step_at_ns @END $window_ns \
        @FROM $judge_from_ns @MAX $max_step_ns @LIMIT $settle_mv @RS $vcm_source_ohm \
        @RL $vcm_line_ohm @IREF $iref_ua @LOAD $load_pf] {*
* Conditions:
*   supply {vdd} from signoff's corner (3.3 V at tt), drawn through Vdd only.
*   vcm = vdd/2 from an ideal source vcms, through Rvs = @RS ohm (the datasheet's largest vcm
*     source resistance) and Rvl = @RL ohm (the on-chip vcm line, estimated) into the vcm pin.
*   iref = @IREF uA from an ideal source off vdd, so idd counts it.
*   vin is referred to vcms; vout is loaded by @LOAD pF to vss.
*
* Settle guard, first in every wave_lp4 bench: vin steps by @STEPMV mV at @AT ns, transient to
*   @END ns with steps of at most @MAX ns. decays = 1 when the peak-to-peak swing of vout and of
*   @RING (a net of the delay-free ring of L1 and C1) from @FROM ns to @END ns are both at most
*   @LIMIT mV (settle_vout_mv, settle_ring_mv), else 0.}]
}

# Return the element lines shared by the benches, with vin's source VIN_VALUE.
proc ::odeladder::tb_wave::Elements {vin_value} {
    variable vcm_source_ohm
    variable vcm_line_ohm
    variable iref_ua
    variable load_pf
    return [string map [list @RS $vcm_source_ohm @RL $vcm_line_ohm @IREF $iref_ua \
        @LOAD $load_pf @VIN $vin_value] {# supply, vcm and bias
vsource    Vdd     {vdd 0}        {vdd}
vsource    Vcm     {vcms 0}       {vdd/2}
resistor   Rvs     {vcms vcml}    @RS
resistor   Rvl     {vcml vcm}     @RL
isource    Iref    {vdd iref}     @IREFu

# the filter, its input and load
vsource    Vin     {vin vcms}     @VIN
capacitor  Cl      {vout 0}       @LOADp
instance   x1      {vin vout vcm iref vdd 0}                        wave_lp4}]
}

# Return vin's source: the guard's step, and AC 1 V for the benches that sweep.
proc ::odeladder::tb_wave::Step {} {
    variable step_mv
    variable step_at_ns
    return "pwl(0 0 ${step_at_ns}n 0 [expr {$step_at_ns + 1}]n ${step_mv}m) ac 1"
}

::odeladder::testbench::define ac [list \
title {
* ac bench of wave_lp4: settle guard, then the small-signal response
} \
comment "[::odeladder::tb_wave::Conditions]
*
* AC 10 kHz to 100 MHz, 100 points a decade, after the guard:
*   gain_db       vout/vin at 100 kHz, dB
*   fc_mhz        where the gain first falls 10*log10(2) dB below gain_db, MHz
*   atten_4fc_db  gain_db minus the gain at 4*fc, dB
*   peak_db       the greatest gain of the sweep minus gain_db, dB
* A network that does not decay has no cut-off: fc_mhz = 0 and atten_4fc_db = 0 are printed
* and the AC is not measured, so the rows fail as figures." \
elements [::odeladder::tb_wave::Elements [::odeladder::tb_wave::Step]] \
control [string cat {
.control
set num_threads=1
} [::odeladder::tb_wave::guard] {

if decays eq 1
  ac dec 100 10k 100Meg
  let gain = db(v(vout)/v(vin))
  meas ac gain_db find gain at=100k
  let gain_rel = gain - gain_db
  meas ac fc_hz when gain_rel = -3.0103 fall=1
  let fc_mhz = fc_hz/1e6
  let f4_hz = 4*fc_hz
  meas ac gain_4fc_db find gain_rel at=$&f4_hz
  let atten_4fc_db = -gain_4fc_db
  let peak_db = vecmax(gain_rel)
  print gain_db fc_mhz atten_4fc_db peak_db
else
  echo "note: the network does not settle after the step, so it has no cut-off"
  let fc_mhz = 0
  let atten_4fc_db = 0
  print fc_mhz atten_4fc_db
end
.endc
}]]

::odeladder::testbench::define op [list \
title {
* op bench of wave_lp4: settle guard, then the operating point
} \
comment "[::odeladder::tb_wave::Conditions]
*
* Operating point after the guard, vin at vcms:
*   idd_ma   current out of Vdd: the cells, the bias tree and iref, mA
*   vos_mv   v(vout) - v(vcm), the pin, mV
* An oscillating network has no operating point worth a figure: when decays = 0 a measure
* that cannot succeed (guard_void) is taken and both figures are made from it, so ngspice
* fails them and the run is void." \
elements [::odeladder::tb_wave::Elements [::odeladder::tb_wave::Step]] \
control [string cat {
.control
set num_threads=1
} [::odeladder::tb_wave::guard] {

if decays eq 1
  let void_mv = 0
else
  echo "note: the network does not settle after the step; its operating point is void"
  meas tran guard_void when guard_vout = 1e3
  let void_mv = guard_void
end
op
let idd_ma = -1000*vdd#branch + {$guard_plot}.void_mv
let vos_mv = 1000*(v(vout) - v(vcm)) + {$guard_plot}.void_mv
print idd_ma vos_mv
.endc
}]]
