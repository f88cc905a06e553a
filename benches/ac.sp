* ac bench of wave_lp4: settle guard, then the small-signal response; netlisted by xschem from tb_ac.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_wave.tcl; do not edit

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
* AC 10 kHz to 100 MHz, 100 points a decade, after the guard:
*   gain_db       vout/vin at 100 kHz, dB
*   fc_mhz        where the gain first falls 10*log10(2) dB below gain_db, MHz
*   atten_4fc_db  gain_db minus the gain at 4*fc, dB
*   peak_db       the greatest gain of the sweep minus gain_db, dB
* A network that does not decay has no cut-off: fc_mhz = 0 and atten_4fc_db = 0 are printed
* and the AC is not measured, so the rows fail as figures.

**.subckt tb_ac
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

**** end user architecture code
**.ends
.end
