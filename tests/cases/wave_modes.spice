** tests/cases/wave_modes.spice -- cells that add a mode to the behavioural wave_lp4.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
** Included after tests/cases/wave_behavioural.spice. The test puts one of these cells in the
** place of a dvcccta line of the emitted block. The run's header sets the parameters named below.
**
** dvcccta_peaky, for the two cells of a delay-free ring (xl1_b2 and xc1_b1). A second-order
** subtractor, z - vcm = H(s)*(y1 - y2) with H = 1/(1 + s/(Q*w0) + s^2/w0^2), w0 = 2*pi*ring_hz.
** At w0 each cell turns the phase by -90 degrees with a gain of Q, so the ring of two
** (one inverting input) has a loop gain of +Q^2 there and oscillates when Q > 1. The damping is
** 1/ring_q0 at large swing and 1/ring_q at small swing, through a negative term
** g*ring_lim*tanh(w/ring_lim) on the internal node w, g = 1/ring_q0 - 1/ring_q. The swing grows
** until the describing function of the tanh brings Q back to 1, which puts the amplitude of w (and
** of z, since |z| = |w| at w0) near ring_lim. At 5 MHz the cell's gain is 1 within 0.2 % and its
** phase -2 degrees, so the filter itself is as before.
**   ring_hz 140 MHz, ring_q 1.10, ring_q0 0.7, ring_lim 0.35 mV: about 1 mV pp on l1_b2
**   ring_q 1.02: the same ring just past marginal (loop gain +0.17 dB), which a coarse time step
**   can damp to nothing
**
** dvcccta_mode, in the place of one cell: the behavioural cell plus a current gm*(p - vcm) into
** its z, which adds the mode p to that node. p and q obey the normal form of a growing pair,
**   dp/dt = sigma*p - omega*q - beta*p*(p^2 + q^2) + b*(y1 - y2)
**   dq/dt = omega*p + sigma*q - beta*q*(p^2 + q^2)
** with poles at sigma +- j*omega = 2*pi*(mode_grow_hz +- j*mode_hz) at small swing, a limit cycle
** of amplitude sqrt(sigma/beta) = mode_amp, and a kick b = mode_kick from the cell's input step.
**   mode_hz 3 MHz, mode_grow_hz 0.16 MHz, mode_amp 46.35 mV (92.7 mV pp), mode_kick 2e5/s:
**   the mode reads about 0.45 mV pp from 350 to 500 ns on xc2_b2's z (vout), as the growing mode
**   that the old guard passed, and grows by e^(sigma*1.4 us) = 4.1 from one window to the next.
.subckt dvcccta_peaky y1 y2 vcm x z o ib1 ib2 vdd vss
.param w0={6.283185307179586*ring_hz} g_neg={1/ring_q0 - 1/ring_q}
Rib1 ib1 vss 10k
Rib2 ib2 vss 10k
Rdd vdd vss 33k
Cz z vcm 1p
Bz vss z I = {w0*1e-12}*v(w,vcm)
Cw w vcm 1p
Bw vss w I = {w0*1e-12}*(v(y1,y2) - v(z,vcm) - v(w,vcm)/{ring_q0}
+ + {g_neg*ring_lim}*tanh(v(w,vcm)/{ring_lim}))
.ends

.subckt dvcccta_mode y1 y2 vcm x z o ib1 ib2 vdd vss
.param sigma={6.283185307179586*mode_grow_hz} omega={6.283185307179586*mode_hz} beta={sigma/(mode_amp*mode_amp)}
Xcell y1 y2 vcm x z o ib1 ib2 vdd vss dvcccta
Bmode vss z I = {gm_rx*gm_gamma_us*1e-6}*v(p,vcm)
Cp p vcm 1p
Bp vss p I = 1e-12*({sigma}*v(p,vcm) - {omega}*v(q,vcm)
+ - {beta}*v(p,vcm)*(v(p,vcm)*v(p,vcm) + v(q,vcm)*v(q,vcm)) + {mode_kick}*v(y1,y2))
Cq q vcm 1p
Bq vss q I = 1e-12*({omega}*v(p,vcm) + {sigma}*v(q,vcm)
+ - {beta}*v(q,vcm)*(v(p,vcm)*v(p,vcm) + v(q,vcm)*v(q,vcm)))
.ends
