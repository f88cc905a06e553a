* tune bench of wave_lp4: at each of 13 iref points, the decay judgement and the ac bench's AC; netlisted by xschem from tb_tune.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_wave.tcl; do not edit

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
* Tune points: 13 values of iref log-spaced over the control range of sizes/bias_tree.tcl,
*   nominal being point 7, in one ngspice run with iref altered between points, uA:
*   3.1, 4.032, 5.243, 6.819, 8.868, 11.53, 15
*   19.51, 25.37, 33, 42.91, 55.81, 72.58
* At each point: the decay judgement above, then the ac bench's AC (10 kHz to 100 MHz, 100 points
*   a decade; gain_db at 100 kHz, fc_mhz at -3.0103 dB, atten_4fc_db, peak_db) and one line:
*   tune_point P IREF_UA DECAYS FC_MHZ GAIN_DB PEAK_DB ATTEN_4FC_DB. The AC runs at every point,
*   so a point that does not decay still shows its cut-off (that of the linearised network).
*   A cut-off above 25 MHz fails the run here (4*fc is past the sweep).
* The post, bin/odeladder tunefigures, reads the point lines and prints:
*   unstable_points            the points that do not decay
*   valid_points               the points that decay, peak at most 1 dB, have a gain within
*                              1 dB of the nominal point's and an atten_4fc_db of at least 40
*   fc_low_mhz, fc_high_mhz    the least and the greatest fc of the valid points, and their
*   iref_low_ua, iref_high_ua  irefs; with no valid point none of the four is printed, so the rows
*                              that read them fail
*   iref_2p5_ua, iref_7p5_ua   the iref at which fc crosses 2.5 and 7.5 MHz, fc and iref both in log
*                              between neighbouring valid points; a note where they do not reach it
* A point line missing, repeated or garbled, or a point whose cut-off lies below 0.8 MHz (the
* lowest the decay judgement is calibrated for), fails the run.

**.subckt tb_tune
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
set tune_irefs = ( 3.100000e-06 4.031654e-06 5.243302e-06 6.819090e-06 8.868455e-06 1.153372e-05 1.500000e-05 1.950800e-05 2.537081e-05 3.299559e-05 4.291187e-05 5.580832e-05 7.258060e-05 )
echo "tune_columns point iref_ua decays fc_mhz gain_db peak_db atten_4fc_db"
foreach point 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter iref dc = $tune_irefs[$point]
  echo "note: tune point $point, iref $tune_irefs[$point] A"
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

  * the ac bench's AC and its figures, at every point
  ac dec 100 10k 100Meg
  let gain = db(v(vout)/v(vin))
  meas ac gain_db find gain at=100k
  let gain_rel = gain - gain_db
  meas ac fc_hz when gain_rel = -3.0103 fall=1
  let fc_mhz = fc_hz/1e6
  if fc_hz gt 25000000
    echo "error: tune point $point: the cut-off $&fc_mhz MHz lies above 25 MHz, past the range of the judgement and of the sweep"
    meas ac above_range when gain_rel = 1e3
    let fc_hz = above_range
  end
  let f4_hz = 4*fc_hz
  meas ac gain_4fc_db find gain_rel at=$&f4_hz
  let atten_4fc_db = -gain_4fc_db
  let peak_db = vecmax(gain_rel)
  let point_decays = {$guard_plot}.decays
  let iref_ua = 1e6*@iref[dc]
  echo "tune_point $point $&iref_ua $&point_decays $&fc_mhz $&gain_db $&peak_db $&atten_4fc_db"
  destroy all
end
.endc

**** end user architecture code
**.ends
.end
