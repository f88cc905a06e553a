** tests/cases/wave_ladder.spice -- passive LC ladder read as twice its load voltage, a 0 dB
** Butterworth in the place of wave_lp4, for the decay judgement.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
**
** The ladder of tests/cases/wave_passive.spice at fc_hz (set by the run's header), with C2 drawn
** whole on the internal load node vl. vout = vdd/2 + 2*(vl - vcm) from ideal sources referred
** to vss, so the gain is 0 dB, as it is for wave_lp4, whose vout is B2 of C2, twice the load voltage. The ring
** nets are the ladder's voltage waves, as in wave_passive.spice. Referring vout to the vcm pin
** instead would return Cl's current through the 2 ohm vcm line into the ladder, a loop that
** ngspice integrates as unstable.
**
** Step response. The 20 mV step gives vout 20 mV times the 4th-order Butterworth step response
** y(t). Its slower-decaying pole pair sits at -0.3827 +- j0.9239 times w0, so the swing falls
** by exp(-0.3827*w0*1.4 us) from one window of the judgement to the next: 0.067 at 0.8 MHz, 0.034
** at 1 MHz, 2e-4 at 2.5 MHz and less above. The late swing of vout at 0.8 MHz, from the
** analytic y(t) (numpy, residues of the four poles), is 0.538 mV against 1 mV, and the ratio
** 0.047 against 0.5 (the pp swing over a window of two to three periods, not the envelope, hence
** below 0.067). Every case from 0.8 to 15 MHz decays.
.subckt wave_lp4 vin vout vcm iref vdd vss
.param r_ohm=1k
.param w0={6.283185307179586*fc_hz}
Rs vin l1_a {r_ohm}
L1 l1_a s1 {0.7654*r_ohm/w0}
Vs1 s1 n1 0
C1 n1 vss {1.8485/(w0*r_ohm)}
Vs2 n1 s2 0
L2 s2 vl {1.8485*r_ohm/w0}
C2 vl vss {0.7654/(w0*r_ohm)}
RL vl vcm {r_ohm}
Eout vo vss vl vcm 2
Vout vout vo {vdd/2}
Riref iref vss 10k
Bl1 l1_b2 vss V = v(n1) + {r_ohm}*i(Vs1)
Bc1 c1_b2 vss V = v(n1) + {r_ohm}*i(Vs2)
Bl2 l2_b2 vss V = v(vl) + {r_ohm}*i(Vs2)
.ends
