** tests/cases/wave_tuned.spice -- behavioural cells under the emitted wave_lp4 whose gm follows iref.
** A test input of the tune bench (tests/tune.test); never part of a signed-off cell.
** Included after the .subckt wave_lp4 block of the emitted netlist, in place of its transistor
** cells and of tests/cases/wave_behavioural.spice, whose cells these are with gamma*gm set by
** the bias. The run's header sets mim_unit_ff (sizes/mim_unit.tcl) and may override the
** parameters below.
**
** bias_tree: iref sinks into 10 kohm, and every ib1 and ib2 pin is driven to the voltage
** ibscale = I(iref)/iref_nom_ua, the bias as a multiple of nominal.
**
** dvcccta: the cell of wave_behavioural.spice (X port Ix = tanh-limited (y1 - y2 - (x - vcm))/Rx,
** Iz = Ix, O port Io = gm_rx*gamma*gm*(z - vcm), tanh-limited) with 1/Rx = gamma*gm = g(ibscale),
** so k = 1/gm_rx and every time constant scales as 1/g. g is interpolated in log-log between
** the 13 knots (law_s1, law_g1) to (law_s13, law_g13): ibscale and uS, times gm_scale. The
** default knots are the first cut's gamma*gm_us at tt (signoff sim signoff/dvcccta.toml ports
** --corner tt --schematic --at ibscale=S, for S = 2^(k/2), k = -6 to 6). tests/tune.test gives
** the network capacitor counts sized at gamma*gm = 1052.63 uS for 5 MHz, so a point's cut-off is
**   fc = 5 MHz * g(ibscale)/1052.63
** within the rounding of the capacitor counts (tests/wave_benches.test, fc_bound), and in exact
** proportion to g between two runs of the same network.
**
** Planted faults, each off by default. A fault 'at' an ibscale s is weighted by
** exp(-(ln(ibscale/s)/0.02)^2): 1 at that point and below 1e-70 at its neighbours, 30 % apart.
** The window is smooth because a step function of a node voltage, multiplied by another node
** voltage, stopped the operating point from converging.
**   unstable_above  gm_rx falls from 1 to 0.71 above this ibscale (IB2 halved): the network
**                   oscillates there, bounded by the tanh (tests/wave_benches.test, wb-3.1).
** dvcccta_mode, in the place of one cell: the DR-31 growing mode of wave_modes.spice (poles at
**   2*pi*(mode_grow_hz +- j*mode_hz), limit cycle mode_amp, kick mode_kick), growing only at
**   the point at mode_at and damped at 2*pi*1 MHz elsewhere. Its kick still adds the damped
**   mode's response to z at every point, so the test sets mode_kick to 1e4 (1/20 of the DR-31
**   case), where that response moves the other points' gain and peak by less than 0.01 dB.
**   Gating the kick or the mode's current by the bias stopped the operating point from
**   converging.
** dvcccta_shaped, in the place of the output cell xc2_b2 (its z is vout and feeds no cell):
**   its input y1 - y2 is multiplied by
**     G*(1 + a*H(s)),  H = (s/(5*w0))/(1 + s/(5*w0) + s^2/w0^2),  w0 = 2*pi*1 MHz
**   with G = 10^(gain_db/20) at the point at gain_at (gain2_db at gain2_at, gain3_db at
**   gain3_at; else 1), and a = bump at the point at bump_at (bump2 at bump2_at; else 0). H is 1 at 1 MHz, a frequency of the AC sweep, so there the response rises
**   by 20*log10(1 + bump) dB over its value at 100 kHz (H(100 kHz) adds 3e-5 dB at bump 0.13),
**   less the filter's own fall at 1 MHz (3.3e-5 dB at fc = 4 MHz). A second band-pass of the
**   same form at hump_hz, weighted b = hump at the point at hump_at (else 0), lifts the
**   response near 4*fc and so lowers the attenuation there (by hand in the test).
.subckt bias_tree iref ib1_1 ib1_2 ib1_3 ib1_4 ib1_5 ib1_6 ib1_7 ib1_8 ib1_9 ib1_10 ib1_11
+ ib1_12 ib1_13 ib1_14 ib1_15 ib1_16 ib2_1 ib2_2 ib2_3 ib2_4 ib2_5 ib2_6 ib2_7 ib2_8 ib2_9
+ ib2_10 ib2_11 ib2_12 ib2_13 ib2_14 ib2_15 ib2_16 vdd vss
.param scale={1/(iref_nom_ua*1e-6*10e3)}
Riref iref vss 10k
Eb1_1 ib1_1 vss iref vss {scale}
Eb1_2 ib1_2 vss iref vss {scale}
Eb1_3 ib1_3 vss iref vss {scale}
Eb1_4 ib1_4 vss iref vss {scale}
Eb1_5 ib1_5 vss iref vss {scale}
Eb1_6 ib1_6 vss iref vss {scale}
Eb1_7 ib1_7 vss iref vss {scale}
Eb1_8 ib1_8 vss iref vss {scale}
Eb1_9 ib1_9 vss iref vss {scale}
Eb1_10 ib1_10 vss iref vss {scale}
Eb1_11 ib1_11 vss iref vss {scale}
Eb1_12 ib1_12 vss iref vss {scale}
Eb1_13 ib1_13 vss iref vss {scale}
Eb1_14 ib1_14 vss iref vss {scale}
Eb1_15 ib1_15 vss iref vss {scale}
Eb1_16 ib1_16 vss iref vss {scale}
Eb2_1 ib2_1 vss iref vss {scale}
Eb2_2 ib2_2 vss iref vss {scale}
Eb2_3 ib2_3 vss iref vss {scale}
Eb2_4 ib2_4 vss iref vss {scale}
Eb2_5 ib2_5 vss iref vss {scale}
Eb2_6 ib2_6 vss iref vss {scale}
Eb2_7 ib2_7 vss iref vss {scale}
Eb2_8 ib2_8 vss iref vss {scale}
Eb2_9 ib2_9 vss iref vss {scale}
Eb2_10 ib2_10 vss iref vss {scale}
Eb2_11 ib2_11 vss iref vss {scale}
Eb2_12 ib2_12 vss iref vss {scale}
Eb2_13 ib2_13 vss iref vss {scale}
Eb2_14 ib2_14 vss iref vss {scale}
Eb2_15 ib2_15 vss iref vss {scale}
Eb2_16 ib2_16 vss iref vss {scale}
.ends

