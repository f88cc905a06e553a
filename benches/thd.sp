* thd bench of wave_lp4: settle guard, then a 1 MHz sine and its harmonics; netlisted by xschem from tb_thd.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_wave.tcl; do not edit

*
* Conditions:
*   supply {vdd} from signoff's corner (3.3 V at tt), drawn through Vdd only.
*   vcm = vdd/2 from an ideal source vcms, through Rvs = 1 ohm (the datasheet's largest vcm
*     source resistance) and Rvl = 1 ohm (the on-chip vcm line, estimated) into the vcm pin.
*   iref = 15 uA from an ideal source off vdd, so idd counts it.
*   vin is referred to vcms; vout is loaded by 2 pF to vss.
*
* Settle guard, first in every wave_lp4 bench: vin steps by 20 mV at 20 ns, transient to
*   500 ns with steps of at most 0.1 ns. decays = 1 when the peak-to-peak swing of vout and of
*   l1_b2 (a net of the delay-free ring of L1 and C1) from 350 ns to 500 ns are both at most
*   1 mV (settle_vout_mv, settle_ring_mv), else 0.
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
* settle guard: the step on vin, then the swing at the end of the window
tran 0.1n 500n 0 0.1n
let guard_vout = v(vout) - v(vcms)
let guard_ring = v(x1.l1_b2) - v(vcms)
meas tran guard_vout_pp pp guard_vout from=350n to=500n
meas tran guard_ring_pp pp guard_ring from=350n to=500n
let settle_vout_mv = 1000*guard_vout_pp
let settle_ring_mv = 1000*guard_ring_pp
let decays = 0
if settle_vout_mv le 1
  if settle_ring_mv le 1
    let decays = 1
  end
end
print decays settle_vout_mv settle_ring_mv
set guard_plot = $curplot

if decays eq 1
  let void_figure = 0
else
  echo "note: the network does not settle after the step; the sine is not run and its figures are void"
  meas tran guard_void when guard_vout = 1e3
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
