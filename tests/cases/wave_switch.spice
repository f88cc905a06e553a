** tests/cases/wave_switch.spice -- a fully-on nfet_g5v0d10v5 across the output.
** A test input of the noise bench (tests/signal_benches.test); never part of a signed-off cell.
** With its gate on vdd and no voltage across it, the kit's model gives the switch a negative
** thermal noise, which ngspice reports as a density of nan above about 0.6 MHz. The bench must
** void its noise, not read it low. The output still decays, so the judgement passes.
.subckt wave_lp4 vin vout vcm iref vdd vss
Rn vin l1_b2 10k
Xsw l1_b2 vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1
Vring l1_b2 vout 0
Vring2 c1_b2 vout 0
Vring3 l2_b2 vout 0
Cn vout vss 8p
Riref iref vss 10k
.ends
