# dvcccta: the first cut

    dvcccta (y1 y2 vcm x z o ib1 ib2 vdd vss)

Hand-sized first cut. `sizes/dvcccta.tcl` holds the sizes and
`tcl/odeladder/dvcccta.tcl` the device table that the schematic and the layout generators both
read. Devices: `sky130_fd_pr__nfet_g5v0d10v5` and `pfet_g5v0d10v5` only; NMOS bulks on vss,
PMOS bulks on vdd.

## Pins

| pin | kind | meaning |
|---|---|---|
| y1, y2 | gate | inputs; X − vcm = β1·(y1 − vcm) − β2·(y2 − vcm) |
| vcm | gate | the reference of the X stage and of the transconductor (second review, case 3) |
| x | current | Ix out of x = (β1·vy1 − β2·vy2 − (x − vcm)) / Rx; tied to vcm in the filter |
| z | current | Iz out of z = α·Ix |
| o | current | Io into o = γ·gm·(z − vcm); tied back to z in the filter |
| ib1, ib2 | current in | IB1 and IB2 = 8·IB1 sunk by the cell (nominal 15 µA and 120 µA) |
| vdd, vss | supply | 3.3 V nominal, ground |

## Circuit and why gm·Rx = 1 is a unit count

| stage | devices | does |
|---|---|---|
| bias | mb1 (1 unit, diode on ib1); mt1, mt2 (tail_units each, gate ib1); mb2 (8 units, diode on ib2); mt3 (tail_units, gate ib2) | three equal tails: IB1·tail_units = (8·IB1/8)·tail_units |
| X stage | Y pair my1/my2 (y1, y2) on tail mt1; X pair mx1/mx2 (vcm, x) on tail mt2; drains summed crosswise on n1 (my1, mx1) and n2 (my2, mx2) | I(n1) − I(n2) = g·((y1 − y2) − (x − vcm)) |
| X and Z outputs | PMOS diodes mp1 (n1), mp2 (n2); copies mp1x → x, mp1z → z; mp2c → NMOS diode mn3; mn3x ← x, mn3z ← z | Ix = Iz = I(n1) − I(n2) |
| O stage | pair mo1/mo2 (z, vcm) on tail mt3; PMOS diodes mp3 (m1), mp4 (m2); mp4o → o; mp3c → NMOS diode mn4; mn4o ← o | Io (into o) = g·(z − vcm) |

