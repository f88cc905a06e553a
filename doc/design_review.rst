Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each checked against the design as it
stands at build step 1 (the first cut of ``dvcccta``). The table of the first review's findings
is ``docs/review.md``; this page keeps the second review's cases that held for the plan.

1. vcm carries every cell's X signal current
--------------------------------------------

*Held.* With X tied to vcm, every cell returns its X current, Ix = (V1 - V2)/Rx, into the vcm
line; in the first ladder element those currents sum to about (2 A1 - X)/Rx, roughly 1.9 vin/Rx
at four times the cut-off. A few ohms in series with vcm (source or line) then move the
reference of every Z node by about 1 % of vin, which puts a feed-through of about -40 dB on
vout, while the attenuation row asks for 40 dB and the ideal filter gives 48 dB. Ideal vcm
sources and capacitance-only extraction hide it.

*Rule (for the filter benches, not built yet):* the datasheet states a maximum vcm source
resistance; every filter bench puts that resistance plus the computed resistance of the on-chip
vcm line in series with the vcm pin, and the line is sized so that the rows still pass.
Pending row ``odeladder:wave_lp4:vcm_source``.

2. The translinear loop does not fit 3.0 V at ss_cold
-----------------------------------------------------

*Held for the plan's loop.* A pfet gate-source drop plus an IB1 sink between vcm and vss leaves
about 0.12 V at ss, -40 degC, 3.0 V once the threshold (1.18 V), the signal and the 0.1 V margin
are taken off.

*Fixed in the cell:* the first cut has no translinear loop. X - vcm = Y1 - Y2 is forced by two
equal NMOS pairs in feedback (the X pair's gate is X), so nothing stacks a gate-source drop from
vcm to vdd, and between vcm and vss there is one input device and its tail, bulks on the rails.
Operating points with 200 mV differential at both ends of the cell's 64:1 bias range
(IB1 = 0.94 uA and 60 uA, nominal 15 uA) at ss -40 degC 3.0 V, ss 125 degC 3.0 V, ff -40 degC
3.6 V and tt keep every device saturated with at least 148 mV of margin; at eight times the
nominal bias the margin is lost at ss (``bin/odeladder headroom``, table in ``doc/dvcccta.md``,
section Headroom). ``tests/headroom.test`` keeps the case: it holds both ends of the range at
ss_cold, ss_hot and ff_cold to 100 mV. The
price is linearity: the input pairs work near 0.1 V of overdrive, and the per-stage HD3 target
is missed (pending row ``odeladder:dvcccta:linearity``). The headroom report over the 13 tune
points belongs to the sizing engine (pending row ``odeladder:size``).

3. The dvcccta cell had no vcm pin
----------------------------------

*Held.* With pins y1 y2 x z o ib1 ib2 vdd vss, the X stage and the transconductor have no
reference but X itself, so Y to X has no defined voltage when X is released (beta and the
pole_vx row cannot be measured as defined), or each cell makes its own mid-supply voltage.

*Fixed:* ``dvcccta`` has a gate-only ``vcm`` pin, separate from ``x``, in the device table, the
schematic, the symbol, the layout and the ports bench: pins ``y1 y2 vcm x z o ib1 ib2 vdd vss``.
The X pair compares X with vcm; the O pair compares Z with vcm.
