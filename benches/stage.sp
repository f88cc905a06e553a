* stage bench of dvcccta: a subtractor and a ring of two, each node loaded as a ring node of the filter; netlisted by xschem from tb_stage.sch, emitted by bin/odeladder emit from tcl/odeladder/tb_stage.tcl; do not edit

*
* Conditions:
*   supply {vdd} from signoff's corner; vcm = vdd/2 from an ideal source.
*   every cell has its own ideal bias sources off vdd, IB1 = 15 uA*ibscale into ib1 and
*   IB2 = 120 uA*ibscale into ib2. ibscale is 1 here, and signoff sets it with a later .param.
*   A load gate is a cell with y1 on the node and y2, x, z and o at vcm. A ring node carries
*   two Y gates and the wiring Cw = cwire to ground. 50 fF is the least wiring we expect, and
*   it stands until the block's extraction gives the value.
*   xs, the stage: x at vcm, o and z joined on zs, y1 = vcm + Vy1, y2 = vcm + Vy2. zs carries
*     two load gates and Cw.
*   the ring, broken at A's y1 gate: xa takes y1 = vcm + Vt and drives za, xb takes y2 = za
*     and drives zb. za carries xb's y2 gate, a load gate and Cw. zb carries xr, a copy of xa
*     wired as xa is with its z and o on zr (a load gate and Cw), a load gate and Cw.
*     T = v(zb)/v(ra) reads -k1*k2_ring at low frequency.
*
* Runs: an operating point, two AC sweeps of 1 kHz to 10 GHz, 40 points a decade (AC on Vy1
* and Vt, then on Vy2 and Vt), and, in a run at nominal bias (ibscale = 1) only, the two
* transfers of the stage at 1 kHz for ibscale 0.25 and 4 after alterparam and reset. A run at
* another ibscale prints a note in place of the drift figures (k_q, k_4, ib1_q_ua, ib1_4_ua,
* k_drift_pct), which belong to the nominal run. Vibs carries ibscale as a node voltage.
*
* Figures (name = number, in the unit of the name):
*   vos_mv          1000*(v(zs) - vcm) at the operating point
*   k1, k2          Re(H1) and -Re(H2) at 1 kHz, H1 = v(zs)/vy1, H2 = v(zs)/vy2: both
*                   positive for a subtracting cell;  k: the lower of the two
*   peak_db         the larger over H1 and H2 of the highest 20*log10|H(f)/H(1 kHz)|
*                   (0 when the gain never rises above its 1 kHz value)
*   ring_dc         Re(T) at 1 kHz
*   k1_ring         A's gain in the ring, Re(v(za)/v(ra)) at 1 kHz
*   k2_ring         B's gain in the ring, -Re(v(zb)/v(za)) at 1 kHz. B's y2 sits at za, which
*                   A's offset moves off vcm, so k2_ring can differ from k2 by the curvature
*                   of the cell's Y transfer.
*   f180_mhz        where the phase of T(f)/T(1 kHz), unwrapped, first reaches -180 deg
*   loop_margin_db  -20*log10|T| at f180
*   k_q, k_1, k_4   k at ibscale 0.25, 1 and 4 (k_1 is k of the sweeps);  ib1_q_ua, ib1_1_ua,
*                   ib1_4_ua: the stage's IB1 in each of those runs
*   k_drift_pct     100*max |k(s)/k_1 - 1| over s = 0.25 and 4
* The margin is judged only on the filter's ring: k1 > 0, B subtracting with at least half the
* stage's gain (k2_ring > 0.5*|k2|) and ring_dc = -k1*k2_ring within 1 %, that is A passing the
* stage's own gain into za. Any other ring (a cut y2 gate gives 0 or a leak, a gate of the wrong
* sign +k1*k2) prints a void line and neither f180_mhz nor loop_margin_db, so the margin alone
* has no number. The void line is not an error line and rests on no failing measure, because
* signoff takes either as the fault of the whole run. A phase that does not reach -180 deg below 10 GHz gives the margin at 10 GHz, with
* f180_mhz = 10000 and a note line. The peak and the drift, when they cannot be decided, print
* an error line and rest on a measure that fails, so the run fails with no number.


.param ibscale=1
.param cwire=50f