Derivation. Each pair is `pair_units` units of the same NMOS device on a tail of `tail_units`
bias units, so all three pairs run at the same current density and have the same
transconductance g (for any bias, corner and temperature, to the extent the units match). With
x held at vcm the X stage gives Ix = g·(y1 − y2), so 1/Rx = g (the X pair's own
transconductance, seen at x: ∂Ix/∂x = −g). The O stage gives gm = g. Hence
gm·Rx = g/g = 1 with IB2 = 8·IB1, set by unit count (the ib2 diode is 8 units against the ib1
diode's one), not by a square law (finding DR-2). In a stage (O tied to Z), the Z node obeys
g·(y1 − y2) = g·(z − vcm) + s·C·(z − vcm): the stage gain is the ratio of two equal
transconductors, whose curvature cancels at low frequency (it does not cancel in the current that
charges C, so HD3 still has to be measured; pending `odeladder:dvcccta:linearity`).

Nothing stacks a gate-source drop from vcm to vdd; between vcm and vss there is one input device
and its tail, so no source-tied wells are needed (finding DR-6 is answered by another X stage;
the plan allowed "or find another loop that fits").

## Sizes (first cut)

| unit | device | W per finger | L | fingers per unit | used in |
|---|---|---|---|---|---|
| nsig | nfet_g5v0d10v5 | 10 µm | 1 µm | 2 | pairs (6 units a side), NMOS mirrors (4 units) |
| psig | pfet_g5v0d10v5 | 10 µm | 1 µm | 2 | PMOS diodes and copies (4 units) |
| nbias | nfet_g5v0d10v5 | 20 µm | 2 µm | 2 | ib1 diode (1), tails (8 each), ib2 diode (8) |

Nominal IB1 = 15 µA gives tails of about 120 µA, 60 µA in each input device. The bias control
range is IB1 = 3.1 to 72.58 µA (0.2067 to 4.839 times nominal, 23.4 : 1), IB2 = 8·IB1
throughout, placed by the tune map of *wave_lp4*. The first cut keeps its saturation margin only
up to 55.81 µA (section Headroom). The pairs
(120 µm a side) and the 20 µm tail fingers were widened from a first try of 80 µm pairs and
10 µm tail fingers, which lost the margin above twice the nominal bias at ss.

## Figures after extraction (signoff)

The table comes from the `signoff run signoff/dvcccta.toml` of `.ci/run` (signoff 1.6c, run on
2 cores in a clean clone of this commit). The ports bench ran on Magic's extracted netlist
(capacitance only) at every locked corner, nominal bias (IB1 = 15 µA, IB2 = 120 µA), with X and
O at vcm = vdd/2 and Z loaded by three Y gates and 100 fF. DRC (Magic full rules and the kit's
KLayout deck), LVS (25 devices, 10 ports, sizes), extraction (1442 fF of wiring), the rebuilt
views and the ports rows pass. The verdict is SIGNOFF OPEN, because the four stage rows of the
specification have no bench yet (build step 3b). The cell is 19586 µm². beta1, beta2 and alpha
are signed as the port relation defines them, so a Y2 that added instead of subtracting would
read a negative beta2, and ph_vx_deg is the more negative phase of the two Y transfers.

| figure | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| fp_vx_mhz | 186.3 | 154.0 | 211.9 | 220.6 | 187.1 | 185.6 |
| fp_xz_mhz | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 |
| fp_zo_mhz | 202.9 | 165.5 | 236.1 | 242.6 | 201.5 | 204.4 |
| gm_rx | 1.003 | 1.001 | 1.002 | 1.006 | 1.003 | 1.003 |
| rx_ohm | 953 | 1261 | 797 | 739 | 950 | 956 |
| gm_gamma_us | 1053 | 794 | 1257 | 1361 | 1056 | 1049 |
| alpha | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| beta1 | 0.989 | 0.985 | 0.990 | 0.992 | 0.989 | 0.989 |
| beta2 | 0.989 | 0.985 | 0.990 | 0.992 | 0.989 | 0.989 |
| k | 0.977 | 0.968 | 0.977 | 0.983 | 0.979 | 0.976 |
| ph_vx_deg (5 MHz) | −2.01 | −2.44 | −1.74 | −1.69 | −2.01 | −2.00 |
| ph_xz_deg (5 MHz) | −0.034 | −0.038 | −0.031 | −0.030 | −0.034 | −0.033 |
| ph_zo_deg (5 MHz) | −2.03 | −2.49 | −1.75 | −1.69 | −2.03 | −2.02 |
| idd_ua (vdd pin, without IB1 and IB2) | 856 | 853 | 836 | 862 | 855 | 857 |

Read: gm·Rx holds within 0.6 % of 1 at every corner without trimming (the unit count of DR-2);
the transconductance itself moves from 794 µS (ss_hot) to 1361 µS (ff_cold), which the tuning
range must absorb. α is a mirror copy of the same currents as Ix, so the X→Z transfer has no
pole below the sweep's end (10 GHz): the bench prints 10000 MHz, a floor. The stage gain k is
2 to 3 % below 1 at every corner: the finite output resistance at z (Rz, not measured yet) and β
below 1; the trim to k = 1 within 0.5 % is build step 5 (pending `odeladder:dvcccta:k_trim`).

## Wiring resistance

The cell is signed off on a capacitance-only extraction (signoff's default). One trial with
`parasitics = "rc"` on the cell gave a netlist with 45154 resistors and 580 capacitors, and the
ports bench at tt then took 10 min 55 s on one core with `.options klu` (with ngspice's default
solver the six corners had not finished after 14 min). At tt it read k = 0.9691 against 0.9770
with capacitance only, gm_rx = 1.0061, rx_ohm = 959, fp_vx_mhz = 184.5 and fp_zo_mhz = 200.7.
The 0.8 % loss of stage gain is the resistance of the vcm, x and z wiring, which a capacitance-only
extraction cannot see. Six such runs do not fit the CI budget, so the RC sign-off of the cell waits
for a reduced extraction (pending `odeladder:dvcccta:rc_extraction`).

## Stage gain over bias

gm·Rx tracks the bias, but the stage gain k does not, because the output resistance at z falls
as the current rises. The figures below come from the ports bench as signoff ran it at tt on the
extracted cell (`signoff run signoff/dvcccta.toml`, run folder `spec/ports/tt`), rerun with every
IB1 and IB2 source of the deck scaled by the same factor (IB2 = 8·IB1 kept), one ngspice run per
factor with the runner's options.

| IB1 (factor of nominal) | 0.94 µA (1/16) | 3.75 µA (1/4) | 15 µA (1) | 60 µA (4) |
|---|---|---|---|---|
| k | 0.9945 | 0.9881 | 0.9770 | 0.9504 |
| gm_rx | 1.0035 | 1.0020 | 1.0032 | 1.0116 |
| beta1 | 0.987 | 0.989 | 0.989 | 0.983 |
| fp_vx_mhz | 28.5 | 84.9 | 186.3 | 323.3 |
| fp_zo_mhz | 22.4 | 76.0 | 202.9 | 395.5 |

Over the locked stage points (1/4, 1 and 4 times nominal) k moves by 1.1 % and 2.7 % from its
nominal value, against the 1.1 % that the stage_drift row allows, and k stays below the 0.989
floor of stage_gain at all three points. The stage bench that judges these rows and the second cut that must
meet them are the next build step (pending rows `dvcccta:spec:stage_gain`,
`dvcccta:spec:stage_drift` and `odeladder:dvcccta:k_over_bias`).

## Headroom

`bin/odeladder headroom` reports the least saturation margin |VDS| − |VDSAT| over the cell's 25
devices, from ngspice operating points of `netlist/dvcccta.spice` with one model load per corner.
Each of y1 and y2 takes vcm − 0.1, vcm and vcm + 0.1 V (nine points: input common mode ±0.1 V,
differential up to ±0.2 V), z = o = vcm + (y1 − y2) as a subtractor of gain 1 would put them,
x = vcm = vdd/2, and IB2 = 8·IB1. The bias points are the 13 tune points of the control range in
`sizes/bias_tree.tcl` (IB1 = iref, 3.1 to 72.58 µA), at every corner of
`signoff/wave_lp4.limits.toml`. The command exits 1 when a point keeps less than 100 mV. Each
entry is the least margin over the nine signal points, the device, and the signal point
(y1 − vcm, y2 − vcm) in V.

Run: `bin/odeladder headroom --netlist build/netlist/dvcccta.spice` on the views committed with
this page (23 s, two corners at a time). It fails at the top point.

| IB1 | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3.1 µA | 519 mt1 (−0.1, −0.1) | 461 mt1 (−0.1, −0.1) | 322 mt1 (−0.1, −0.1) | 604 mt1 (−0.1, −0.1) | 512 mn4 (−0.1, +0.1) | 462 mt1 (−0.1, −0.1) |
| 6.819 µA | 470 mt1 | 398 mt1 | 283 mt1 | 566 mt1 | 527 mt1 | 414 mt1 |
| 15 µA | 410 mt1 | 320 mt1 | 235 mt1 | 517 mt1 | 467 mt1 | 353 mt1 |
| 33.00 µA | 329 mt1 | 216 mt1 | 170 mt1 | 453 mt1 | 386 mt1 | 272 mt1 |
| 42.91 µA | 295 mt1 | 174 mt1 | 143 mt1 | 426 mt1 | 352 mt1 | 239 mt1 |
| 55.81 µA | 258 mt1 | 126 mt1 | 113 mt1 | 396 mt1 | 315 mt1 | 201 mt1 |
| 72.58 µA | 215 mt1 | **72 mt1** | **79 mt1** | 361 mt1 | 272 mt1 | 159 mt1 |

Margins are in mV. The least device is mt1 at (−0.1, −0.1) everywhere except at sf from 3.1 to
5.243 µA, where it is the NMOS diode mn4 at (−0.1, +0.1). The six points the table leaves out fall
between their neighbours. Three points miss 100 mV, all at 72.58 µA: mt1 72.2 mV and
mt3 88.3 mV (y1 = vcm − 0.1, y2 = vcm + 0.1) at ss_hot, and mt1 79.4 mV at ss_cold.

The tightest device is the Y pair's tail mt1 when both inputs sit 0.1 V below vcm. The control
range is placed by the tune map (*wave_lp4*, section Control range), which needs 52.9 µA at
ss_hot for 7.5 MHz and 66.1 µA with the spare current. The first cut keeps its 100 mV only up to
55.81 µA, so the check fails until the cell of build step 3b gives its tails more room.
`tests/headroom.test` holds every point at ss_cold, ss_hot and ff_cold to 100 mV, and the two
misses are listed in `tests/misses`. It also checks the model's VDSAT of mt3 against the
saturation edge of a DC VDS sweep of the same device (within 20 %, the edge reads 6 to 7 % lower
at every corner). 2·ID/gm is no reference here because it reads 41 to 44 % above the model's
VDSAT in this moderate inversion. The bias tree copies iref 0.4 to 6.3 % high, which this check
leaves out. The sizing engine's headroom report is part of `odeladder:size`.

## Offset and linearity (not met)

By-hand ngspice runs on `netlist/dvcccta.spice` of this commit, tt, 27 °C, 3.3 V, nominal bias
(Ib1 = 15 µA, Ib2 = 120 µA, build step 1). The measurement proper (`hd3_100mv_pct` of the ports
bench, with its tests) is build step 5. Every run has a folder of its own under `build/hd_rerun/`
holding `run.sp` and the `.spiceinit` that the project's runner writes, and is started the way
the runner starts it:

    env -C FOLDER OMP_NUM_THREADS=1 SPICE_USERINIT_DIR=FOLDER ngspice -b run.sp

The `.spiceinit` of every run:

    set num_threads=1
    set ngbehavior=hsa
    set ng_nomodcheck
    set norefvalue
    set numdgt=10

The stage deck, as run for the lossy stage at 1 MHz. The other rows set `cd` and `f0`, and
`periods=12` gives the run of twice the length.

    * stage HD3: a stage (O tied to Z) and the X stage's transconductance alone
    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
    .temp 27
    .include ../../../netlist/dvcccta.spice
    .param amp=0.1 cd=12p f0=1e6 periods=6
    .csparam f0={f0}
    .csparam periods={periods}
    vdd vdd 0 3.3
    vcm vcm 0 1.65
    vy1 y1 vcm sin(0 {amp/2} {f0})
    vy2 y2 vcm sin(0 {-amp/2} {f0})
    ib1 vdd ib1 15u
    ib2 vdd ib2 120u
    vx x vcm 0
    xd y1 y2 vcm x z z ib1 ib2 vdd 0 dvcccta
    cd z 0 {cd+1e-16}
    ib1b vdd ib1b 15u
    ib2b vdd ib2b 120u
    vxb xb vcm 0
    vzb zb vcm 0
    vob ob vcm 0
    xb y1 y2 vcm xb zb ob ib1b ib2b vdd 0 dvcccta
    .control
    let tstep = 1/f0/400
    let tstop = periods/f0
    let tstart = 2/f0
    tran $&tstep $&tstop $&tstart $&tstep
    fourier $&f0 v(z) i(vxb)
    .endc
    .end

The zero-input points are an `op` of the same two cells with y1 and y2 tied to vcm. The static
sweep below is a `dc` of y1 from −125 mV to +125 mV in 1 mV steps with y2 at vcm. Both use the
same header and `.spiceinit`.

| figure | value | condition |
|---|---|---|
| Ix at zero input | −8.1 µA (about −7.8 mV at the input, by the 1038 µS slope below) | tt, nominal bias, y1 = y2 = vcm, x, z and o held at vcm |
| Io at zero input | +4.7 µA into o | tt, nominal bias, y1 = y2 = vcm, x, z and o held at vcm |
| stage offset | z − vcm = −12.0 mV | tt, nominal bias, subtractor (O tied to Z, no Cd), y1 = y2 = vcm, x held at vcm |
| HD3 of the X stage's transconductance | 4.4 % | tt, nominal bias, Ix with x, z and o held at vcm, 100 mV differential amplitude, 1 MHz |
| HD3 / HD2 of a subtractor stage | 0.12 % / 4.1 % | tt, nominal bias, O tied to Z, no Cd, 100 mV differential, 1 MHz |
| HD3 / HD2 of a lossy stage | 1.2 % / 4.0 % | tt, nominal bias, O tied to Z, Cd = 12 pF, 100 mV differential, 1 MHz |
| HD3 / HD2 of a lossy stage | 3.1 % / 2.7 % | tt, nominal bias, O tied to Z, Cd = 12 pF, 100 mV differential, 5 MHz |

The transient runs in steps of 1/400 of a period. Note that ngspice's `fourier` analyses only
the last period before the end of the transient (here the sixth, interpolated on 200 points),
not the whole saved run. The circuit must therefore have settled by the start of that period.
A run of twice the length, whose last period is the twelfth, gives the same figures to four
digits:

| row | HD3 / HD2, 6 periods | HD3 / HD2, 12 periods |
|---|---|---|
| X stage's transconductance, 1 MHz | 4.356 % / 0.05670 % | 4.356 % / 0.05670 % |
| subtractor stage, 1 MHz | 0.1220 % / 4.126 % | 0.1220 % / 4.126 % |
| lossy stage, 1 MHz | 1.206 % / 3.995 % | 1.206 % / 3.995 % |
| lossy stage, 5 MHz | 3.099 % / 2.653 % | 3.099 % / 2.653 % |

Earlier runs of the same decks without the runner's `.spiceinit` gave Ix = −7.3 µA,
Io = +4.3 µA, a stage offset of −10.8 mV, HD3 / HD2 of 0.16 % / 3.8 % for the subtractor and
1.2 % / 3.7 % for the lossy stage at 1 MHz. So the offsets grew by 11 %, the HD2 figures by 9 %,
and the subtractor's HD3 fell by a fifth. The other figures moved by less than 1 %. The whole
change comes from `set ngbehavior=hsa`, and the other four lines leave every figure as it was.
In that mode a device of W = 20 µm and nf = 2 runs exactly as two 10 µm devices, which is how
the kit's models are meant to be used. Without it the same device draws 0.4 % less (NMOS) or
0.7 % more (PMOS) at |Vgs| = 1.2 V and |Vds| = 1.65 V, and every device here has two fingers.
The offsets are differences between mirror copies, so they move far more than any one current,
and the HD2 follows the offset. The subtractor's HD3 is the small residue of two cancelling
cubic terms, so it also moves with small device changes.

Cross-check of the HD3 and HD2 figures by a static sweep (DC, same netlist, bias and
`.spiceinit`, y1 swept with y2 = vcm, x, z and o held at vcm). Iz(±100 mV) − Iz(0) = +87.7 µA
and −87.0 µA against a slope of 1038 µS at zero, a compression of 16 % at 100 mV. For
Iz = g·(v − c·v³) that is c ≈ 16 /V², so HD3 = (c·a²/4)/(1 − 3·c·a²/4) ≈ 4.5 % at a = 100 mV,
against 4.4 % from `fourier`. The leading term c·a²/4 alone gives 4.0 %, because it leaves out
the compression of the fundamental. The stage's HD2 from a 12 mV offset and that c is about
3·c·v0·a/2 ≈ 2.9 %, against 4.0 % measured.

The plan asks HD3 ≤ 0.05 % at 100 mV per stage (finding DR-7): the first cut misses it by far.
Where the figures come from:

- Offset. The mirrors copy at unequal drain voltages: the NMOS diodes sit near 0.9 V, the PMOS
  diodes about 1.25 V below vdd, while x, z and o sit at vcm. The copies of the Z output and of
  the O output err in opposite directions, about 12.9 µA apart.
- HD2. Without offset, the stage's gain is the ratio of two equal odd transfers and has no even
  term; with the O pair working 12 mV away from the Y pair, its cubic term turns into a square
  term. A static sweep shows it: the stage's slope falls from 1.27 at −125 mV to 0.66 at
  +125 mV. Taking the offset out (cascoded or drain-matched mirrors) removes most of the HD2.
- HD3. The pairs work in moderate inversion (about 0.1 V of overdrive), chosen for headroom at
  ss, −40 °C, 3.0 V: a 100 mV differential is as large as the overdrive. The stage cancels the
  curvature only in the current that does not charge Cd, so HD3 grows towards the cut-off.
- One attempt at linearising, by the Krummenacher–Joly source degeneration (two triode NMOS in
  series between the split-tail sources, their gates on the inputs), at 120 µA and 240 µA of
  tail, input devices 60 to 240 µm, degeneration 32 to 256 µm, L = 1 µm, tt: HD3 stayed between
  0.9 % and 4.3 % at 100 mV (the degeneration's square-law cancellation does not hold in
  moderate inversion), at a fifth to a half of the transconductance per current. Not adopted.

Pending: `odeladder:dvcccta:linearity` (HD3 and HD2), with the offset fix and the HD3 bench of
build step 5.

## Stage bench and its ring check

The stage bench (`benches/stage.sp`) loads a subtractor as a ring node of the filter is loaded and
breaks the ring of two such subtractors at A's y1 gate, reading T = v(zb)/v(ra). A's offset puts
za, and with it B's y2, 12 to 14 mV below vcm, where B's gain differs from the stage's k2 by up to
3.5 % at tt. The bench therefore measures B's gain where it sits in the ring (k2_ring = −v(zb)/v(za)
at 1 kHz) and judges the margin only when the ring is the filter's: k1 > 0, k2_ring above half
of k2, and ring_dc = −k1·k2_ring within 1 %. Otherwise it prints a void line and no margin, so
only the loop_margin row fails and the other stage figures stand. Note that ring_dc equals
−k1_ring·k2_ring by construction, so B's own gain is what catches a cut gate that still leaks a
little of za into B (1/101 of it reads k2_ring 0.0099 and is voided), while a flipped gate reads
a negative k2_ring.

Run: `signoff sim signoff/dvcccta.toml stage --corner tt --schematic`, with `--at ibscale=0.25`
and `--at ibscale=4` for the other two points, first cut.

| ibscale | ring_dc | k2 | k2_ring | loop_margin_db (f180) | peak_db | k |
|---|---|---|---|---|---|---|
| 0.25 | −0.9423 | 0.9882 | 0.9536 | −2.54 (65.3 MHz) | 2.02 | 0.9881 |
| 1 | −0.9395 | 0.9771 | 0.9616 | −4.47 (187.8 MHz) | 2.65 | 0.9770 |
| 4 | −0.8983 | 0.9505 | 0.9452 | −6.04 (399.9 MHz) | 3.52 | 0.9504 |

k_drift_pct reads 2.73 % in the nominal run. A stage with its y2 held at za's level gives the same
k2_ring to seven digits. The margins read 0.01 to 0.025 dB above a run at 400 points a decade
(−2.559, −4.476 and −6.047 dB), which is the bench's 40 points a decade.

## Second cut study (build step 3b, not landed)

Stage bench as it was before its ring check compared B's gain at its own level (`benches/stage.sp`,
two Y gates and 50 fF on every ring node) on candidate netlists; the cell above is still the first cut. Attempt 3's extracted figures
come from one `signoff run signoff/dvcccta.toml` of its layout (DRC, LVS and extraction passed,
65617 um2, 41 devices); the others are schematic runs at the corners named.

