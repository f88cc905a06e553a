* thd bench of wave_lp4: decay judgement, then a 1 MHz sine and its harmonics; netlisted by xschem from tb_thd.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_wave.tcl; do not edit

*
* Conditions:
*   supply {vdd} from signoff's corner (3.3 V at tt), drawn through Vdd only.
*   vcm = vdd/2 from an ideal source vcms, through Rvs = 1 ohm (the datasheet's largest vcm
*     source resistance) and Rvl = 1 ohm (the on-chip vcm line, estimated) into the vcm pin.
*   iref = 15 uA from an ideal source off vdd, so idd counts it.
*   vin is referred to vcms; vout is loaded by 2 pF to vss.
*
* Decay judgement, first in every wave_lp4 bench: vin steps by 20 mV at 20 ns, transient to
*   3.4 us with steps of at most 1 ns. For vout and for l1_b2, c1_b2, l2_b2 (one net of each
*   delay-free ring) the peak-to-peak swing is read from 0.6 to 2.0 us (early) and from
*   2.0 to 3.4 us (late). A probe decays when its late swing is at most 1 mV and either at
*   most 0.5 times its early swing or at most 10 uV. decays = 1 when every probe decays.
*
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

**.subckt tb_thd
Vdd vdd 0 {vdd}
Vcm vcms 0 {vdd/2}
Rvs vcms vcml 1 m=1
Rvl vcml vcm 1 m=1
Iref vdd iref 15u
Vin vin vsig pwl(0 0 20n 0 21n 20m) ac 1
Vsig vsig vcms sin(0 0 1e+06)
Cl vout 0 2p m=1
x1 vin vout vcm iref vdd 0 wave_lp4
**** begin user architecture code

.control
set num_threads=1
* decay judgement: the step on vin, then the swing in two fixed windows
tran 1n 3.4u 0 1n
* ngspice reads a window past the end of the transient as a swing of 0, so a transient
* that stops short must fail the run here
let tran_end = time[length(time) - 1]
if tran_end lt 3.399e-06
  echo "error: the transient ends at $&tran_end s, before the late window closes"
  meas tran tran_short when time = 1
end
let decays = 1

* vout
let decay_vout = v(vout) - v(vcms)
meas tran early_vout pp decay_vout from=0.6u to=2.0u
meas tran late_vout pp decay_vout from=2.0u to=3.4u
let early_vout_mv = 1000*early_vout
let late_vout_mv = 1000*late_vout
print early_vout_mv late_vout_mv
if early_vout gt 0
  let ratio_vout = late_vout/early_vout
  print ratio_vout
end
let decays_vout = 0
if late_vout le 0.001
  if late_vout le 0.5*early_vout
    let decays_vout = 1
  end
  if late_vout le 1e-05
    let decays_vout = 1
  end
end
let decays = decays*decays_vout

* l1_b2
let decay_l1_b2 = v(x1.l1_b2) - v(vcms)
meas tran early_l1_b2 pp decay_l1_b2 from=0.6u to=2.0u
meas tran late_l1_b2 pp decay_l1_b2 from=2.0u to=3.4u
let early_l1_b2_mv = 1000*early_l1_b2
let late_l1_b2_mv = 1000*late_l1_b2
print early_l1_b2_mv late_l1_b2_mv
if early_l1_b2 gt 0
  let ratio_l1_b2 = late_l1_b2/early_l1_b2
  print ratio_l1_b2
end
let decays_l1_b2 = 0
if late_l1_b2 le 0.001
  if late_l1_b2 le 0.5*early_l1_b2
    let decays_l1_b2 = 1
  end
  if late_l1_b2 le 1e-05
    let decays_l1_b2 = 1
  end
end
let decays = decays*decays_l1_b2

* c1_b2
let decay_c1_b2 = v(x1.c1_b2) - v(vcms)
meas tran early_c1_b2 pp decay_c1_b2 from=0.6u to=2.0u
meas tran late_c1_b2 pp decay_c1_b2 from=2.0u to=3.4u
let early_c1_b2_mv = 1000*early_c1_b2
let late_c1_b2_mv = 1000*late_c1_b2
print early_c1_b2_mv late_c1_b2_mv
if early_c1_b2 gt 0
  let ratio_c1_b2 = late_c1_b2/early_c1_b2
  print ratio_c1_b2
end
let decays_c1_b2 = 0
if late_c1_b2 le 0.001
  if late_c1_b2 le 0.5*early_c1_b2
    let decays_c1_b2 = 1
  end
  if late_c1_b2 le 1e-05
    let decays_c1_b2 = 1
  end
end
let decays = decays*decays_c1_b2

* l2_b2
let decay_l2_b2 = v(x1.l2_b2) - v(vcms)
meas tran early_l2_b2 pp decay_l2_b2 from=0.6u to=2.0u
meas tran late_l2_b2 pp decay_l2_b2 from=2.0u to=3.4u
let early_l2_b2_mv = 1000*early_l2_b2
let late_l2_b2_mv = 1000*late_l2_b2
print early_l2_b2_mv late_l2_b2_mv
if early_l2_b2 gt 0
  let ratio_l2_b2 = late_l2_b2/early_l2_b2
  print ratio_l2_b2
end
let decays_l2_b2 = 0
if late_l2_b2 le 0.001
  if late_l2_b2 le 0.5*early_l2_b2
    let decays_l2_b2 = 1
  end
  if late_l2_b2 le 1e-05
    let decays_l2_b2 = 1
  end
end
let decays = decays*decays_l2_b2

print decays
set guard_plot = $curplot

if decays eq 1
  let void_figure = 0
else
  echo "note: the step response of the network does not decay; the sine is not run and its figures are void"
  meas tran guard_void when decay_vout = 1e3
  let void_figure = guard_void
end

if decays eq 1
  * the sine in place of the step, settled before the periods that are analysed
  alter @vin[pwl] = [ 0 0 1 0 ]
  alter @vsig[sin] = [ 0 0.1 1e+06 ]
  tran 0.5n 5u 0 0.5n
  set sine_plot = $curplot
  meas tran vout_pp pp v(vout) from=4.0u to=5u

  * power outside dc and harmonics 1 to 9 over the last whole periods, on a uniform grid
  linearize v(vout)
  set uniform_plot = $curplot
  let t = time[4000,9999]
  let w = v(vout)[4000,9999]
  let w = w - mean(w)
  let total = mean(w*w)
  let inside = 0
  let fundamental = 0
  let k = 1
  while k le 9
    let phase = 2*pi*k*1e+06*t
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
  if spur_pct gt 0.1
    echo "note: more than 0.1 % of the output is outside the harmonics; the harmonic figures are void"
    meas tran spur_measure when v(vout) = 1e3
    let spur_void = spur_measure
  else
    let spur_void = 0
  end

  * harmonics of the last period
  setplot $sine_plot
  set fourgridsize = 2000
  set nfreqs = 10
  fourier 1e+06 v(vout)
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
end
.endc

**** end user architecture code
**.ends
.end
