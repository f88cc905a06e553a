** tests/cases/wave_passive.spice -- passive LC ladder in the place of wave_lp4.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
**
** The Butterworth prototype of designs/wave_lp4.tcl (0.7654, 1.8485, 1.8485, 0.7654) between
** equal terminations R = 1 kohm, scaled to fc_hz (5 MHz): L1 = 24.36 uH, C1 = 58.84 pF,
** L2 = 58.84 uH, C2 = 24.36 pF. The bench loads vout with Cl = 2 pF to ground, so C2 is drawn
** 2 pF short and Cl makes up the rest. Without that, atten_4fc_db reads 48.78 instead of 48.16.
** l1_b2, between L1 and C1, is the net the benches' settle guard probes. Riref gives iref a DC
** path (0.15 V at 15 uA).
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
** Settle guard. The 20 mV step gives vout a 10 mV step, shaped by the 4th-order Butterworth
** step response y(t), so vout swings 10 mV times the spread of y over the window 330 ns to
** 480 ns after the step. l1_b2 follows (1 + 1.8485 s + 1.4148 s^2) y(t) at w0 = 1.
**   fc_hz   window in 1/w0   settle_vout_mv   settle_ring_mv   decays
**   5 MHz   10.4 .. 15.1     0.19             0.25             1
**   1.5 MHz 3.1 .. 4.5       4.12             1.67             0 (the main rise)
**   0.5 MHz 1.04 .. 1.51     0.66             3.00             0 (l1_b2 alone)
.subckt wave_lp4 vin vout vcm iref vdd vss
.param fc_hz=5e6 r_ohm=1k
.param w0={6.283185307179586*fc_hz}
Rs vin l1_a {r_ohm}
L1 l1_a l1_b2 {0.7654*r_ohm/w0}
C1 l1_b2 vss {1.8485/(w0*r_ohm)}
L2 l1_b2 vout {1.8485*r_ohm/w0}
C2 vout vss {0.7654/(w0*r_ohm) - 2e-12}
RL vout vcm {r_ohm}
Riref iref vss 10k
.ends