| attempt | circuit | peak_db | loop_margin_db | k | k_drift_pct | vos_mv |
|---|---|---|---|---|---|---|
| 1 | low-voltage cascode mirrors, one W = 4 um diode a cascode gate; O stage with mo1 into o and mo2 through one PMOS mirror (tt, ss_hot, ff_cold) | 0.012 | 3.67 to 5.35 | 0.977 to 1.027 | 1.08 to 2.62 | -2.2 to +2.7 |
| 2 | as 1 with the O pair doubled and only its z half used, its DC half from a PMOS copy of ib1 (tt, ss_hot, ss_cold, ff_cold) | 0.126 | 7.90 to 9.38 | 0.956 to 1.032 | 1.58 to 4.33 | +2.2 to +12.1 |
| 3 | as 2 with replica-biased L = 1 um cascodes, the O reference from ib2 through a replica of the O pair's source node, 160 um bias units (all six corners, extracted) | 0.0017 | 7.6 to 10.3 | 0.985 to 1.004 | 0.24 to 1.24 | -0.06 to +1.67 |
| 4 | the O stage of 2 and 3 on the first cut's simple mirrors (all six corners, schematic) | 0.000 | 8.5 to 10.3 | 0.925 to 1.061 | 4.0 to 7.7 | -9.3 to -1.6 |

Removing the mirror from the O stage's feedback on Z is what lifts the ring margin (100 fF on the
O mirror's diode node of attempt 1 cost 1.2 dB at tt, 100 fF on Z gave 0.8 dB back). With attempt
3 the wave_lp4 network settles at every corner and at 0.25 and 4 times nominal bias at ss_hot and
ff_cold (a 1.5 to 4 us transient; tt: ring node 0.6 mV pp at 350 to 500 ns, 1e-4 mV at 1.3 to
1.45 us), but its settle guard still reads 1.04 to 3.3 mV at four corners (limit 1 mV; ss_cold
and ff_cold read decays = 1, fc 5.09 and 6.99 MHz). Attempt 3 is not landed: the headroom check
fails at 202 points (the mirrors' diode-side mains keep 5 to 125 mV over IB1 = 0.94 to 60 uA, the
diode-side PMOS cascode -63 mV at ss_hot, 60 uA), a met row that may not come back, and its
extracted stage bench took 38.7 min on 2 cores, past the CI budget. A cascode bias that holds the
mains' drain voltage near a constant (not a replica of the overdrive) and a lighter extracted
view are the next steps.
