# dvcccta: the second cut

    dvcccta (y1 y2 vcm x z o ib1 ib2 vdd vss)

Hand-sized second cut (build step 3b). `sizes/dvcccta.tcl` holds the sizes and
`tcl/odeladder/dvcccta.tcl` the device table that the schematic and the layout generators both
read. Devices: `sky130_fd_pr__nfet_g5v0d10v5` and `pfet_g5v0d10v5` only; NMOS bulks on vss,
PMOS bulks on vdd. The sections marked *first cut* keep the figures of the cell this one
replaced, for the comparison.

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
| bias | mb1 (1 unit, diode on ib1); mt1, mt2 (tail_units each, gate ib1); mb2 (8 units, diode on ib2); mt3 (2·tail_units, gate ib2); mr (tail_units, gate ib2) | Y and X tails of IB1·tail_units, the O tail of twice that, and the O reference of one tail |
| X stage | Y pair my1/my2 (y1, y2) on tail mt1; X pair mx1/mx2 (vcm, x) on tail mt2; drains summed crosswise on n1 (my1, mx1) and n2 (my2, mx2) | I(n1) − I(n2) = g·((y1 − y2) − (x − vcm)) |
| X and Z outputs | PMOS diodes mp1 (n1), mp2 (n2); copies mp1x → x, mp1z → z; mp2c → NMOS diode mn3; mn3x ← x, mn3z ← z | Ix = Iz = I(n1) − I(n2) |
| O stage | pair mo1/mo2 (z, vcm), 2·pair_units a side, on tail mt3; mo1's drain on o, mo2's on vdd | mo1 sinks Io0 + g·(z − vcm) straight from o |
| O reference | replica mrr (2·pair_units, gate vcm) on mr, into the PMOS diode mp3 (omir_units); copy mp3o → o | returns Io0, the standing current of mo1, into o |

