** tests/cases/wave_rc.spice -- an RC low-pass in the place of wave_lp4.
** A test input of the noise bench (tests/signal_benches.test); never part of a signed-off cell.
** The run's header sets r_ohm and c_f; the bench's Cl (2 pF) adds to c_f at vout.
**
** The resistor's noise 4kTR, shaped by the pole at fc = 1/(2 pi R C), C = c_f + 2 pF,
** integrates from f1 to f2 to
**   vn^2 = (kT/C) * (2/pi) * (atan(f2/fc) - atan(f1/fc))
** At 27 C with r_ohm = 10 k and c_f = 8 pF (C = 10 pF): fc = 1.5915 MHz, kT/C = (20.357 uV)^2,
** the band 10 kHz to 10 MHz keeps 0.89552 of it, so vn_uvrms = 19.264. The density at 1 MHz
** is sqrt(4kTR / (1 + (1 MHz/fc)^2)) = 10.902 nV/rtHz.
.subckt wave_lp4 vin vout vcm iref vdd vss
Rn vin l1_b2 {r_ohm}
Vring l1_b2 vout 0
Vring2 c1_b2 vout 0
Vring3 l2_b2 vout 0
Cn vout vss {c_f}
Riref iref vss 10k
.ends
