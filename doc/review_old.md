# The plan's design review: what shows each finding handled

One row per finding of the plan's design review (DR-1 to DR-11). "Shown by" names a test or a
run that exists in this repository today; where none exists yet, the row of `signoff/pending`
that keeps the finding open is named instead. The second review's cases are in
`doc/design_review.rst`.

| id | finding (short) | state | shown by |
|---|---|---|---|
| DR-1 | "every pole ≥ 10·fc" is not enough; size to an excess-phase budget | partly: the ports bench prints the three port poles and the phases at 5 MHz (`ph_vx_deg`, `ph_xz_deg`, `ph_zo_deg`); the budget itself belongs to sizing and prediction | `benches/ports.sp` on the extracted cell at every corner (`signoff run signoff/dvcccta.toml`); behavioural check in `tests/ports.test`; open: `odeladder:size`, `odeladder:predict` |
| DR-2 | gm·Rx drifts over the tuning range | handled in the circuit: Rx is the inverse of the X pair's transconductance and gm is the O pair's, the same unit devices at the same current density, so gm·Rx = 1 is a unit count (tail_units on each pair, the ib2 diode 8 units against the ib1 diode's one); k over the 13 tune points is not measured yet | `tcl/odeladder/dvcccta.tcl` (device table); `gm_rx` row of `signoff/dvcccta.toml` at tt; open: `odeladder:size` (k over iref) |
| DR-3 | k = αβ/(γ·gm·Rx) left uncorrected | open: the ports bench prints alpha, beta1, beta2, k and gm_rx; the trim to k = 1 within 0.5 % is build step 5 | `benches/ports.sp`; open: `odeladder:dvcccta:k_trim` |
| DR-4 | AC benches cannot see an unstable filter | not built: no filter bench yet | open: `odeladder:wave_lp4:bench_ac`, `odeladder:predict`, `odeladder:fault:ib2_halved` |
| DR-5 | guard-ring rule passes a deleted ring in an array | not built | open: `odeladder:wave_lp4:guard_ring_rule`, `odeladder:fault:guard_ring_deleted` |
| DR-6 | translinear loop cannot be biased (body effect) | handled by another X stage: the cell has no translinear loop; X − vcm = Y1 − Y2 is forced by two equal NMOS pairs in feedback, so no device stacks a gate-source drop from vcm to vdd and only one pair and its tail stand between vcm and vss, bulks on the rails; at least 148 mV of saturation margin over the cell's 64:1 bias range at ss_cold, ss_hot, ff_cold and tt | `tests/headroom.test` (both ends of the range at ss_cold, ss_hot, ff_cold); `bin/odeladder headroom` table in `docs/dvcccta.md`; the report over the tune points: open, `odeladder:size` |
| DR-7 | the network multiplies stage distortion | open and missed: each stage's gain is the ratio of two equal transconductors, whose curvature cancels only in the current that does not charge Cd; the first cut has no linearised transconductor (one Krummenacher–Joly attempt did not reach 0.05 %), and its mirror offset adds HD2 | `docs/dvcccta.md` (section Offset and linearity, by-hand transients); open: `odeladder:dvcccta:linearity` |
| DR-8 | noise budget missing | partly: nominal gm ≈ 1.05 mS at tt (0.79 to 1.36 mS over the corners; input pairs 120 µm wide); the noise allocation is not measured | `gm_gamma_us` of the ports bench; open: `odeladder:dvcccta:noise` |
| DR-9 | headroom guidance used wrong thresholds | handled for the cell at its bias range: operating points at ss −40 °C 3.0 V, ss 125 °C 3.0 V, ff −40 °C 3.6 V and tt with 200 mV differential, IB1 from nominal/16 to nominal·4 | `tests/headroom.test`; `bin/odeladder headroom` table in `docs/dvcccta.md`; the report over the tune points: open, `odeladder:size` |
| DR-10 | CI time and issue size | partly: CI timed per stage, pinned to 2 cores, for build step 1 | `docs/ci-budget.md`; open: `odeladder:wave_lp4:ci_budget_full` |
| DR-11 | summer wiring unstated | not built: the filter schematic is build step 7 | open: `odeladder:wave_lp4:schematic` |
