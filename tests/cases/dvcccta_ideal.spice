** tests/cases/dvcccta_ideal.spice -- behavioural DVCCCTA with planted port values.
** A test input of the ports bench (tests/ports.test); never part of a signed-off cell.
** Controlled sources only, pins as the transistor cell (netlist/dvcccta.spice).
**
** Planted values:
**   Rx = 1 kohm; beta1 = 0.97, beta2 = 0.95, each transfer with one pole at 200 MHz;
**   alpha = 0.9 with one pole at 300 MHz; gamma*gm = 1.1 mS with one pole at 400 MHz;
**   Cz = 80 fF at z; 3.3 kohm from vdd to vss (1000 uA at 3.3 V); 1 kohm on ib1 and ib2.
** Each pole is 1 kohm || C with C = 1/(2*pi*1 kohm*fp); the tests change the fp in these
** lines (200e6, 300e6, 400e6) and the values 0.97m, 0.95m, 0.9m, 1.1m and 1k by text.
**
** Expected figures of benches/ports.sp (hand calculation, at 1 kHz unless named):
**   run C, x = vcm + vac, y at vcm: nb1 = nb2 = 0, so Ix (out of x) = -vac/Rx
**     rx_ohm = -vac/Re(Ix) = 1000
**   run A, AC on y1: Ix = beta1*vy1/(Rx*(1 + s/w_vx))
**     beta1 = |Ix/vy1|*rx = 0.97 (the pole moves |Ix| by 1.3e-11 at 1 kHz)
**     fp_vx_mhz: the half-power point of 1/(1 + s/w) is w: 200
**     ph_vx_deg = -atan(5/200) = -1.4321 deg
**     alpha (z held at vcm, so Cz carries no current) = 0.9, fp_xz_mhz = 300,
**     ph_xz_deg = -atan(5/300) = -0.9548 deg
**     k: on the Z node Iz = Io, alpha*beta1*vy1/Rx = gm_gamma*vz (130 fF against 1.1 mS
**     is 7e-7 at 1 kHz), so k = alpha*beta1/(gm_gamma*Rx) = 0.9*0.97/1.1 = 0.79364
**   run B, AC on y2: Ix = -beta2*vy2/(Rx*(1 + s/w_vx)), beta2 = 0.95
**   run D, AC on z of the second cell: Io = 1.1 mS*vz/(1 + s/w_zo)
**     gm_gamma_us = 1100, fp_zo_mhz = 400, ph_zo_deg = -atan(5/400) = -0.7162 deg
**   gm_rx = 1.1e-3 S*1000 ohm = 1.1
**   idd_ua = 3.3 V/3.3 kohm = 1000 (the bias currents come from the bench's other supply)
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
* bias and supply: paths for the bench's sources, and a known supply current
Rib1 ib1 vss 1k
Rib2 ib2 vss 1k
Rdd vdd vss 3.3k
* X stage: v(nb1) = beta1*(y1 - vcm), v(nb2) = beta2*(y2 - vcm), each behind its own pole
Gb1 vss nb1 y1 vcm 0.97m
Rb1 nb1 vss 1k
Cb1 nb1 vss {1/(6.283185307179586*1k*200e6)}
Gb2 vss nb2 y2 vcm 0.95m
Rb2 nb2 vss 1k
Cb2 nb2 vss {1/(6.283185307179586*1k*200e6)}
* X port: vcm + v(nb1) - v(nb2) behind Rx; Vix senses Ix (out of x)
Ex xi vss POLY(3) vcm vss nb1 vss nb2 vss 0 1 1 -1
Vix xi xs 0
Rx xs x 1k
* Z port: Iz (out of z) = alpha*Ix behind its pole; Cz at z
Fa vss na Vix 1
Ra na vss 1k
Ca na vss {1/(6.283185307179586*1k*300e6)}
Gz vss z na vss 0.9m
Cz z vss 80f
* O port: Io (into o) = gamma*gm*(z - vcm) behind its pole
Gg vss ng z vcm 1m
Rg ng vss 1k
Cg ng vss {1/(6.283185307179586*1k*400e6)}
Go o vss ng vss 1.1m
.ends