**.subckt tb_stage
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vibs ibs 0 {ibscale}
Vy1 sy1 vcm 0 ac 0
Vy2 sy2 vcm 0 ac 0
Ib1s vdd ib1s {15u*ibscale}
Ib2s vdd ib2s {120u*ibscale}
xs sy1 sy2 vcm vcm zs zs ib1s ib2s vdd 0 dvcccta
Cws zs 0 {cwire} m=1
Ib1s1 vdd ib1s1 {15u*ibscale}
Ib2s1 vdd ib2s1 {120u*ibscale}
xsl1 zs vcm vcm vcm vcm vcm ib1s1 ib2s1 vdd 0 dvcccta
Ib1s2 vdd ib1s2 {15u*ibscale}
Ib2s2 vdd ib2s2 {120u*ibscale}
xsl2 zs vcm vcm vcm vcm vcm ib1s2 ib2s2 vdd 0 dvcccta
Vt ra vcm 0 ac 0
Ib1a vdd ib1a {15u*ibscale}
Ib2a vdd ib2a {120u*ibscale}
xa ra vcm vcm vcm za za ib1a ib2a vdd 0 dvcccta
Ib1b vdd ib1b {15u*ibscale}
Ib2b vdd ib2b {120u*ibscale}
xb vcm za vcm vcm zb zb ib1b ib2b vdd 0 dvcccta
Cwa za 0 {cwire} m=1
Ib1al vdd ib1al {15u*ibscale}
Ib2al vdd ib2al {120u*ibscale}
xal za vcm vcm vcm vcm vcm ib1al ib2al vdd 0 dvcccta
Cwb zb 0 {cwire} m=1
Ib1r vdd ib1r {15u*ibscale}
Ib2r vdd ib2r {120u*ibscale}
xr zb vcm vcm vcm zr zr ib1r ib2r vdd 0 dvcccta
Ib1bl vdd ib1bl {15u*ibscale}
Ib2bl vdd ib2bl {120u*ibscale}
xbl zb vcm vcm vcm vcm vcm ib1bl ib2bl vdd 0 dvcccta
Cwr zr 0 {cwire} m=1
Ib1rl vdd ib1rl {15u*ibscale}
Ib2rl vdd ib2rl {120u*ibscale}
xrl zr vcm vcm vcm vcm vcm ib1rl ib2rl vdd 0 dvcccta
**** begin user architecture code

.control
set num_threads=1
op
let vos_mv = 1000*(v(zs) - v(vcm))
print vos_mv
* ibscale and the stage's IB1 of this run, in the operating point's plot
let ibs_op = v(ibs)
let ib1_op = 1e6*@Ib1s[current]
set ibs_run = "$&ibs_op"
set run_op = $curplot

* AC on y1 of the stage and on the ring
alter @Vy1[acmag] = 1
alter @Vt[acmag] = 1
ac dec 40 1k 10G
set run_y1 = $curplot

* AC on y2 of the stage; the ring again, and the figures in this plot
alter @Vy1[acmag] = 0
alter @Vy2[acmag] = 1
ac dec 40 1k 10G
let h1 = {$run_y1}.zs
let h2 = zs
let t = zb/ra
let fend_hz = real(vecmax(frequency))

* stage gain
let k1 = real(h1[0])
let k2 = 0 - real(h2[0])
if k1 lt k2
  let k = k1
else
  let k = k2
end
print k1 k2 k

* peak over both transfers
let peak_void = 0
foreach h h1 h2
  let gain_$h = mag({$h}[0])
  if gain_$h gt 0
    let peak_$h = vecmax(db({$h}/{$h}[0]))
  else
    echo "error: $h of the stage is zero at 1 kHz, so its peak is undecided"
    let peak_$h = 0
    let peak_void = 1
  end
end
if peak_void eq 0
  if peak_h1 gt peak_h2
    let peak_db = peak_h1
  else
    let peak_db = peak_h2
  end
  print peak_db
else
  meas ac peak_measure when frequency = 1
  let peak_db = peak_measure
end