Derivation. Each pair is made of the same NMOS unit. The Y and X pairs have `pair_units` units a
side on tails of `tail_units` bias units; the O pair has twice the units on twice the tail. So
every pair runs at the same current density and each O device has twice the transconductance of
a Y or X device. Call g the transconductance of one Y or X device. With x held at vcm the X stage
gives Ix = g·(y1 − y2), so 1/Rx = g (the X pair's own transconductance, seen at x: ∂Ix/∂x = −g).
One side of a pair takes half of the differential current, so mo1 alone gives g·(z − vcm): gm = g
and gm·Rx = 1 with IB2 = 8·IB1, set by unit count (the ib2 diode is 8 units against the ib1
diode's one), not by a square law (finding DR-2). mrr is a copy of mo1 at balance (same units, gate
at vcm, on a source of one tail's current, its source at the O pair's level), so mp3o returns
mo1's standing current and only the signal half of mo1's current leaves o. In a stage (O tied to
Z), the Z node obeys g·(y1 − y2) = g·(z − vcm) + s·C·(z − vcm): the stage gain is the ratio of two
equal transconductances, whose curvature cancels at low frequency (it does not cancel in the
current that charges C, so HD3 still has to be measured; pending `odeladder:dvcccta:linearity`).

Nothing stacks a gate-source drop from vcm to vdd; between vcm and vss there is one input device
and its tail, so no source-tied wells are needed (finding DR-6 is answered by another X stage;
the plan allowed "or find another loop that fits").

## What the second cut changes, and why

- **The O stage has no mirror between o and Z.** The first cut's O stage returned one side of its
  pair through two mirrors into o, so in a stage (o on z) Z fed itself back through two more poles:
  a loaded stage peaked 2.0 to 3.5 dB and the ring of two stages had a gain margin of −2.5 to
  −6.0 dB at tt (section *Stage bench and its ring check*), and the sixteen-cell network oscillated
  near 140 MHz. Now the signal half of mo1's current goes straight into o, and the half on mo2 is
  not used. The mirror that remains (mp3, mp3o) carries a DC current set by the replica mrr: its
  copy error moves the offset only, not the gain, and its pole is outside the loop. The cost is
  current: the O tail doubles (240 µA at nominal) and mr takes another 120 µA, so the vdd pin
  draws 970 µA at tt against the first cut's 856 µA (without IB1 and IB2). The study's attempt 4 had shown the gain of this O stage (section *Second cut
  study*).
- **The X stage's mirrors are L = 1.5 µm (W 15 µm a finger), from 1 µm.** In the first cut the
  O stage's current also passed two mirrors, and their copy error (a copy whose drain sits at
  vcm while its diode sits at VGS) cancelled much of the X stage's in gm·Rx. With Io free of
  mirrors, the X stage's copy error is seen whole: with the first cut's L = 1 µm mirrors this cut
  read gm·Rx 0.954 at tt (0.4 % from the row's 0.95), k 1.014 at tt (outside 0.989 to 1.011) and
  a drift of 5.85 % (schematic, attempt 5 of the study). L = 2 µm mirrors read 0.987, 0.993 and
  3.3 % but put the pole of the Y transfers at 54 MHz at ss_hot, under the 75 MHz of
  pole_vx_stretch (attempt 6). L = 1.5 µm holds that row (78.4 MHz extracted at ss_hot).
- **Tail units of four 15 µm fingers (60 µm a unit, from 40 µm).** The first cut's tails kept
  72 mV of saturation margin at the top of the control range at ss_hot; this unit keeps 106 mV
  (section *Headroom*). Two 30 µm fingers would do the same, but then the middle of each finger
  lies more than 15 µm from a tap (Magic's LU.2 failed at 143 places).

## Sizes (second cut)

| unit | device | W per finger | L | fingers per unit | used in |
|---|---|---|---|---|---|
| nsig | nfet_g5v0d10v5 | 10 µm | 1 µm | 2 | Y and X pairs (6 units a side), O pair and replica mrr (12 units each) |
| nmir | nfet_g5v0d10v5 | 15 µm | 1.5 µm | 2 | NMOS mirror mn3, mn3x, mn3z (4 units each) |
| psig | pfet_g5v0d10v5 | 15 µm | 1.5 µm | 2 | PMOS diodes and copies of the X stage (4 units each), mp3 and mp3o (8 units each) |
| nbias | nfet_g5v0d10v5 | 15 µm | 2 µm | 4 | ib1 diode (1), Y and X tails and mr (8 each), ib2 diode (8), O tail (16) |

Nominal IB1 = 15 µA gives Y and X tails of about 120 µA (60 µA in each input device) and an O
tail of 240 µA. The bias control range is IB1 = 3.1 to 72.58 µA (0.2067 to 4.839 times nominal,
23.4 : 1), IB2 = 8·IB1 throughout, placed by the tune map of *wave_lp4*. The cell keeps its
saturation margin over the whole range at every corner (section *Headroom*).

## Figures after extraction (signoff)

The tables come from `signoff run signoff/dvcccta.toml` (signoff 1.6c) on the layout and views
of this commit, in the working tree, pinned to 4 cores (6 min 13 s). The ports bench ran on
Magic's extracted netlist (capacitance only) at every locked corner, nominal bias (IB1 = 15 µA,
IB2 = 120 µA), with X and O at vcm = vdd/2 and Z loaded by two Y gates and 50 fF. DRC (Magic
full rules and the kit's KLayout deck), LVS (23 devices, 10 ports, sizes), extraction (2725 fF
of wiring), the rebuilt views, the ports rows, stage_peaking and loop_margin pass. stage_gain and
stage_drift fail (pending rows), so the verdict is SIGNOFF OPEN. The cell is 35962 µm²
(first cut 19586). beta1, beta2 and alpha are signed as the port relation defines them, and
ph_vx_deg is the more negative phase of the two Y transfers.

| figure | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| fp_vx_mhz | 94.65 | 78.43 | 109.2 | 113.1 | 94.62 | 94.73 |
| fp_xz_mhz | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 |
| fp_zo_mhz | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 | ≥ 10000 |
| gm_rx | 0.979 | 0.984 | 0.996 | 0.968 | 0.982 | 0.977 |
| rx_ohm | 978 | 1294 | 809 | 757 | 974 | 982 |
| gm_gamma_us | 1001 | 761 | 1231 | 1278 | 1008 | 994 |
| alpha | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| beta1 | 0.994 | 0.992 | 0.994 | 0.995 | 0.994 | 0.994 |
| beta2 | 0.994 | 0.992 | 0.994 | 0.995 | 0.994 | 0.994 |
| k | 0.998 | 0.987 | 0.984 | 1.013 | 0.996 | 1.000 |
| ph_vx_deg (5 MHz) | −3.82 | −4.57 | −3.32 | −3.23 | −3.84 | −3.81 |
| ph_xz_deg (5 MHz) | −0.034 | −0.037 | −0.031 | −0.031 | −0.035 | −0.033 |
| ph_zo_deg (5 MHz) | −0.074 | −0.058 | −0.024 | −0.080 | −0.096 | −0.051 |
| idd_ua (vdd pin, without IB1 and IB2) | 970 | 966 | 953 | 978 | 972 | 968 |

Read: the O stage's pole has left the sweep (fp_zo reads the 10 GHz floor, as fp_xz did), and its
phase at 5 MHz fell from about −2° to under −0.1°. The Y transfers are slower (95 MHz against
186 MHz at tt) because of the longer mirrors, so the sum of 7.5 MHz/fp over the three poles is
0.081 at tt and 0.097 at ss_hot, against 0.078 and 0.095 for the first cut and the budget's 0.03
(pending `odeladder:dvcccta:excess_phase`). gm·Rx holds within 3.2 % of 1 at every corner
without trimming. The stage gain k at nominal bias is 0.984 to 1.013 over the corners, within
the 0.989 to 1.011 of stage_gain at tt, sf and fs only.

The stage bench (`benches/stage.sp`) in the same run, at 0.25, 1 and 4 times nominal bias
(IB2 = 8·IB1 kept); k_drift_pct comes from the nominal run of each corner:

| ibscale | figure | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| 0.25 | k | 1.024 | 1.010 | 1.005 | 1.046 | 1.024 | 1.025 |
| 0.25 | peak_db | 0 | 0 | 0 | 0 | 0 | 0 |
| 0.25 | loop_margin_db (f180 in MHz) | 8.96 (31.0) | 9.44 (24.7) | 9.16 (36.6) | 8.41 (38.1) | 8.91 (31.1) | 9.01 (30.8) |
| 0.25 | vos_mv | 0.89 | 1.69 | 0.96 | −0.12 | −0.52 | 2.28 |
| 1 | k | 0.998 | 0.987 | 0.984 | 1.013 | 0.996 | 1.000 |
| 1 | peak_db | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | loop_margin_db (f180 in MHz) | 8.71 (80.6) | 9.06 (65.1) | 8.91 (93.9) | 8.38 (98.5) | 8.71 (80.9) | 8.71 (80.3) |
| 1 | vos_mv | 1.42 | 2.10 | 0.96 | 0.53 | 0.32 | 2.53 |
| 4 | k | 0.959 | 0.931 | 0.945 | 0.977 | 0.954 | 0.962 |
| 4 | peak_db | 0 | 0 | 0 | 0 | 0 | 0 |
| 4 | loop_margin_db (f180 in MHz) | 9.19 (165) | 9.76 (131) | 9.57 (190) | 8.87 (202) | 9.24 (165) | 9.17 (164) |
| 4 | vos_mv | 1.91 | 2.36 | 0.84 | 1.41 | 0.75 | 3.11 |
| | k_drift_pct | 3.96 | 5.62 | 3.98 | 3.63 | 4.20 | 3.85 |

peak_db is 0 at all 18 points (the gain never rises above its 1 kHz value; the first cut peaked
1.95 to 3.75 dB) and the ring margin is 8.38 to 9.76 dB (first cut −6.52 to −2.05 dB), so
stage_peaking and loop_margin are met. The offset at tt is +1.42 mV, inside the ±2 mV target
(first cut −12.0 mV). k falls by 6 to 8 % from 0.25 to 4 times nominal at every corner, so
stage_gain (13 of 18 points outside) and stage_drift (3.63 to 5.62 %) are not met; the next
section says why.

## Stage gain over bias

Run: an operating point of one stage (o on z, y1 = y2 = vcm, x at vcm, no load) on
`netlist/dvcccta.spice` of this commit at tt, with the stage bench's model header, at 0.25, 1 and
4 times nominal bias (`alterparam` and `reset`); the figures are the devices' own op values.

| figure | 0.25 | 1 | 4 |
|---|---|---|---|
| g (gm of my1) | 298.6 µS | 1002.0 µS | 2493.5 µS |
| gm of mo1 (2·g expected) | 580.5 µS | 1969.8 µS | 4941.3 µS |
| gds at z: mp1z, mn3z, mo1, mp3o | 1.75, 0.41, 1.97, 2.08 µS | 5.16, 1.37, 6.50, 5.95 µS | 17.44, 5.02, 21.20, 18.45 µS |
| their sum against g | 2.1 % | 1.9 % | 2.5 % |
| VSD of the PMOS diode mp1 (its copies mp1x and mp1z: 1.65 V) | 1.127 V | 1.273 V | 1.560 V |
| VDS of the NMOS diode mn3 (its copies: 1.65 V) | 0.849 V | 0.952 V | 1.129 V |
| VSD of mp2c (a copy of mp2, whose VSD equals mp1's) | 2.450 V | 2.348 V | 2.168 V |

k = αβ·g / (g + Gz), with Gz the conductance at z (mo1's own is about halved by its partner
on the common source). Gz/g moves by less than 1 % over the range, so most of the drift is
the copy gain αβ: every copy of the X stage sits at another drain voltage than its diode, by 0.5
to 1.3 V at a quarter of nominal and by 0.1 to 0.6 V at four times, and the copy current follows
its own VDS through the finite output resistance. The n2 half passes two such copies (mp2c, then
mn3z), the n1 half one (mp1z). The error is largest at low current, where the diodes' VGS is
lowest, so k is above 1 at 0.25 and falls with bias. The fix the figures call for is the one
the issue names: mirrors that copy at equal drain voltages, with cascodes that raise the output
resistance at z (attempts 1 to 3 of the study; attempt 3 drifted 0.24 to 1.24 % but failed the
headroom check). A Z output that leaves a pair's side straight, as the O output does (attempts
7 and 7b), drifts 1.11 to 2.21 % but puts the stage 14 mV off vcm through its DC copies. The
pending rows `dvcccta:spec:stage_gain` and `dvcccta:spec:stage_drift` stay.

## Headroom

`bin/odeladder headroom` reports the least saturation margin |VDS| − |VDSAT| over the cell's 23
devices, from ngspice operating points of `netlist/dvcccta.spice` with one model load per corner.
Each of y1 and y2 takes vcm − 0.1, vcm and vcm + 0.1 V (nine points: input common mode ±0.1 V,
differential up to ±0.2 V), z = o = vcm + (y1 − y2) as a subtractor of gain 1 would put them,
x = vcm = vdd/2, and IB2 = 8·IB1. The bias points are the 13 tune points of the control range in
`sizes/bias_tree.tcl` (IB1 = iref, 3.1 to 72.58 µA), at every corner of
`signoff/wave_lp4.limits.toml`. The command exits 1 when a point keeps less than 100 mV. Each
entry is the least margin over the nine signal points, the device, and the signal point
(y1 − vcm, y2 − vcm) in V.

Run: `bin/odeladder headroom --netlist build/netlist/dvcccta.spice` on the views committed with
this page (25 s, two corners at a time). It passes: the least margin is 106.1 mV (mt1 at
72.58 µA, ss_cold).

| IB1 | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3.1 µA | 525 mt1 (−0.1, −0.1) | 469 mt1 | 327 mt1 | 610 mt1 | 582 mt1 | 469 mt1 |
| 6.819 µA | 480 mt1 | 411 mt1 | 291 mt1 | 574 mt1 | 537 mt1 | 424 mt1 |
| 15 µA | 425 mt1 | 340 mt1 | 247 mt1 | 530 mt1 | 482 mt1 | 368 mt1 |
| 33.00 µA | 352 mt1 | 245 mt1 | 188 mt1 | 471 mt1 | 409 mt1 | 295 mt1 |
| 42.91 µA | 321 mt1 | 207 mt1 | 164 mt1 | 447 mt1 | 378 mt1 | 265 mt1 |
| 55.81 µA | 287 mt1 | 163 mt1 | 137 mt1 | 419 mt1 | 344 mt1 | 231 mt1 |
| 72.58 µA | 249 mt1 | 115 mt1 | 106 mt1 | 389 mt1 | 306 mt1 | 193 mt1 |

Margins are in mV. The least device is mt1 at (−0.1, −0.1) at every point. The six points the
table leaves out fall between their neighbours. The first cut kept 72.2 mV (mt1) and 88.3 mV (mt3)
at ss_hot and 79.4 mV at ss_cold at 72.58 µA.

The tightest device is the Y pair's tail mt1 when both inputs sit 0.1 V below vcm.
`tests/headroom.test` holds every point at ss_cold, ss_hot and ff_cold to 100 mV. It also checks
the model's VDSAT of mt3 against the saturation edge of a DC VDS sweep of the same device (within
20 %). 2·ID/gm is no reference here: in the first cut it read 41 to 44 % above the model's VDSAT
in this moderate inversion. The bias tree's copy error of iref (`make biastree`) is left out of
this check. The sizing engine's headroom report is part of `odeladder:size`.

