** tests/cases/wave_shaper.spice -- a memoryless polynomial in the place of wave_lp4.
** A test input of the thd bench (tests/signal_benches.test); never part of a signed-off cell.
** The run's header sets a2 (1/V), a3 (1/V^2), spur_v (V) and spur_hz.
**
** vout - vcm = x + a2*x^2 + a3*x^3 + spur, x = vin - vcm. The spur is a sine that the thd
** bench's sine wakes, as an oscillation that only a large signal starts would be: the node wake
** charges once x first passes 50 mV and holds, and the spur is gated by it. The decay
** judgement's 20 mV step never wakes it. The powers are written out as products because a B source's x^3 of a negative x does
** not keep its sign.
**
** Hand figures for x = A sin(wt), A = 0.1 V (fundamental A + 3*a3*A^3/4, HD2 a2*A^2/2 and
** HD3 a3*A^3/4 of it; the spur's rms against the fundamental's):
**   a2    a3      spur              thd_pct   hd2_pct   hd3_pct   spur_pct
**   0     0       none              0         0         0         0
**   0.4   2       none              2.0311    1.9704    0.4926    0
**   0     4.1662  none              1.0100    0         1.0100    0      (just past 1 %)
**   0     4.0812  none              0.9900    0         0.9900    0      (just inside)
**   0     0       0.11 mV, 4/3 MHz  void                          0.110  (just past 0.1 %)
**   0     0       0.09 mV, 4/3 MHz  printed                       0.090  (just inside)
**   0     0       1 mV, 149 MHz     void                          1.0
** A spur at 4/3 MHz is orthogonal to every harmonic over the three periods the bench sums, so
** its share reads exactly; one period alone (fourier's) leaks it into the harmonic bins.
.subckt wave_lp4 vin vout vcm iref vdd vss
Vspur spur vss sin(0 {spur_v} {spur_hz})
Bwake vss wake I = (v(vin,vcm) > 0.05 && v(wake) < 1) ? 1m : 0
Cwake wake vss 1p
Bgate spurg vss V = v(spur)*min(v(wake), 1)
Bout l1_b2 vss V = v(vcm) + v(vin,vcm) + {a2}*v(vin,vcm)*v(vin,vcm)
+ + {a3}*v(vin,vcm)*v(vin,vcm)*v(vin,vcm) + v(spurg)
Vring l1_b2 vout 0
Vring2 c1_b2 vout 0
Vring3 l2_b2 vout 0
Riref iref vss 10k
.ends
