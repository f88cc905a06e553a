** tests/cases/wave_behavioural.spice -- behavioural cells under the emitted wave_lp4.
** A test input of the wave benches (tests/wave_benches.test); never part of a signed-off cell.
** Included after the .subckt wave_lp4 block of the emitted netlist, in place of its transistor
** cells. The run's header must set three parameters:
**   gm_gamma_us  gamma*gm the capacitors were sized at (sizes/wave_lp4.tcl), uS
**   gm_rx        gm*Rx of every cell (1 as sized; 0.71 plants the unstable network)
**   mim_unit_ff  capacitance of one cap_mim_m3_1 unit (sizes/mim_unit.tcl), fF
**
** dvcccta: Ix = (y1 - y2 - (x - vcm))/Rx out of x, Iz = alpha*Ix out of z with alpha = 1, and
** Io = gamma*gm*(z - vcm) into o. Rx stays at 1/gm_gamma_us, the value the sizing assumed, and
** gm_rx scales the O port, as halving IB2 does in the transistor cell (gm_rx = 0.71, so
** k = alpha/(gm*Rx) = 1.41). With o on z and x on vcm a cell gives
**   z - vcm = k*(y1 - y2)/(1 + s*Cd/gm)
** which at k = 1 is the wave equivalent of tcl/odeladder/caps.tcl with tau = N*unit/gm.
** Both ports saturate on a tanh, the X port over 0.25 V of input and the O port over 0.6 V of
** z, so an unstable network oscillates at a bounded swing instead of running off. The O port's
** limit (0.6*gm) must stay above the Z port's (0.25/Rx), which holds for gm_rx above 0.42.
** The tanh is linear at the operating point, so the AC is that of the ideal network.
**
** Hand figures at gm_rx = 1, ac bench:
**   gain_db       0, since vout is B2 of C2, twice the ladder's load voltage
**   fc_mhz        5.00 within max|e| + 0.2 %, where e = N*unit/(gm*tau) - 1 of each capacitor
**                 (within 0.5/N when N is rounded). Scaling an element by 1 + e moves fc by
**                 -0.5*e for C1 and L2 and by about 0 for L1 and C2. The 0.2 % covers the
**                 prototype's digits (-0.04 %), the pole of Cl (-0.09 %) and the sweep.
**   atten_4fc_db  48.16 + 0.24 = 48.40. The O port of xc2_b2 drives Cl (2 pF) from 1/gm
**                 (947 ohm), a pole at gm/(2*pi*Cl) = 84 MHz, 0.24 dB down at 20 MHz.
**   peak_db       0
**   settle_vout_mv  0.39, twice the passive ladder's 0.19
** op bench: idd_ma = 16*3.3 V/33 kohm + 15 uA (iref, through Riref) = 1.615, vos_mv = 0
** (every wave is zero with vin at vcms).
**
** Hand figures at gm_rx = 0.71, from the cells' nodal equations (gm 1053 uS, unit 206.045 fF,
** counts 62, 150, 150, 62; other sizes move them by about a percent):
**   natural frequencies (2.20 +- j2.97) MHz and (3.82 +- j6.05) MHz, both in the right
**   half-plane, so the step grows until the ports saturate: decays = 0 (vout swings some
**   hundreds of mV), fc_mhz = 0, atten_4fc_db = 0, and the op bench is void.
**   The AC alone still reads a filter: gain_db 6.49, fc_mhz 4.59, atten_4fc_db 45.7,
**   peak_db 0.76. At k = 1 the figures do not depend on the 2 ohm of the vcm line, but at
**   k = 1.41 they do. With an ideal vcm the same network reads 6.58 dB, 4.55 MHz, 43.8 dB
**   and 0.68 dB.
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
.param rx_ohm={1e6/gm_gamma_us} gm_s={gm_rx*gm_gamma_us*1e-6} alpha=1
.param x_lin_v=0.25 o_lin_v=0.6
* bias and supply
Rib1 ib1 vss 10k
Rib2 ib2 vss 10k
Rdd vdd vss 33k
* X and Z ports
Bx vss x I = {x_lin_v/rx_ohm}*tanh((v(y1,y2) - v(x,vcm))/{x_lin_v})
Bz vss z I = {alpha*x_lin_v/rx_ohm}*tanh((v(y1,y2) - v(x,vcm))/{x_lin_v})
* O port
Bo o vss I = {gm_s*o_lin_v}*tanh(v(z,vcm)/{o_lin_v})
.ends

.subckt bias_tree iref ib1_1 ib1_2 ib1_3 ib1_4 ib1_5 ib1_6 ib1_7 ib1_8 ib1_9 ib1_10 ib1_11
+ ib1_12 ib1_13 ib1_14 ib1_15 ib1_16 ib2_1 ib2_2 ib2_3 ib2_4 ib2_5 ib2_6 ib2_7 ib2_8 ib2_9
+ ib2_10 ib2_11 ib2_12 ib2_13 ib2_14 ib2_15 ib2_16 vdd vss
* the cells hold every ib net to vss
Riref iref vss 10k
.ends

* one unit; the instance's m gives the count
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 W=10 L=10
C0 c0 c1 {mim_unit_ff*1e-15}
.ends