* ring: both gates' gains where the ring sits, and the margin on the filter's ring only
let ring_dc = real(t[0])
let k1_ring = real(za[0]/ra[0])
let ring_ok = 0
if mag(za[0]) gt 0
  let k2_ring = 0 - real(zb[0]/za[0])
  let ring_want = 0 - k1*k2_ring
  print ring_dc k1_ring k2_ring
  * ring_dc is -k1_ring*k2_ring by construction, so B's own gain is what catches a cut gate that
  * still leaks a little of za into B
  if k1 gt 0
    if k2_ring gt 0.5*abs(k2)
      if abs(ring_dc - ring_want) le 0.01*abs(ring_want)
        let ring_ok = 1
      end
    end
  end
  if ring_ok eq 0
    echo "void: the ring reads $&ring_dc at 1 kHz with k1 $&k1 and k2_ring $&k2_ring, not the filter's ring (k1 > 0, k2_ring above half of k2 and ring_dc = -k1*k2_ring within 1 %), so f180_mhz and loop_margin_db are not measured"
  end
else
  print ring_dc k1_ring
  echo "void: A passes nothing into za at 1 kHz, so k2_ring, f180_mhz and loop_margin_db are not measured"
end
if ring_ok eq 1
  let ph_t = 180/pi*cph(t/t[0])
  let db_t = db(t)
  if vecmin(ph_t) le -180
    meas ac f180_hz when ph_t = -180 fall=1
    meas ac t180_db find db_t at=$&f180_hz
  else
    echo "note: the ring's phase turns less than 180 degrees up to 10 GHz; its margin is read at 10 GHz"
    let f180_hz = fend_hz
    let t180_db = db_t[length(db_t) - 1]
  end
  let f180_mhz = f180_hz/1e6
  let loop_margin_db = -t180_db
  print f180_mhz loop_margin_db
end

* k over bias, in the nominal run only: a quarter and four times nominal after alterparam and
* reset, each point's figures kept in its plot; k_1 is k of the sweeps above
let ibs_now = $ibs_run
if abs(ibs_now - 1) gt 1e-9
  echo "note: this run is at ibscale = $ibs_run; k over bias is measured in the run at ibscale = 1"
else
  set run_main = $curplot
  set point_plots = ( )
  foreach s 0.25 4
    alterparam ibscale = $s
    reset
    alter @Vy1[acmag] = 1
    ac lin 1 1k 1k
    set run_s = $curplot
    alter @Vy1[acmag] = 0
    alter @Vy2[acmag] = 1
    ac lin 1 1k 1k
    let ib1_ua = 1e6*@Ib1s[current]
    let ks1 = real({$run_s}.zs)
    let ks2 = 0 - real(zs)
    if ks1 lt ks2
      let ks = ks1
    else
      let ks = ks2
    end
    set point_plots = ( $point_plots $curplot )
  end
  set plot_q = $point_plots[1]
  set plot_4 = $point_plots[2]
  let k_q = {$plot_q}.ks
  let k_4 = {$plot_4}.ks
  let k_1 = {$run_main}.k
  let ib1_1_ua = {$run_op}.ib1_op
  let ib1_q_ua = {$plot_q}.ib1_ua
  let ib1_4_ua = {$plot_4}.ib1_ua
  print ib1_q_ua ib1_1_ua ib1_4_ua k_q k_1 k_4

* Each point's IB1 must be 15 uA times its scale. A failed alterparam would read the nominal
* point three times and a drift of 0.
  let drift_void = 0
  if abs(ib1_q_ua/3.75 - 1) gt 1e-6
    let drift_void = 1
  end
  if abs(ib1_1_ua/15 - 1) gt 1e-6
    let drift_void = 1
  end
  if abs(ib1_4_ua/60 - 1) gt 1e-6
    let drift_void = 1
  end
  if drift_void eq 1
    echo "error: IB1 reads $&ib1_q_ua, $&ib1_1_ua and $&ib1_4_ua uA, not 3.75, 15 and 60: the bias did not follow ibscale, so the drift is undecided"
  end
  if k_1 le 0
    echo "error: k at nominal bias is $&k_1, so the drift is undecided"
    let drift_void = 1
  end
  if drift_void eq 0
    let drift_q = abs(k_q/k_1 - 1)
    let drift_4 = abs(k_4/k_1 - 1)
    if drift_q gt drift_4
      let k_drift_pct = 100*drift_q
    else
      let k_drift_pct = 100*drift_4
    end
    print k_drift_pct
  else
    meas ac drift_measure when frequency = 1
    let k_drift_pct = drift_measure
  end
end
.endc

**** end user architecture code
**.ends
.end