.param iref_nom_ua=15 gm_scale=1
.param law_s1=0.125 law_g1=165.3 law_s2=0.176777 law_g2=231.3 law_s3=0.25 law_g3=321.4
.param law_s4=0.353553 law_g4=442.1 law_s5=0.5 law_g5=600.3 law_s6=0.707107 law_g6=802.2
.param law_s7=1 law_g7=1052.6 law_s8=1.41421 law_g8=1354.0 law_s9=2 law_g9=1705.8
.param law_s10=2.82843 law_g10=2104.2 law_s11=4 law_g11=2543.2 law_s12=5.65685 law_g12=3016.1
.param law_s13=8 law_g13=3515.4
.param unstable_above=1e6 mode_at=1e6 gain_at=1e6 gain_db=0 gain2_at=1e6 gain2_db=0
.param gain3_at=1e6 gain3_db=0 bump_at=1e6 bump=0 bump2_at=1e6 bump2=0
.param hump_at=1e6 hump=0 hump_hz=40e6
.param mode_hz=3e6 mode_grow_hz=0.16e6 mode_amp=46.35e-3 mode_kick=1e4

.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
.param x_lin_v=0.25 o_lin_v=0.6
* bias and supply
Rib1 ib1 vss 10k
Rib2 ib2 vss 10k
Rdd vdd vss 33k
* ln(ibscale) as the voltage of node l, and g = gamma*gm in uS as the voltage of node g:
* piecewise linear in log-log through the knots, flat outside them
Bl l vss V = ln(max(v(ib1,vss), 1e-6))
Bg g vss V = {gm_scale}*exp({ln(law_g1)}
+ + {ln(law_g2/law_g1)/ln(law_s2/law_s1)}*(min(max(v(l,vss), {ln(law_s1)}), {ln(law_s2)}) - {ln(law_s1)})
+ + {ln(law_g3/law_g2)/ln(law_s3/law_s2)}*(min(max(v(l,vss), {ln(law_s2)}), {ln(law_s3)}) - {ln(law_s2)})
+ + {ln(law_g4/law_g3)/ln(law_s4/law_s3)}*(min(max(v(l,vss), {ln(law_s3)}), {ln(law_s4)}) - {ln(law_s3)})
+ + {ln(law_g5/law_g4)/ln(law_s5/law_s4)}*(min(max(v(l,vss), {ln(law_s4)}), {ln(law_s5)}) - {ln(law_s4)})
+ + {ln(law_g6/law_g5)/ln(law_s6/law_s5)}*(min(max(v(l,vss), {ln(law_s5)}), {ln(law_s6)}) - {ln(law_s5)})
+ + {ln(law_g7/law_g6)/ln(law_s7/law_s6)}*(min(max(v(l,vss), {ln(law_s6)}), {ln(law_s7)}) - {ln(law_s6)})
+ + {ln(law_g8/law_g7)/ln(law_s8/law_s7)}*(min(max(v(l,vss), {ln(law_s7)}), {ln(law_s8)}) - {ln(law_s7)})
+ + {ln(law_g9/law_g8)/ln(law_s9/law_s8)}*(min(max(v(l,vss), {ln(law_s8)}), {ln(law_s9)}) - {ln(law_s8)})
+ + {ln(law_g10/law_g9)/ln(law_s10/law_s9)}*(min(max(v(l,vss), {ln(law_s9)}), {ln(law_s10)}) - {ln(law_s9)})
+ + {ln(law_g11/law_g10)/ln(law_s11/law_s10)}*(min(max(v(l,vss), {ln(law_s10)}), {ln(law_s11)}) - {ln(law_s10)})
+ + {ln(law_g12/law_g11)/ln(law_s12/law_s11)}*(min(max(v(l,vss), {ln(law_s11)}), {ln(law_s12)}) - {ln(law_s11)})
+ + {ln(law_g13/law_g12)/ln(law_s13/law_s12)}*(min(max(v(l,vss), {ln(law_s12)}), {ln(law_s13)}) - {ln(law_s12)}))
* gm_rx
Bgmrx r vss V = 1 - 0.29*u(v(ib1,vss) - {unstable_above})
* X and Z ports
Bx vss x I = {x_lin_v}*1e-6*v(g,vss)*tanh((v(y1,y2) - v(x,vcm))/{x_lin_v})
Bz vss z I = {x_lin_v}*1e-6*v(g,vss)*tanh((v(y1,y2) - v(x,vcm))/{x_lin_v})
* O port
Bo o vss I = {o_lin_v}*1e-6*v(r,vss)*v(g,vss)*tanh(v(z,vcm)/{o_lin_v})
.ends