## Wiring resistance (first cut)

The first cut was signed off on a capacitance-only extraction (signoff's default). One trial with
`parasitics = "rc"` on the cell gave a netlist with 45154 resistors and 580 capacitors, and the
ports bench at tt then took 10 min 55 s on one core with `.options klu` (with ngspice's default
solver the six corners had not finished after 14 min). At tt it read k = 0.9691 against 0.9770
with capacitance only, gm_rx = 1.0061, rx_ohm = 959, fp_vx_mhz = 184.5 and fp_zo_mhz = 200.7.
The 0.8 % loss of stage gain is the resistance of the vcm, x and z wiring, which a capacitance-only
extraction cannot see. Six such runs do not fit the CI budget, so the RC sign-off of the cell waits
for a reduced extraction (pending `odeladder:dvcccta:rc_extraction`).

## Stage gain over bias (first cut)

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
floor of stage_gain at all three points. The second cut's figures over bias are in section
*Stage gain over bias* above.

## Offset and linearity of the first cut (not met)

By-hand ngspice runs on the first cut's `netlist/dvcccta.spice`, tt, 27 °C, 3.3 V, nominal bias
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

## Stage bench and its ring check (first cut)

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

## Second cut study (build step 3b)

Attempts 1 to 4 ran the stage bench as it was before its ring check compared B's gain at its
own level (`benches/stage.sp`, two Y gates and 50 fF on every ring node) on candidate netlists.
Attempt 3's extracted figures come from one `signoff run signoff/dvcccta.toml` of its layout
(DRC, LVS and extraction passed, 65617 um2, 41 devices); the others are schematic runs at the
corners named. Attempts 5 and 6 and the second cut ran the present stage bench. Attempts 5 and 6
are the second cut's device table with other mirror units in `sizes/dvcccta.tcl` (attempt 5:
`nmir` and `psig` of 10 µm a finger and L = 1 µm, `nbias` of 20 µm and 2 fingers; attempt 6:
20 µm a finger and L = 2 µm, `nbias` of 30 µm and 2 fingers), emitted by `bin/odeladder emit
dvcccta` and run by `signoff sim signoff/dvcccta.toml stage` and `ports` with `--schematic`.

