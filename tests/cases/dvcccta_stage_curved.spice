** tests/cases/dvcccta_stage_curved.spice -- behavioural DVCCCTA subtractor with a 12 mV offset
** and a tanh transfer on each Y path. A test input of the stage bench (tests/stage.test); never
** part of a signed-off cell. Pins as the transistor cell (netlist/dvcccta.spice).
**
** Planted values, as tests/cases/dvcccta_stage.spice except:
**   Y: i1 = g*vy*tanh((y1 - vcm)/vy) into z and i2 = g*vy*tanh((y2 - vcm)/vy) out of z,
**   g = 1 mS, vy = 60 mV (By1, By2), each behind the pole f2 = 5 GHz. The small-signal gain of
**   a Y path at the level u is g*sech^2(u/vy).
**   Ios = -12 uA into z, so z sits 12 mV below vcm with both y inputs at vcm.
** The tests change Ios and add leaks on the y gates by text.
**
** Expected figures of benches/stage.sp (hand calculation):
**   The stage's inputs sit at vcm, so k1 = k2 = k = 1 and vos_mv = 1000*Ios/go = -12.
**   No Y path is driven off vcm in the drift runs either, so k_drift_pct = 0. C = 200 fF on
**   every ring node and f2 = 5 GHz as in the linear case, so peak_db = 0.
**   The ring: A's inputs sit at vcm, so za = vcm - 12 mV and k1_ring = 1. B's y2 sits at za,
**   u = -12 mV, u/vy = -0.2, tanh(0.2) = 0.197375, so
**     k2_ring = sech^2(0.2) = 1 - 0.197375^2 = 0.961043
**     ring_dc = -k1_ring*k2_ring = -0.961043
**   which is 3.9 % off -k1*k2 = -1.
**   T = -k1_ring*k2_ring*H^2 with H of the linear case (tau = 0.2 ns), so
**     loop_margin_db = 20*log10(2*pi*f2*tau/(k1_ring*k2_ring))
**                    = 20*log10(6.283185/0.961043) = 15.9636 + 0.3451 = 16.3087
**     f180_mhz = sqrt(f2/(2*pi*tau))/1e6 = 1994.7
**   zb = vcm + (Ios - i2(-12 mV))/go = vcm + (-12 + 11.8425) uA/1 mS = vcm - 0.157 mV. Only the
**   y1 gates of xr and a load gate sit there, and their outputs go to vcm, so zb's level moves
**   no figure.
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
.param f2=5e9 vy=60m
* bias and supply
Rib1 ib1 vss {1/15u}
Rib2 ib2 vss 1k
Rdd vdd vss 3.3k
* y gates
Cy1 y1 vss 10f
Cy2 y2 vss 10f
* Y currents into z, tanh of the input, each behind the pole f2
By1 vss ny1 I = {1m*vy}*tanh(v(y1, vcm)/{vy})
Ry1 ny1 vss 1k
Cp1 ny1 vss {1/(6.283185307179586*1k*f2)}
Gz1 vss z ny1 vss 1m
By2 vss ny2 I = {1m*vy}*tanh(v(y2, vcm)/{vy})
Ry2 ny2 vss 1k
Cp2 ny2 vss {1/(6.283185307179586*1k*f2)}
Gz2 z vss ny2 vss 1m
* the Z node
Cz z vss 130f
Ios vss z -12u
* O current out of o behind the pole f2, its gain set by v(ib1)
Gp vss no z vcm 1m
Rp no vss 1k
Cpo no vss {1/(6.283185307179586*1k*f2)}
Go o vss POLY(2) no vss ib1 vss 0 1m 0 0 0 0 0 0 0
.ends