.subckt dvcccta_mode y1 y2 vcm x z o ib1 ib2 vdd vss
.param omega={6.283185307179586*mode_hz} beta={6.283185307179586*mode_grow_hz/(mode_amp*mode_amp)}
Xcell y1 y2 vcm x z o ib1 ib2 vdd vss dvcccta
* sigma: growing only at the point at mode_at
Bs s vss V = 6.283185307179586*(({mode_grow_hz} + 1e6)*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{mode_at})/0.02, 2)) - 1e6)
Bmode vss z I = {1e-6*law_g7}*v(p,vcm)
Cp p vcm 1p
Bp vss p I = 1e-12*(v(s,vss)*v(p,vcm) - {omega}*v(q,vcm)
+ - {beta}*v(p,vcm)*(v(p,vcm)*v(p,vcm) + v(q,vcm)*v(q,vcm)) + {mode_kick}*v(y1,y2))
Cq q vcm 1p
Bq vss q I = 1e-12*({omega}*v(p,vcm) + v(s,vss)*v(q,vcm)
+ - {beta}*v(q,vcm)*(v(p,vcm)*v(p,vcm) + v(q,vcm)*v(q,vcm)))
.ends

.subckt dvcccta_shaped y1 y2 vcm x z o ib1 ib2 vdd vss
.param w0=6.283185307179586e6 wh={6.283185307179586*hump_hz}
* the point's factors G, a and b
Bgain gn vss V = 1 + (pow(10, {gain_db}/20) - 1)*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{gain_at})/0.02, 2))
+ + (pow(10, {gain2_db}/20) - 1)*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{gain2_at})/0.02, 2))
+ + (pow(10, {gain3_db}/20) - 1)*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{gain3_at})/0.02, 2))
Bbump bn vss V = {bump}*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{bump_at})/0.02, 2)) + {bump2}*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{bump2_at})/0.02, 2))
Bhump hn vss V = {hump}*exp(-pow(ln(max(v(ib1,vss), 1e-6)/{hump_at})/0.02, 2))
* band-pass H of y1 - y2 at 1 MHz: w'' = w0^2*(d - w) - (w0/5)*w', two integrators of 1 pF
Cb1 b1 vcm 1p
Bb1 vss b1 I = 1e-12*{w0}*(v(y1,y2) - v(b2,vcm) - v(b1,vcm)/5)
Cb2 b2 vcm 1p
Bb2 vss b2 I = 1e-12*{w0}*v(b1,vcm)
* the same at hump_hz
Ch1 h1 vcm 1p
Bh1 vss h1 I = 1e-12*{wh}*(v(y1,y2) - v(h2,vcm) - v(h1,vcm)/5)
Ch2 h2 vcm 1p
Bh2 vss h2 I = 1e-12*{wh}*v(h1,vcm)
* shaped input about vcm: G*((y1 - y2) + a*H + b*Hh), H = b1/5, Hh = h1/5
Bu u vcm V = v(gn,vss)*(v(y1,y2) + v(bn,vss)*v(b1,vcm)/5 + v(hn,vss)*v(h1,vcm)/5)
Xcell u vcm vcm x z o ib1 ib2 vdd vss dvcccta
.ends

* one unit; the instance's m gives the count
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=10 L=10
C0 c0 c1 {mim_unit_ff*1e-15}
.ends