| attempt | circuit | peak_db | loop_margin_db | k | k_drift_pct | vos_mv |
|---|---|---|---|---|---|---|
| 1 | low-voltage cascode mirrors, one W = 4 um diode a cascode gate; O stage with mo1 into o and mo2 through one PMOS mirror (tt, ss_hot, ff_cold) | 0.012 | 3.67 to 5.35 | 0.977 to 1.027 | 1.08 to 2.62 | -2.2 to +2.7 |
| 2 | as 1 with the O pair doubled and only its z half used, its DC half from a PMOS copy of ib1 (tt, ss_hot, ss_cold, ff_cold) | 0.126 | 7.90 to 9.38 | 0.956 to 1.032 | 1.58 to 4.33 | +2.2 to +12.1 |
| 3 | as 2 with replica-biased L = 1 um cascodes, the O reference from ib2 through a replica of the O pair's source node, 160 um bias units (all six corners, extracted) | 0.0017 | 7.6 to 10.3 | 0.985 to 1.004 | 0.24 to 1.24 | -0.06 to +1.67 |
| 4 | the O stage of 2 and 3 on the first cut's simple mirrors (all six corners, schematic) | 0.000 | 8.5 to 10.3 | 0.925 to 1.061 | 4.0 to 7.7 | -9.3 to -1.6 |
| 5 | the second cut's O stage (mo1 into o, DC half from the replica mrr through one PMOS mirror) on the first cut's L = 1 µm mirrors (tt; gm_rx 0.954 at tt, 0.945 to 0.982 over the six corners) | 0.000 | 8.54 to 9.06 | 0.955 to 1.043 | 5.85 | −0.57 to −0.13 |
| 6 | as 5 with L = 2 µm mirrors (tt; gm_rx 0.977 to 0.990 and fp_vx_mhz 54.1 to 75.6 over the six corners) | 0.000 | 8.55 to 9.36 | 0.960 to 1.013 | 3.32 | +2.52 to +2.71 |
| second cut | as 5 with L = 1.5 µm mirrors and 60 µm tail units (all six corners, extracted) | 0.000 | 8.38 to 9.76 | 0.931 to 1.046 | 3.63 to 5.62 | −0.52 to +3.11 |
| 7 | the second cut with a Z output free of mirrors as well: a Y pair and an X pair, each twice the units on twice the tail (ib2), their y2 and x sides draining z and their other sides vdd, the X stage's mirrors kept for x only (mp1z, mn3z removed), and z's standing current (240 µA) from a 16-unit copy mp3z of the O reference's diode (all six corners, schematic) | 0.0005 | 26.6 to 29.2 | 0.942 to 1.035 | 1.79 to 3.89 | +9.8 to +27.1 |
| 7b | as 7 with the O reference's PMOS mirror (mp3, mp3o, mp3z) at L = 4 µm, W 40 µm a finger (all six corners, schematic) | 0.000 | 27.0 to 28.6 | 0.958 to 1.007 | 1.11 to 2.21 | +9.5 to +18.4 |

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

