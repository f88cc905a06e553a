** tests/cases/dvcccta_stage.spice -- behavioural DVCCCTA subtractor with a planted response.
** A test input of the stage bench (tests/stage.test); never part of a signed-off cell.
** Controlled sources only, pins as the transistor cell (netlist/dvcccta.spice).
**
** Planted values:
**   Y: g1 = 1 mS from y1 - vcm into z, g2 = 1 mS from y2 - vcm out of z (Gy1, Gy2).
**   O: go = 1 mS of z - vcm taken out of o through one pole f2 = 5 GHz (Gp, Rp, Cp, Go).
**   Cz = 130 fF at z; each y gate 10 fF to vss (Cy1, Cy2); Ios = 0.75 uA into z.
**   ib1 senses its current on 1/15u ohm, so v(ib1) = ibscale volts. Go's POLY(2) gives
**   go(s) = go + c1*s + c2*s^2 at v(ib1) = s; c1 = c2 = 0 here, the drift tests set them.
** The tests change f2 (5e9), the 1m of Gy1, Gy2 and Go, c1 and c2 of Go, and Ios by text.
**
** Expected figures of benches/stage.sp (hand calculation):
**   In the filter o and z are joined, so at z
**     g1*v1 - g2*v2 = go*vz/(1 + s/p2) + s*C*vz
**   where C is Cz, the bench's Cw = 50 fF and the two y gates the node carries:
**   C = 130 + 50 + 2*10 = 200 fF, tau = C/go = 0.2 ns. Hence
**     H1 = (g1/go)*H, H2 = -(g2/go)*H, H = 1/(1 + s*tau*(1 + s/p2))
**   k1 = g1/go = 1, k2 = g2/go = 1, k = 1.
**   H is second order with w0 = sqrt(p2/tau) and Q = 1/sqrt(p2*tau) = sqrt(go/(C*p2));
**   for Q > 0.707 it peaks Mp = Q/sqrt(1 - 1/(4*Q^2)). At f2 = 5 GHz, Q = 0.399: no peak,
**   peak_db = 0.
**   Ring: za and zb carry the same 200 fF, so T = -k1*k2*H^2. Its phase has turned 180
**   degrees where H has turned 90, at w0, where |H| = Q. Hence
**     loop_margin_db = -20*log10(k1*k2*Q^2) = 20*log10(2*pi*f2*tau/(k1*k2)) = 15.96
**     f180_mhz = sqrt(p2/tau)/(2*pi) = sqrt(f2/(2*pi*tau)) = 1994.7
**   ring_dc = -k1*k2 = -1.
**   vos_mv = 1000*Ios/go = 0.75.
**   Drift: k(s) = g/go(s), so k_drift_pct = 0 with c1 = c2 = 0.
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
.param f2=5e9
* bias and supply
Rib1 ib1 vss {1/15u}
Rib2 ib2 vss 1k
Rdd vdd vss 3.3k
* y gates
Cy1 y1 vss 10f
Cy2 y2 vss 10f
* Y currents into z, each behind the pole f2
Gy1 vss ny1 y1 vcm 1m
Ry1 ny1 vss 1k
Cp1 ny1 vss {1/(6.283185307179586*1k*f2)}
Gz1 vss z ny1 vss 1m
Gy2 vss ny2 y2 vcm 1m
Ry2 ny2 vss 1k
Cp2 ny2 vss {1/(6.283185307179586*1k*f2)}
Gz2 z vss ny2 vss 1m
* the Z node
Cz z vss 130f
Ios vss z 0.75u
* O current out of o behind the pole f2, its gain set by v(ib1)
Gp vss no z vcm 1m
Rp no vss 1k
Cpo no vss {1/(6.283185307179586*1k*f2)}
Go o vss POLY(2) no vss ib1 vss 0 1m 0 0 0 0 0 0 0
.ends
