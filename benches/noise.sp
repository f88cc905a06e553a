* noise bench of wave_lp4: settle guard, then the output noise; netlisted by xschem from tb_noise.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_wave.tcl; do not edit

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
* Noise at vout against vin, 10 kHz to 10 MHz, 100 points a decade, after the guard:
*   vn_uvrms     output noise integrated over the band, uVrms
*   vn_1m_nv     output noise density at 1 MHz, nV/rtHz
* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice reports as a
* density of nan. A band with a density that is not positive everywhere voids the figures, as
* a network that does not decay does.

**.subckt tb_noise
Vdd vdd 0 {vdd}
Vcm vcms 0 {vdd/2}
Rvs vcms vcml 1 m=1
Rvl vcml vcm 1 m=1
Iref vdd iref 15u
Vin vin vcms pwl(0 0 20n 0 21n 20m) ac 1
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
  echo "note: the network does not settle after the step; its noise is void"
  meas tran guard_void when guard_vout = 1e3
  let void_figure = guard_void
end

noise v(vout) vin dec 100 10000 1e+07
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
  meas tran density_measure when guard_vout = 1e3
  let density_void = density_measure
end
setplot $spectrum_plot
let vn_1m_nv = 1e9*density[200] + {$guard_plot}.void_figure + {$guard_plot}.density_void
let vn_uvrms = 1e6*{$noise_totals}.onoise_total + {$guard_plot}.void_figure + {$guard_plot}.density_void
print vn_uvrms vn_1m_nv
.endc

**** end user architecture code
**.ends
.end
