# dvcccta: the first cut

    dvcccta (y1 y2 vcm x z o ib1 ib2 vdd vss)

Hand-sized first cut (build step 1); `sizes/dvcccta.tcl` holds the sizes and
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
| nsig | nfet_g5v0d10v5 | 10 µm | 1 µm | 2 | pairs (4 units a side), NMOS mirrors (4 units) |
| psig | pfet_g5v0d10v5 | 10 µm | 1 µm | 2 | PMOS diodes and copies (4 units) |
| nbias | nfet_g5v0d10v5 | 10 µm | 2 µm | 2 | ib1 diode (1), tails (8 each), ib2 diode (8) |

Nominal IB1 = 15 µA gives tails of about 120 µA, 60 µA in each input device.

## Headroom

Least saturation margin |VDS| − |VDSAT| over the cell's 25 devices, from ngspice operating points
of `netlist/dvcccta.spice` (by-hand runs of the deck below, build step 1), with a 200 mV
differential: y1 = vcm − 0.1 V, y2 = vcm + 0.1 V, z = o = vcm − 0.1 V, x = vcm = vdd/2,
IB2 = 8·IB1. The least margin is always the O pair's tail mt3. The plan asks at least 100 mV.

| corner | IB1 = 1.875 µA (nominal/8) | 15 µA (nominal) | 30 µA | 60 µA | 120 µA (nominal·8) |
|---|---|---|---|---|---|
| ss, −40 °C, 3.0 V | 377 mV | 240 mV | 164 mV | 65 mV | −63 mV |
| ss, 125 °C, 3.0 V | 509 mV | 293 mV | 177 mV | 21 mV | −174 mV |
| ff, −40 °C, 3.6 V | 662 mV | 524 mV | 449 mV | 348 mV | 209 mV |
| tt, 27 °C, 3.3 V | 572 mV | 402 mV | 310 mV | 186 mV | 18 mV |

The cell fits at nominal bias and below at every corner; above about twice the nominal bias it
loses the 100 mV margin at ss. The tuning rows need roughly 2 to 3 times the nominal bias at
ss_hot (architecture section 5), so the sizing engine must widen the tails and pairs (lower
VDSAT and overdrive) or the range must be split; pending `odeladder:dvcccta:headroom`.

The deck (one operating point; PROC, TEMP, VDD, IB1 and DV are set by hand; the least margin is
read off the `show` table):

    * headroom study of dvcccta: one operating point
    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice PROC
    .temp TEMP
    .include netlist/dvcccta.spice
    vdd vdd 0 VDD
    vcm vcm 0 {VDD/2}
    ib1 vdd ib1 IB1
    ib2 vdd ib2 {8*IB1}
    vy1 y1 vcm {-DV}
    vy2 y2 vcm {DV}
    vx x vcm 0
    vz z vcm {-DV}
    vo o vcm {-DV}
    xd y1 y2 vcm x z o ib1 ib2 vdd 0 dvcccta
    .control
    op
    show m : vds : vdsat
    .endc
    .end

## Offset

At tt, 3.3 V, nominal bias, with y1 = y2 = vcm and x, z, o held at vcm, Ix = −7.3 µA, about
7.8 mV referred to the input (xschem emitter's DC comparison run, build step 1), and Io = −4.3 µA
at z = vcm. The diodes sit at n1 ≈ 2.05 V, m2 ≈ 2.13 V and m3 ≈ 0.90 V while the outputs are at
1.65 V, so the mirrors copy at unequal drain voltages. Cascodes or matched drain voltages are for
the sizing step; the filter's offset row is a stretch row of wave_lp4.