Attempts 7 and 7b test the O stage's idea on Z as well: when the Z current leaves a side of a
pair straight, as the O current does, k is the ratio of two like devices that drain the same
node, and the drift falls to 1.11 to 2.21 % with the long DC mirror (7b), against 3.63 to 5.62 %
for the second cut. Both keep the headroom check (7b: least margin 106.1 mV, mt1 at 72.58 µA,
ss_cold, `bin/odeladder headroom` run with attempt 7's device table on 7b's netlist) and a ring
margin near 27 dB. They fail the ±2 mV offset at tt (+19.7 and +14.4 mV): 360 µA of standing
current now comes back through PMOS copies and the replica, which sit at other drain voltages
than the devices they stand for (the diode mp3 at vdd − VSG, mrr's drain at that node, the
copies and the pair sides at vcm), and the offset in turn unbalances the O pair and moves k. They
also add two tails of 240 µA a cell. So every route tried so far ends at the same obstacle: copies that
sit at the drain voltage of what they copy, over 23 : 1 of current and 3.0 V at ss. Netlists of
7 and 7b: the second cut's device table with the rows of the table above, emitted by
`bin/odeladder emit dvcccta` and, for 7b, the three mp3 lines changed to L = 4 and W = 80;
run by `signoff sim signoff/dvcccta.toml stage --schematic` at each corner.
