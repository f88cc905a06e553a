** tests/cases/wave_passive.spice -- passive LC ladder in the place of wave_lp4.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
**
** The Butterworth prototype of designs/wave_lp4.tcl (0.7654, 1.8485, 1.8485, 0.7654) between
** equal terminations R = 1 kohm, scaled to fc_hz (5 MHz): L1 = 24.36 uH, C1 = 58.84 pF,
** L2 = 58.84 uH, C2 = 24.36 pF. The bench loads vout with Cl = 2 pF to ground, so C2 is drawn
** 2 pF short and Cl makes up the rest. Without that, atten_4fc_db reads 48.78 instead of 48.16.
** Riref gives iref a DC path (0.15 V at 15 uA).
**
** Hand figures of the ac bench:
**   gain_db       20*log10(1/2) = -6.02
**   fc_mhz        5.00 (the prototype's four-digit values give 4.998)
**   atten_4fc_db  10*log10(1 + 4^8) = 48.16
**   peak_db       0, since the response falls monotonically
** RL returns to the vcm pin, which reaches the ideal vcms through Rvs + Rvl = 2 ohm, and vout is
** read against ground. The load is then 1002 ohm against a 1000 ohm source, which gives gain_db
** -6.012 (+0.009 dB), fc_mhz +0.04 % and atten_4fc_db +0.02 dB. Each shift is at most a third
** of the test's tolerance (0.03 dB, 0.5 %, 0.2 dB), so the hand figures stand as they are.
**
** The nets that the decay judgement probes are the ladder's voltage waves A = V + R*I, with I
** the current into the next element, read through the sense sources Vs1 (L1) and Vs2 (L2):
**   l1_b2 = A1 of C1 = v(n1) + R*I(L1)
**   c1_b2 = A1 of L2 = v(n1) + R*I(L2)
**   l2_b2 = A1 of C2 = v(vout) + R*I(L2)
** which are the nets of the same names in the wave network of the emitted cascade.
.subckt wave_lp4 vin vout vcm iref vdd vss
.param fc_hz=5e6 r_ohm=1k
.param w0={6.283185307179586*fc_hz}
Rs vin l1_a {r_ohm}
L1 l1_a s1 {0.7654*r_ohm/w0}
Vs1 s1 n1 0
C1 n1 vss {1.8485/(w0*r_ohm)}
Vs2 n1 s2 0
L2 s2 vout {1.8485*r_ohm/w0}
C2 vout vss {0.7654/(w0*r_ohm) - 2e-12}
RL vout vcm {r_ohm}
Riref iref vss 10k
Bl1 l1_b2 vss V = v(n1) + {r_ohm}*i(Vs1)
Bc1 c1_b2 vss V = v(n1) + {r_ohm}*i(Vs2)
Bl2 l2_b2 vss V = v(vout) + {r_ohm}*i(Vs2)
.ends
