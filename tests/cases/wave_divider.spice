** tests/cases/wave_divider.spice -- a resistive divider from vin and vdd in the place of wave_lp4.
** A test input of the psrr bench (tests/signal_benches.test); never part of a signed-off cell.
** The run's header sets ra_ohm (from vin) and rb_ohm (from vdd).
**
** Both reach vout, so the signal gain is rb/(ra + rb), the supply gain ra/(ra + rb) and the
** rejection 20*log10(rb/ra), whatever loads vout (Cl adds -0.0006 dB to both gains at 1 MHz).
**   ra_ohm   rb_ohm     gain_1m_db   vdd_gain_1m_db   psrr_1m_db
**   1k       31.5864k   -0.2714      -30.2614         29.99   (just past the 30 dB row)
**   1k       31.6592k   -0.2708      -30.2808         30.01   (just inside)
.subckt wave_lp4 vin vout vcm iref vdd vss
Ra vin l1_b2 {ra_ohm}
Rb vdd l1_b2 {rb_ohm}
Vring l1_b2 vout 0
Vring2 c1_b2 vout 0
Vring3 l2_b2 vout 0
Riref iref vss 10k
.ends
