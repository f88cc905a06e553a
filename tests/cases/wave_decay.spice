** tests/cases/wave_decay.spice -- damped sines in the place of wave_lp4, for the decay judgement.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
** The run's header sets, for each probe P of vout, l1_b2, c1_b2 and l2_b2, amp_P (V) and ratio_P.
**
** Each probe is vcm plus a sine of amp_P from 0.6 us on, damped by theta_P = -ln(ratio_P)/W,
** with W = 1.4 us the judgement's window. Its frequency is 2/W (1.4286 MHz), so the late window
** holds exactly the early window's signal times ratio_P, and the ratio of the two swings is
** ratio_P whatever the amplitude. The swings, from the extrema of the damped sine over each window
** (numpy, 2e6 points a window), are amp_P times c:
**   ratio_P   c, early window   c, late window
**   0.49      1.68268           0.824515
**   0.51      1.69857           0.866268
**   0.3       1.50384           0.451151
**   1         2                 2
** Amplitudes of the test cases (late swing = amp_P * c, late window):
**   ratio 0.49, amp 0.60642 mV   late 0.500 mV   decays (ratio just inside 0.5)
**   ratio 0.51, amp 0.57719 mV   late 0.500 mV   does not decay (ratio just past)
**   ratio 0.3,  amp 2.19439 mV   late 0.990 mV   decays (just inside 1 mV)
**   ratio 0.3,  amp 2.23872 mV   late 1.010 mV   does not decay (just past 1 mV)
**   ratio 1,    amp 4.95 uV      late 9.90 uV    decays (just inside the 10 uV floor)
**   ratio 1,    amp 5.05 uV      late 10.10 uV   does not decay (just past the floor)
** A probe of zero amplitude swings 0 in both windows and decays on the floor, with no ratio
** printed. The bench's 1 ns steps read a peak of the 1.43 MHz sine within 1e-5 of its value.
.subckt wave_lp4 vin vout vcm iref vdd vss
.param window_s=1.4e-6 freq_hz={2/window_s}
Vout vout vcm sin(0 {amp_vout} {freq_hz} 0.6u {-ln(ratio_vout)/window_s})
Vl1 l1_b2 vcm sin(0 {amp_l1_b2} {freq_hz} 0.6u {-ln(ratio_l1_b2)/window_s})
Vc1 c1_b2 vcm sin(0 {amp_c1_b2} {freq_hz} 0.6u {-ln(ratio_c1_b2)/window_s})
Vl2 l2_b2 vcm sin(0 {amp_l2_b2} {freq_hz} 0.6u {-ln(ratio_l2_b2)/window_s})
Rin vin vcm 10k
Riref iref vss 10k
.ends
