# wave_lp4: the filter at schematic level

    wave_lp4 (vin vout vcm iref vdd vss)

wave_lp4 is the 4th-order Butterworth low-pass of `designs/wave_lp4.tcl` (0.7654, 1.8485,
1.8485, 0.7654, 5 MHz) built as a wave active filter. Every element of the ladder becomes four
`dvcccta` cells and one grounded MIM capacitor, and one bias tree feeds all sixteen cells from the
`iref` pin. `bin/odeladder emit wave_lp4` writes the schematic and symbol in `xschem/` and xschem
netlists them into `netlist/wave_lp4.spice`. There is no layout yet, so every figure below is
from the schematic netlist.

With the second cut of the cell the network decays at every corner and meets the cut-off,
attenuation and noise rows on the schematic netlist (see Figures); the first cut made it
oscillate. With the extracted cell in place of the schematic one the cut-off row fails at tt,
until the capacitor correction of build steps 5 and 6. The block is not usable yet: its gain
drifts with the bias, so few tune points are valid, THD is 13.6 % at tt, and psrr misses at
ss_hot.

## Pins

| pin | kind | meaning |
|---|---|---|
| vin | input | signal, referred to vcm; the source resistance of the ladder is the cells' Rx |
| vout | output | B2 of the last element, the load voltage times two, so the pass-band gain is 0 dB |
| vcm | reference | mid-supply, on every X pin and every unused input; it must come from a reference held against vss that does not follow vdd (not a divider of vdd), since the capacitors' bottom plates are on vss, and the psrr figures hold only so; see Conditions |
| iref | bias in | one reference current sunk by the bias tree, 15 µA nominal, 3.1 to 72.58 µA for tuning (see Control range) |
| vdd, vss | supply | 3.3 V nominal (3.0 to 3.6 V), ground |

## Cascade

Every cell has x on vcm and o on its own z, so each is a stage whose output is its z net. The
series L gives X = A1 − A2 on its capacitor, B1 = A1 − X and B2 = A2 + X. Because a subtractor
cannot add, the summer's first cell inverts X and the second subtracts the inverse. The shunt C
first inverts A2, then gives X = A1 + A2 on its capacitor, B1 = X − A1 and B2 = X − A2. B2 of one
element is A1 of the next, and B1 of the next is A2 of this one. B1 of L1 is the high-pass wave,
kept as the internal net `hp`.

| cell | element | makes | y1 | y2 | z (output) | capacitor on z |
|---|---|---|---|---|---|---|
| xl1_lossy | L1 | X = A1 − A2 | vin | c1_b1 | l1_x | Xxc_l1, 59 units |
| xl1_b1 | L1 | B1 = A1 − X | vin | l1_x | hp | |
| xl1_inv | L1 | −X | vcm | l1_x | l1_nx | |
| xl1_b2 | L1 | B2 = A2 + X | c1_b1 | l1_nx | l1_b2 | |
| xc1_inv | C1 | −A2 | vcm | l2_b1 | c1_na2 | |
| xc1_lossy | C1 | X = A1 + A2 | l1_b2 | c1_na2 | c1_x | Xxc_c1, 143 units |
| xc1_b1 | C1 | B1 = X − A1 | c1_x | l1_b2 | c1_b1 | |
| xc1_b2 | C1 | B2 = X − A2 | c1_x | l2_b1 | c1_b2 | |
| xl2_lossy | L2 | X = A1 − A2 | c1_b2 | c2_b1 | l2_x | Xxc_l2, 143 units |
| xl2_b1 | L2 | B1 = A1 − X | c1_b2 | l2_x | l2_b1 | |
| xl2_inv | L2 | −X | vcm | l2_x | l2_nx | |
| xl2_b2 | L2 | B2 = A2 + X | c2_b1 | l2_nx | l2_b2 | |
| xc2_inv | C2 | −A2 (A2 is vcm) | vcm | vcm | c2_na2 | |
| xc2_lossy | C2 | X = A1 + A2 | l2_b2 | c2_na2 | c2_x | Xxc_c2, 59 units |
| xc2_b1 | C2 | B1 = X − A1 | c2_x | l2_b2 | c2_b1 | |
| xc2_b2 | C2 | B2 = X − A2 | c2_x | vcm | vout | |

Cell n of this table takes ib1_n and ib2_n of the bias tree. The pairs xl1_b2 and xc1_b1, xl2_b2
and xc2_b1, and xc1_b2 with xl2_b1, each close a ring of two subtractors with no capacitor in it.
These delay-free rings are where the first cut oscillates, and the benches watch one net of each
(l1_b2, c1_b2 and l2_b2) for that reason. An element the emitter does not realise yet (series C,
shunt L) is refused, named. So is a ladder that lacks one of the watched nets, because the benches
could not judge it. Only the 4th-order ladder of series L, shunt C, series L, shunt C is supported
today (a 3rd-order ladder has no l2_b2, since its L2 drives vout). A bias tree emitted for another
number of cells is refused too, with the `emit bias_tree --prototype` command that fixes it.

## Capacitors

Each element's capacitor is Cd = e·gm/(2·ω0) with gm the cell's γ·gm (`doc/equations.md`). It is
drawn as a number of equal `sky130_fd_pr__cap_mim_m3_1` units of 10 µm × 10 µm, top plate on the
lossy stage's z and bottom plate on vss, so the bottom plate's parasitic sits on ground.

`bin/odeladder mimunit` measures the unit on the kit's model (ngspice AC at 1 MHz) into
`sizes/mim_unit.tcl`, and `bin/odeladder capsize` runs the ports bench at tt for γ·gm and writes
the counts into `sizes/wave_lp4.tcl`. Both tables are generated, committed, and compared with
fresh ones by signoff's `rebuilt` check.

The counts belong to one ladder and one cell. Below its first line, `sizes/wave_lp4.tcl` names
the prototype it was sized for (cut-off, terminations, and each element's arm, kind and value) and
the cell whose γ·gm the ports bench measured (`dvcccta`, with the sha256 of its netlist's
statements, comments left out). `bin/odeladder capsize --netlist PATH` sizes the capacitors at
another cell netlist, so each candidate cell gets its own counts file. `emit wave_lp4` compares
both lines with its `--prototype` and with the dvcccta netlist it puts into the filter, and
refuses counts made for anything else. The refusal gives the capsize command that makes the right
file, for example `bin/odeladder capsize --prototype designs/x.tcl --netlist
build/netlist/dvcccta.spice --out build/sizes/x.tcl`, whose output is then given to emit as
`--caps`. The Makefile sizes the counts at the built cell, so a change of the cell's sizes carries
through `make netlist` to new counts.

| quantity | value |
|---|---|
| γ·gm, ports bench at tt on `netlist/dvcccta.spice` (second cut) | 1001.13 µS |
| MIM unit at the cap corners low / typical / high | 179.96 / 206.05 / 234.06 fF |

| element | e | wanted Cd | units | drawn Cd |
|---|---|---|---|---|
| L1 | 0.7654 | 12.196 pF | 59 | 12.157 pF |
| C1 | 1.8485 | 29.453 pF | 143 | 29.464 pF |
| L2 | 1.8485 | 29.453 pF | 143 | 29.464 pF |
| C2 | 0.7654 | 12.196 pF | 59 | 12.157 pF |

Counts are rounded to the nearest unit, so the drawn value is within half a unit of the wanted one
(−0.32 % and +0.04 % here). The correction for Cz and the wiring, and the predistortion for the
cells' excess phase, come later. The 404 units take about 4.0 × 10⁴ µm² of MIM.

## Bias tree

    bias_tree (iref ib1_1 ... ib1_16 ib2_1 ... ib2_16 vdd vss)

The iref pin goes into one NMOS diode (mr). Its copy (mrc) feeds one PMOS diode (mpd), and every
cell gets a PMOS source of one unit into its ib1 pin (mpa1 to mpa16) and one of eight units into
its ib2 pin (mpb1 to mpb16). IB2 = 8·IB1 is therefore a unit count, as the cell's gm·Rx = 1 wants.
The sizes are in `sizes/bias_tree.tcl` and the device table in `tcl/odeladder/bias_tree.tcl`,
which the schematic and the check both read.

| device | kind | W / L, nf | units | drain |
|---|---|---|---|---|
| mr | nfet_g5v0d10v5 diode | 20 / 2 µm, 2 | 1 | iref |
| mrc | nfet_g5v0d10v5 | 20 / 2 µm, 2 | 1 | pg (mpd) |
| mpd | pfet_g5v0d10v5 diode | 20 / 4 µm, 2 | 1 | pg |
| mpa1 to mpa16 | pfet_g5v0d10v5 | 20 / 4 µm, 2 | 1 each | ib1_n |
| mpb1 to mpb16 | pfet_g5v0d10v5 | 20 / 4 µm, 2 | 8 each | ib2_n |

The nominal iref is 15 µA, which gives IB1 = 15 µA and IB2 = 120 µA in every cell. The control
range is 3.1 to 72.58 µA (0.2067 to 4.839 times nominal, 23.4 : 1), placed by the rule of section
Control range. At nominal bias the tree draws 2.19 mA from vdd with iref included (16 × 135 µA,
the copy and iref). No cascode is used because a PMOS cascode at the top of the range leaves its
drain below the cell's diode at ss, −40 °C and 3.0 V.

`bin/odeladder biastree` (`make biastree`) loads the tree with sixteen cells of
`netlist/dvcccta.spice`, each signal pin on vcm, at every corner of the limits file, at both ends
of the range and at nominal. It judges the least |VDS| − |VDSAT| of every device of the tree (at
least 100 mV), each ib1 against iref (within ±10 %), each cell's IB2/(8·IB1) (within ±0.5 %), and
the least I·ΔV/ΔI of every output for a 0.1 V supply step (at least 20 V, which is 0.5 % of current
for 0.1 V). The copy limit only catches a broken mirror. The map from iref to fc belongs to the
tune bench.

The check also prints the largest ΔI/I per volt of vdd over the outputs, at DC from the same
supply step and at 1 MHz from an AC point with 1 V on vdd. The 1 MHz figure has no limit here,
because the psrr bench judges its effect on the filter. A cell's ib1 and ib2 pins sit at the same
voltage, so their figures are nearly equal, and the sixteen cells are alike.

Run: `bin/odeladder biastree --netlist build/netlist/bias_tree.spice` on the views committed with
this page (23 s, two corners at a time). Every point passes.

| corner | iref | least margin | ib1 against iref | IB2/(8·IB1) − 1 | least supply figure | ΔI/I per volt, DC | ΔI/I per volt, 1 MHz |
|---|---|---|---|---|---|---|---|
| tt | 3.1 µA | 732.9 mV (mr) | +5.15 % | 0.000 % | 31.6 V (ib1_1) | 3.17 %/V | 43.56 %/V |
| tt | 15 µA | 787.5 mV (mr) | +3.05 % | 0.000 % | 44.5 V (ib2_1) | 2.25 %/V | 19.40 %/V |
| tt | 72.58 µA | 849.9 mV (mr) | +1.37 % | 0.000 % | 53.1 V (ib1_1) | 1.88 %/V | 6.96 %/V |
| ss_hot | 3.1 µA | 611.2 mV (mr) | +4.56 % | 0.000 % | 35.2 V (ib1_1) | 2.84 %/V | 35.28 %/V |
| ss_hot | 15 µA | 683.9 mV (mr) | +2.68 % | 0.000 % | 46.4 V (ib1_1) | 2.16 %/V | 16.76 %/V |
| ss_hot | 72.58 µA | 763.2 mV (mr) | +0.89 % | 0.000 % | 46.6 V (ib2_1) | 2.15 %/V | 6.21 %/V |
| ss_cold | 3.1 µA | 857.8 mV (mr) | +3.48 % | 0.000 % | 27.0 V (ib2_1) | 3.71 %/V | 48.59 %/V |
| ss_cold | 15 µA | 900.2 mV (mr) | +1.82 % | 0.000 % | 38.2 V (ib1_1) | 2.62 %/V | 20.87 %/V |
| ss_cold | 72.58 µA | 951.0 mV (mr) | +0.43 % | 0.000 % | 44.1 V (ib1_1) | 2.27 %/V | 7.57 %/V |
| ff_cold | 3.1 µA | 807.3 mV (mr) | +6.38 % | 0.000 % | 27.9 V (ib2_1) | 3.59 %/V | 52.08 %/V |
| ff_cold | 15 µA | 849.7 mV (mr) | +3.80 % | 0.000 % | 41.1 V (ib2_1) | 2.43 %/V | 22.43 %/V |
| ff_cold | 72.58 µA | 900.5 mV (mr) | +2.01 % | 0.000 % | 54.7 V (ib1_1) | 1.83 %/V | 7.87 %/V |
| sf | 3.1 µA | 676.5 mV (mr) | +5.06 % | 0.000 % | 31.6 V (ib2_1) | 3.17 %/V | 43.24 %/V |
| sf | 15 µA | 731.1 mV (mr) | +2.99 % | +0.001 % | 44.3 V (ib1_1) | 2.26 %/V | 19.19 %/V |
| sf | 72.58 µA | 793.4 mV (mr) | +1.32 % | 0.000 % | 52.3 V (ib2_1) | 1.91 %/V | 6.91 %/V |
| fs | 3.1 µA | 789.3 mV (mr) | +5.25 % | 0.000 % | 31.5 V (ib2_1) | 3.18 %/V | 43.88 %/V |
| fs | 15 µA | 843.9 mV (mr) | +3.12 % | 0.000 % | 44.7 V (ib2_1) | 2.24 %/V | 19.62 %/V |
| fs | 72.58 µA | 906.4 mV (mr) | +1.44 % | 0.000 % | 53.8 V (ib1_1) | 1.86 %/V | 7.01 %/V |

The copy reads high at the low end of the range because the drains of mrc and of the sources sit
about 1.45 V further from their sources than the diodes' drains do. The ratio is exact to the
printed digit because every ib2 pin is a diode of eight units against the ib1 pin's one, so both
outputs of a cell sit at the same voltage. The tightest figures are at 3.1 µA: the copy at
ff_cold (+6.38 % against 10 %) and the supply figure at ss_cold (27.0 V against 20 V). At 1 MHz the
shared gate node of the PMOS sources no longer follows vdd, because the diode's gm is small against
the gate capacitance it drives. An output then moves by 35 to 52 % of its current per volt at the
low end of the range, against about 3 to 4 % at DC, and by 6 to 8 % at 72.58 µA.

Longer devices were tried for the copy error while the range was still 0.9375 to 60 µA and the
cells were the first cut's, each with the same command and a sizes file that changed only these lengths:

| nref L | pbias L | worst copy (ss_hot, 0.9375 µA) | least supply figure | check |
|---|---|---|---|---|
| 2 µm | 4 µm (kept) | +6.41 % | 20.4 V | pass |
| 4 µm | 4 µm | +6.21 % | 20.8 V | pass |
| 8 µm | 4 µm | +5.42 % | 22.8 V | pass |
| 8 µm | 8 µm | +5.90 % | 18.3 V (ss_cold, ib2_1) | fails the supply figure |

Longer NMOS devices gain less than a point of copy error for four times the area of mr and mrc,
so the first cut keeps 2 µm. The error moves the tuning map, not a row.

## Conditions of the benches

| condition | value |
|---|---|
| supply | vdd of the corner, drawn through the one source Vdd |
| vcm | vdd/2 from an ideal source held against vss, which does not follow vdd, through Rvs = 1 Ω and Rvl = 1 Ω; the psrr figures hold only for a vcm made so, not from a divider of vdd (see Pins) |
| iref | 15 µA from an ideal source off vdd, so the supply current counts it |
| vin | referred to the vcm source |
| load | 2 pF from vout to vss |

Every X pin returns its cell's signal current into vcm, so resistance in the vcm line puts a
feed-through on vout (second review, case 1, in *Design review of the plan*). The datasheet will
require that vcm be driven from at most 1 Ω, and Rvs is that value. Rvl stands for the on-chip vcm
line until the layout gives the extracted one. It is estimated as 20 squares of metal4, which is
0.94 Ω at the kit's typical 47 mΩ/□ and 1.12 Ω at its high corner.

## Benches and the decay judgement

An AC analysis linearises the network about its operating point and reads a cut-off even when the
network oscillates. Every wave_lp4 bench therefore starts with the same decay judgement, emitted
from one procedure of `tcl/odeladder/tb_wave.tcl`. It steps vin by 20 mV at 20 ns and runs a
transient to 3.4 µs with steps of at most 1 ns. It then reads the peak-to-peak swing of vout and of
one net of each delay-free ring (l1_b2, c1_b2 and l2_b2) in two fixed windows of 1.4 µs, early
from 0.6 to 2.0 µs and late from 2.0 to 3.4 µs.

| probe verdict | condition |
|---|---|
| decays | late swing ≤ 1 mV, and either late ≤ 0.5 × early or late ≤ 10 µV |
| does not decay | anything else |
| run fails | a probed net is missing, a swing measure fails, or the transient ends before 3.4 µs |

`decays = 1` only when every probe decays. The bench prints `early_P_mv`, `late_P_mv` and, when the
early swing is not zero, `ratio_P` for each probe P, then `decays`.

The judgement asks for a decay, not for a level at a fixed time. A stable filter's slower pole pair
sits at −0.383 ± j0.924 times ωc, so its swing falls by exp(−0.383·ωc·1.4 µs) from one window to the
next, which is 0.067 at 0.8 MHz and far less above. A mode that grows, or one that holds its
amplitude, keeps a ratio of 1 or more, whatever its level above the floor. The windows are fixed
and never follow the response's own cut-off, because short windows let the filter's own ringing
hide a slowly growing mode. Each window is longer than one period of the slower-decaying pole pair
at 0.8 MHz (1.35 µs), the lowest cut-off that a tune point is expected to reach. Below 0.8 MHz a
stable filter's own tail is still above 1 mV in the late window, so it reads decays = 0 there.

Note that ngspice reads a window that lies past the end of the transient as a swing of 0. The
judgement therefore checks the transient's last time point first and fails the run if it stops
short.

| bench | prints | when decays = 0 |
|---|---|---|
| ac | the judgement's figures; AC 10 kHz to 100 MHz: gain_db at 100 kHz, fc_mhz at −3.01 dB from it, atten_4fc_db, peak_db | fc_mhz = 0 and atten_4fc_db = 0, no AC |
| op | idd_ma (everything from vdd, the bias tree and iref included) and vos_mv = vout − vcm with vin at vcm | void |
| thd | a 1 MHz, 200 mVpp sine on vin, 5 µs at a fixed 0.5 ns step: vout_pp_mv and, by ngspice `fourier` over the last period, thd_pct (harmonics 2 to 9), hd2_pct, hd3_pct; spur_pct over the last three periods | void, and the sine is not run |
| noise | `noise` 10 kHz to 10 MHz at vout: vn_uvrms integrated over the band, vn_1m_nv at 1 MHz | void |
| psrr | AC at 1 MHz from vin, then from vdd: gain_1m_db, vdd_gain_1m_db and psrr_1m_db, their difference | void |

A void figure rests on a measure that cannot succeed, so ngspice fails it and the run prints no
value for it, and its row fails as a figure. Without the judgement an oscillating network passes
the psrr and noise rows (finding DR-15).

Two more checks void the figures of a network that decays. `fourier` reads only the harmonic
bins of one period, so a spur or an oscillation between them would read as low distortion. The
thd bench therefore sums the power at dc and at harmonics 1 to 9 over the last three periods on a
uniform grid and compares it with the whole. The rest, as an rms against the fundamental's, is
spur_pct, and above 0.1 % the harmonic figures are void. The kit gives a fully-on
`nfet_g5v0d10v5` negative thermal noise, which ngspice reports as a density of nan, so the noise
is void unless the density is positive over the whole band.

### Calibration of the judgement

Each case is worked out in its case file, by hand or by a second simulation, and read by
`tests/wave_benches.test`. The stand-ins are a 0 dB passive ladder read as twice its load voltage
(`wave_ladder.spice`, its ring nets being the ladder's voltage waves), the emitted cascade on
behavioural cells scaled in gm (`wave_behavioural.spice`), the same with cells that add a mode
(`wave_modes.spice`), and damped sines (`wave_decay.spice`).

| case | hand or second figure | read | decays | test |
|---|---|---|---|---|
| 0 dB ladder at 0.8 MHz | vout 11.440 / 0.5375 mV, ratio 0.047 (numpy, analytic step response) | 11.44 / 0.538 mV, 0.047 | 1 | wb-1.5 |
| 0 dB ladder at 1, 2.5, 3.5, 5, 7.5 and 15 MHz | ratio below 0.034 | late vout 0.21 mV at 1 MHz, below 0.2 µV from 2.5 MHz up | 1 | wb-1.5 |
| 0 dB ladder at 20 and 25 MHz, the tune bench's top | ratio below 0.034 | | 1 | wb-1.5 |
| behavioural cascade, gm·Rx = 1, scaled to 0.8 to 24 MHz | fc = the scale within the rounding of the counts | 0.80 to 24.0 MHz | 1 | wb-2.4 |
| behavioural cascade, gm·Rx = 0.71, at 25 MHz | poles in the right half-plane | | 0 | wb-3.4 |
| −6 dB ladder at 5 and 1.5 MHz | 48.16 dB at 4·fc | 4.999 and 1.50 MHz | 1 | wb-1.1, wb-1.2 |
| −6 dB ladder at 0.5 MHz, below the range | late vout 1.20 mV (numpy) | 1.196 mV | 0 | wb-1.3 |
| behavioural cascade, gm·Rx = 0.71 | poles in the right half-plane | ratio 1, hundreds of mV | 0 | wb-3.1 |
| a ring of two cells near 140 MHz, Q 1.1, in a stable filter | about 1 mV pp on l1_b2 (0.64 mV at a 0.1 ns step) | 0.98 mV pp, ratio 1.00, vout decays | 0 | wb-4.1 |
| the same ring at Q 1.05, just past marginal | ratio 1 | 0.52 mV pp, ratio 1.00 | 0 | wb-4.2 |
| a mode at +0.16 ± j3 MHz on vout, 5 MHz filter | grows 4.09 times a window | 2.35 then 9.66 mV, ratio 4.12 | 0 | wb-4.3 |
| the same mode on l2_b2, 7.5 MHz filter | 4.09 | ratio 3.81 | 0 | wb-4.4 |
| the same mode on l2_b2, 20 MHz filter | 4.09 | within 10 % of 4.09 | 0 | wb-4.5 |
| damped sines, ratio 0.49 and 0.51 (on vout and on c1_b2) | exact, the windows hold two whole periods | 0.490 and 0.510 | 1 and 0 | wb-1.6 |
| damped sines, late swing 0.99 and 1.01 mV | exact | 0.990 and 1.010 mV | 1 and 0 | wb-1.7 |
| held sines, late swing 9.9 and 10.1 µV | exact | 9.90 and 10.10 µV | 1 and 0 | wb-1.8 |
| one probe past the ratio, on vout or on l2_b2 | | | 0 and 0 | wb-1.9 |
| a missing ring net, a failed swing measure, a transient that stops at 3 µs | | the run fails | | wb-1.4, wb-1.10, wb-1.11 |

The old guard (the swing from 350 to 500 ns at most 1 mV, on vout and l1_b2 only) read decays = 1
on the growing mode (0.44 mV on vout, which grows to a 93 mV pp limit cycle) and on the 140 MHz ring
(0.76 mV on l1_b2 at its 0.1 ns step), and decays = 0 on the stable ladder at 1.5 MHz.

The time step was calibrated on the first cut at tt and on the stand-in ring. At steps of at most
0.5, 1, 2 and 4 ns the first cut reads l1_b2 522, 526, 570 and 512 mV pp and a vout ratio of
1.00, 1.00, 0.82 and 0.71. 1 ns is the largest step that reads the 148 MHz oscillation as the
0.5 ns run does (within 1 %). On the stand-in ring, the Q at which the ring stops decaying lies
between 1.03 and 1.035 at steps of 0.1, 1 and 2 ns alike, so the 1 ns step does not damp a
marginal mode. Saving only the probed nets did not shorten the run (28.3 s against 28.7 s, one
pair of runs side by side on a loaded machine), so the benches save every net.

One ac run of the first cut at tt, pinned to one core, takes 22.1 s with the judgement and 20.0 s
with the old guard (the project's runner, one run each, side by side on two cores while other runs
used the rest of the machine). The whole CI time is in *CI budget*.

## Tune bench

The tune bench (`benches/tune.sp`) runs the 13 points of the control range in one ngspice run per
corner. iref is altered between points, and every point gets the ac bench's decay judgement with
its fixed windows and then the ac bench's AC and figures. The AC runs even where the network does
not decay, so the map shows where such a point's cut-off would lie (that of the linearised
network). The deck prints one line a point and the post, `bin/odeladder tunefigures`, turns the
lines into the rows' figures.

| point | iref | times nominal |
|---|---|---|
| 1 | 3.1 µA | 0.2067 |
| 4 | 6.819 µA | 0.4546 |
| 7 | 15 µA | 1 |
| 10 | 33.00 µA | 2.200 |
| 13 | 72.58 µA | 4.839 |

The points are log-spaced 1.30053 apart, and nominal must be one of them, so the high end of the
range is the square of nominal over the low end. A point is valid when it decays, peaks at most
1 dB, has a gain within 1 dB of the nominal point's and attenuates at least 40 dB at 4·fc.

| figure | meaning |
|---|---|
| unstable_points | points that do not decay (row tune_stable) |
| valid_points | points that are valid |
| fc_low_mhz, iref_low_ua | the least fc of the valid points and its iref (row tune_low) |
| fc_high_mhz, iref_high_ua | the greatest fc of the valid points and its iref (row tune_high) |
| iref_2p5_ua, iref_7p5_ua | where fc crosses 2.5 and 7.5 MHz, with fc and iref both in log between neighbouring valid points |

With no valid point the four fc and iref figures are not printed, so the tune rows fail as
unmeasured. Printing 0 there, as the plan had it, would pass tune_low, whose only limit is a
maximum. A crossing that the valid points do not reach gets a note in place of its figure. The run
fails on a missing, repeated, out-of-order or garbled point line, on a point that ran at another
iref than its own, and on a point whose cut-off lies below 0.8 MHz, the lowest the decay judgement
is calibrated for. That holds whether the point decays or not, because a stable network there reads
as not decaying. A cut-off above 25 MHz fails as well, because the sweep ends at 4·fc there.

### Calibration of the tune bench

`tests/tune.test` reads the post on point lines written for each case and the whole bench on
`tests/cases/wave_tuned.spice`. That is the behavioural cascade with γ·gm set by the bias through
the first cut's law (ports bench at tt, interpolated in log-log). The committed capacitor counts
are sized at the landed cell's γ·gm (1001.13 µS for the second cut), so the test replaces them in
its copy of the network by the counts sized at the law's 1052.63 µS: the nominal point sits at
5 MHz and fc = 5 MHz · g/1052.63 whatever cell is landed.

| case | by hand | read | test |
|---|---|---|---|
| first-cut law, 13 points | fc from 1.2743 to 13.266 MHz | within 0.1 % at every point, all valid | tu-6.1 |
| crossings of the same | 6.4623 and 26.763 µA | within the capacitor rounding | tu-6.2 |
| gm·Rx 0.71 above 4.2 times nominal | point 13 oscillates | unstable, counted once | tu-6.3 |
| DR-31 mode (kick 1/20) at point 9, put at 7.5 MHz | grows | 7.504 MHz, unstable | tu-6.3, tu-6.4 |
| peak 1.05 and 0.95 dB at 1 MHz (points 6 and 5) | 1.05 and 0.95 dB | 1.042 and 0.942 dB, not valid and valid | tu-6.4 |
| gain +1.05, −1.05 and −0.95 dB (points 8, 4 and 10) | as planted | +1.035, −1.040 and −0.928 dB | tu-6.4 |
| band-pass at 40 MHz at point 11 | attenuation below 40 dB | 38.55 dB, not valid | tu-6.4 |
| crossings across the invalid points | log-log between points 3 and 5, and 7 and 10 | within 1e-5 | tu-6.5 |
| law spanning 2.51 to 7.49 MHz, and 2.49 to 7.51 MHz | the ends | within 0.003 and 0.009 MHz | tu-6.6, tu-6.7 |
| the first-cut law at 0.6 times, point 1 at 0.76 MHz | below the range | the run fails | tu-6.8 |
| peak 1.0000 / 1.0001, gain ±1.0000 / ±1.0001 from nominal, attenuation 40.000 / 39.999 dB | valid / not valid | as by hand | tu-3.1 to tu-3.3 |
| 2.5 MHz between 2.4 and 2.6 MHz at points 3 and 4 | 5.99525 µA | as by hand | tu-4.4 |
| 7.5 MHz between points 9 and 11 across an invalid point 10 | 31.905 µA | as by hand | tu-4.5 |
| least and greatest fc in both orders, and equal least fc | | the right point, the lower iref | tu-4.1 to tu-4.3 |

The vcm line's 2 Ω carries the shaped output cell's X current, so the planted gains and peaks read
up to 0.02 dB nearer 0 than planted. The planted mode's kick is 1/20 of the DR-31 case's, because
the damped mode still answers the step at every other point and moves their gain. Gating the kick
by the bias instead stopped the operating point from converging.

One tune run of the first cut takes 327 to 412 s of one core per corner (six corners side by side
on eight cores), against 22 s for the ac bench.

## Control range

The control range runs from 0.75 times the lowest iref of 2.5 MHz to 1.25 times the highest iref of
7.5 MHz over the corners. The first cut's network does not decay, so the crossings come from the
behavioural cascade driven by the cell's own γ·gm. The ports bench reads γ·gm at every tune point
and corner, and the tune bench runs on `tests/cases/wave_tuned.spice` with those 13 values as its
law and the corner's MIM unit (179.96, 206.05 and 234.06 fF at low, typical and high).

Run: `tclsh doc/tune_map.tcl --jobs 6` (`make tunemap` runs it with four jobs) on the views
committed with this page (130 s on six cores).

γ·gm of the first cut and fc of the behavioural cascade at each tune point (every point decays):

| iref (µA) | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3.1 | 268.5 µS, 1.276 MHz | 201.5 µS, 0.843 MHz | 324.1 µS, 1.356 MHz | 350.9 µS, 1.909 MHz | 269.6 µS, 1.281 MHz | 267.6 µS, 1.272 MHz |
| 4.032 | 343.9 µS, 1.634 MHz | 258.2 µS, 1.081 MHz | 414.9 µS, 1.736 MHz | 448.5 µS, 2.440 MHz | 345.2 µS, 1.641 MHz | 342.6 µS, 1.628 MHz |
| 5.243 | 437.6 µS, 2.080 MHz | 328.9 µS, 1.376 MHz | 527.4 µS, 2.207 MHz | 569.8 µS, 3.100 MHz | 439.3 µS, 2.088 MHz | 436.1 µS, 2.072 MHz |
| 6.819 | 552.8 µS, 2.627 MHz | 415.8 µS, 1.740 MHz | 665.1 µS, 2.783 MHz | 718.4 µS, 3.908 MHz | 554.8 µS, 2.637 MHz | 550.8 µS, 2.618 MHz |
| 8.868 | 692.1 µS, 3.289 MHz | 521.0 µS, 2.180 MHz | 831.1 µS, 3.478 MHz | 898.0 µS, 4.885 MHz | 694.6 µS, 3.301 MHz | 689.8 µS, 3.278 MHz |
| 11.53 | 858.2 µS, 4.079 MHz | 646.6 µS, 2.706 MHz | 1027.8 µS, 4.301 MHz | 1111.4 µS, 6.046 MHz | 861.1 µS, 4.092 MHz | 855.3 µS, 4.065 MHz |
| 15 | 1052.6 µS, 5.003 MHz | 793.8 µS, 3.322 MHz | 1257.2 µS, 5.261 MHz | 1360.7 µS, 7.403 MHz | 1056.0 µS, 5.019 MHz | 1049.3 µS, 4.987 MHz |
| 19.51 | 1276.5 µS, 6.066 MHz | 963.3 µS, 4.031 MHz | 1519.8 µS, 6.359 MHz | 1647.0 µS, 8.960 MHz | 1280.3 µS, 6.084 MHz | 1272.6 µS, 6.048 MHz |
| 25.37 | 1529.6 µS, 7.270 MHz | 1155.0 µS, 4.833 MHz | 1815.2 µS, 7.596 MHz | 1970.0 µS, 10.718 MHz | 1533.8 µS, 7.290 MHz | 1525.1 µS, 7.249 MHz |
| 33 | 1810.8 µS, 8.605 MHz | 1367.6 µS, 5.723 MHz | 2141.7 µS, 8.962 MHz | 2328.0 µS, 12.664 MHz | 1815.4 µS, 8.628 MHz | 1805.6 µS, 8.581 MHz |
| 42.91 | 2118.0 µS, 10.066 MHz | 1599.0 µS, 6.691 MHz | 2496.6 µS, 10.448 MHz | 2718.8 µS, 14.792 MHz | 2123.0 µS, 10.089 MHz | 2112.0 µS, 10.038 MHz |
| 55.81 | 2448.4 µS, 11.636 MHz | 1845.8 µS, 7.724 MHz | 2876.5 µS, 12.038 MHz | 3139.4 µS, 17.078 MHz | 2453.8 µS, 11.662 MHz | 2441.5 µS, 11.603 MHz |
| 72.58 | 2799.2 µS, 13.303 MHz | 2103.5 µS, 8.802 MHz | 3277.4 µS, 13.714 MHz | 3587.0 µS, 19.515 MHz | 2805.0 µS, 13.330 MHz | 2790.8 µS, 13.263 MHz |

| corner | iref of 2.5 MHz | iref of 7.5 MHz |
|---|---|---|
| tt | 6.448 µA | 26.63 µA |
| ss_hot | 10.47 µA | 52.88 µA |
| ss_cold | 6.039 µA | 24.9 µA |
| ff_cold | 4.141 µA | 15.27 µA |
| sf | 6.421 µA | 26.52 µA |
| fs | 6.475 µA | 26.75 µA |

The rule gives 3.106 to 66.11 µA (0.75 × 4.141 µA at ff_cold, 1.25 × 52.88 µA at ss_hot). With
nominal among 13 log-spaced points the range becomes 3.1 to 72.58 µA, so the top lies 10 % above the
rule's. The lowest point reads 0.843 MHz at ss_hot, 5 % above the decay judgement's floor. The
bias tree copies iref 0.4 to 6.3 % high into IB1, which moves fc by up to 5 % at the low end, and
this map leaves that out. The headroom check judges the 13 points at every corner; the first
cut kept too little at the top point, the second cut keeps 106.1 mV (*dvcccta*, section
Headroom). The range stays where the first cut's map placed it: the second cut's own map, which
by the rule would ask up to about 131 µA, is in section *Tune map of the second cut*.

## Figures

Run: `signoff run signoff/wave_lp4.toml` on the schematic netlist of the views committed with this
page, with the second cut of *dvcccta*, at the six locked corners and in 30 mismatch samples at
tt (SIGNOFF OPEN once `signoff/pending` holds the rows below; 4 min 8 s on 6 cores, 23 min 54 s of
CPU). The network decays at every corner and in every sample. The swings of the decay judgement
are peak to peak, early from 0.6 to 2.0 µs and late from 2.0 to 3.4 µs.

| corner | vout early / late | l2_b2 early / late | fc_mhz | gain_db | peak_db | atten_4fc_db |
|---|---|---|---|---|---|---|
| tt | 0.272 mV / 9.7e-6 mV | 0.295 mV / 1.1e-5 mV | 4.610 | −0.23 | 1.07 | 51.57 |
| ss_hot | 0.599 mV / 1.5e-4 mV | 0.391 mV / 1.7e-4 mV | 3.059 | −1.25 | 0.44 | 49.72 |
| ss_cold | 0.107 mV / 1.8e-7 mV | 0.101 mV / 2.0e-7 mV | 4.808 | −1.41 | 0.51 | 48.97 |
| ff_cold | 0.161 mV / 1.5e-6 mV | 0.170 mV / 1.3e-6 mV | 6.789 | +1.04 | 2.30 | 53.70 |
| sf | 0.233 mV / 6.0e-6 mV | 0.254 mV / 6.5e-6 mV | 4.606 | −0.41 | 0.99 | 51.31 |
| fs | 0.323 mV / 1.7e-5 mV | 0.346 mV / 1.8e-5 mV | 4.613 | −0.02 | 1.17 | 51.88 |
| 30 samples at tt | | late up to 1.5e-3 mV (l1_b2) | 4.221 to 4.770 | −1.03 to +1.38 | 0.53 to 2.22 | 49.34 to 55.22 |

| corner | thd_pct (HD2, HD3) | vn_uvrms | psrr_1m_db | idd_ma | vos_mv |
|---|---|---|---|---|---|
| tt | 13.56 (4.88, 12.08) | 208.0 | 32.57 | 18.24 | +5.85 |
| ss_hot | 6.98 (2.55, 6.45) | 225.0 | 27.54 | 18.11 | +8.22 |
| ss_cold | void: 0.173 % between the bins | 160.2 | 30.13 | 17.75 | +3.75 |
| ff_cold | void: 6.91 % between the bins | 202.5 | 41.92 | 18.51 | +2.53 |
| sf | void: 0.137 % between the bins | 204.8 | 33.73 | 18.26 | +1.52 |
| fs | 12.88 (2.39, 12.20) | 211.9 | 31.70 | 18.22 | +10.25 |
| 30 samples at tt (op) | | | | 17.42 to 19.08 | −39.0 to +55.7 (σ 21.9) |

Read against the specification: the cut-off at tt (4.61 MHz, 4.5 to 5.5), the attenuation
(48.97 dB and more, at least 40) and the noise (225.0 µVrms and less, at most 300) are met on the
schematic netlist. The cut-off sits 2.4 % above the row's floor, so 12 of the 30 samples fall
below 4.5 MHz (cutoff_mismatch). The capacitors are sized for 5 MHz at the cell's γ·gm at tt, and
the port poles of the second cut (about −3.8° at 5 MHz for the Y transfers) and its k pull the
cut-off down; the study's attempt 5, whose Y transfers turn −1.64° (schematic), read 5.06 MHz at
tt with capacitors sized at its own γ·gm. The cut-off row fails at tt once the extracted *dvcccta*
replaces the schematic cell: extraction leaves γ·gm, and so the counts, unchanged, while the
extracted wiring loads every integrating node and slows the Y transfers. The wave_lp4 sign-off
runs on the schematic netlist only, so it does not show this. The correction for Cz and wiring and
the predistortion of Cd are build steps 5 and 6; attenuation and noise wait for the layout. The
schematic netlist gives every transistor `m=` without the kit's `mult=`, so a device of several
copies draws one mismatch value for all of them, and the spreads of the 30 samples (fc and offset)
are overstated. THD is far over its 1 % (DR-21, the linearity study of build step 3c), and at
three corners the thd bench voids its figure because more than 0.1 % of the output lies between
the harmonic bins. psrr misses 30 dB at ss_hot only, with vcm held against vss (section Conditions
of the benches). The stretch rows (supply current 5 mA, offset ±20 mV at 3σ, psrr 40 dB) are
missed. Each of these stands in `signoff/pending`.

At 0.25 and 4 times nominal bias, at ss_hot and ff_cold, the network decays too. Run: the ac
decks of the signoff run above (`run.sp` and `cells.spice` of `spec/ac/ss_hot` and
`spec/ac/ff_cold`), copied with the `Iref` source set to 3.75 µA and 60 µA, one ngspice run each:

| corner, iref | decays | fc_mhz | gain_db | peak_db | atten_4fc_db |
|---|---|---|---|---|---|
| ss_hot, 3.75 µA | 1 | 1.012 | +0.97 | 0.98 | 53.22 |
| ss_hot, 60 µA | 1 | 6.512 | −5.57 | 0.00 | 41.72 |
| ff_cold, 3.75 µA | 1 | 2.325 | +3.77 | 4.49 | 58.01 |
| ff_cold, 60 µA | 1 | 14.805 | −1.81 | 0.93 | 45.47 |

The decay judgement watches vout and the ring nets l1_b2, c1_b2 and l2_b2. The nodes that drive
one gate (the inverters) or none (B1 of the first element) are not watched on their own; the
network is linear about its operating point, so a growing mode would show on the watched nets
unless it were hidden from all four, which this page does not rule out by a run.

### Figures of the first cut

The same run on the first cut's views (660 s on 8 cores with the tune bench):

The judgement reads the same in every bench, because each runs the same step on the same circuit.
The swings are peak to peak, early from 0.6 to 2.0 µs and late from 2.0 to 3.4 µs.

| corner | decays | vout early / late | l1_b2 early / late | c1_b2 early / late | l2_b2 early / late | fc_mhz | op, thd, noise, psrr |
|---|---|---|---|---|---|---|---|
| tt | 0 | 9.93 / 9.93 mV | 525.9 / 525.9 mV | 528.9 / 528.9 mV | 462.3 / 462.2 mV | 0 | void |
| ss_hot | 0 | 9.39 / 9.21 mV | 620.1 / 620.1 mV | 622.6 / 622.4 mV | 547.5 / 547.4 mV | 0 | void |
| ss_cold | 0 | 7.91 / 7.89 mV | 434.9 / 434.9 mV | 432.7 / 432.6 mV | 382.1 / 382.1 mV | 0 | void |
| ff_cold | 0 | 11.83 / 11.78 mV | 468.2 / 468.2 mV | 453.5 / 453.4 mV | 393.8 / 393.7 mV | 0 | void |
| sf | 0 | 9.78 / 9.70 mV | 528.3 / 528.1 mV | 531.4 / 531.8 mV | 461.2 / 460.9 mV | 0 | void |
| fs | 0 | 10.22 / 10.22 mV | 527.8 / 527.8 mV | 525.2 / 525.2 mV | 462.9 / 462.9 mV | 0 | void |
| 30 samples at tt (ac, op) | 0 in every one | late 6.6 to 54.2 mV | late 409 to 578 mV | late 454 to 560 mV | late 337 to 496 mV | 0 | void |

The network does not decay anywhere. Every ring node holds a swing of about half a volt with a
ratio of 1.00, which is the oscillation of the delay-free rings that the first cut's stage peaking
causes (findings DR-12 and DR-16 in *Design review of the plan*). The cutoff, cutoff_mismatch and
attenuation rows fail as figures, the psrr, thd and noise rows and the three stretch rows get no
figure, and the thd bench runs no sine. Each of these stands in `signoff/pending`.

### Tune map of the second cut

The tune bench in the same signoff run. Each entry is fc in MHz, the gain in dB (vout/vin at
100 kHz) and the peak in dB; **v** marks a valid point (it decays, peaks at most 1 dB, its gain is
within 1 dB of the nominal point's and it attenuates at least 40 dB at 4·fc).

| iref (µA) | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3.1 | 1.300, +2.19, 2.02 | 0.849, +1.04, 0.98, **does not decay** | 1.345, +0.53, 0.88 | 1.967, +4.05, 4.84 | 1.306, +2.26, 2.05 | 1.295, +2.27, 2.09 |
| 4.032 | 1.639, +1.81, 1.83 | 1.074, +0.72, 0.89 | 1.702, +0.26, 0.82 | 2.470, +3.53, 4.22 | 1.645, +1.83, 1.83 | 1.634, +1.91, 1.89 |
| 5.243 | 2.053, +1.43, 1.65 | 1.350, +0.39, 0.80 | 2.136, -0.02, 0.77 | 3.079, +3.04, 3.72 | 2.059, +1.41, 1.63 | 2.048, +1.55, 1.73 |
| 6.819 | 2.551, +1.04, 1.50 | 1.683, +0.05, 0.72 | 2.659, -0.32, 0.71 | 3.809, +2.54, 3.30 | 2.557, +0.98, 1.46 | 2.547, +1.18, 1.58 |
| 8.868 | 3.141, +0.65, 1.36 | 2.078, -0.33, 0.63 **v** | 3.276, -0.64, 0.65 **v** | 4.667, +2.05, 2.93 | 3.145, +0.55, 1.30 | 3.138, +0.81, 1.44 |
| 11.53 | 3.827, +0.22, 1.21 | 2.537, -0.76, 0.54 **v** | 3.993, -1.00, 0.58 **v** | 5.660, +1.55, 2.61 | 3.828, +0.08, 1.14 | 3.826, +0.41, 1.31 |
| 15 | 4.610, -0.23, 1.07 | 3.059, -1.25, 0.44 **v** | 4.808, -1.41, 0.51 **v** | 6.789, +1.04, 2.30 | 4.606, -0.41, 0.99 **v** | 4.613, -0.02, 1.17 |
| 19.51 | 5.487, -0.72, 0.92 **v** | 3.640, -1.82, 0.34 **v** | 5.715, -1.86, 0.42 **v** | 8.052, +0.51, 2.01 | 5.476, -0.94, 0.83 **v** | 5.495, -0.49, 1.02 |
| 25.37 | 6.449, -1.27, 0.76 | 4.267, -2.52, 0.22 | 6.704, -2.38, 0.33 **v** | 9.440, -0.04, 1.73 | 6.427, -1.52, 0.67 | 6.463, -1.02, 0.85 **v** |
| 33 | 7.480, -1.89, 0.59 | 4.920, -3.37, 0.11 | 7.756, -2.98, 0.22 | 10.941, -0.62, 1.44 | 7.446, -2.18, 0.50 | 7.503, -1.62, 0.67 |
| 42.91 | 8.562, -2.60, 0.41 | 5.574, -4.45, 0.02 | 8.841, -3.70, 0.11 | 12.538, -1.23, 1.16 | 8.512, -2.93, 0.32 | 8.595, -2.31, 0.48 |
| 55.81 | 9.663, -3.44, 0.23 | 6.189, -5.85, 0.00 | 9.921, -4.59, 0.02 | 14.211, -1.89, 0.89 | 9.589, -3.82, 0.16 | 9.707, -3.14, 0.29 |
| 72.58 | 10.741, -4.47, 0.07 | 6.707, -7.76, 0.00 | 10.937, -5.72, 0.00 | 15.931, -2.62, 0.61 | 10.634, -4.91, 0.03 | 10.793, -4.17, 0.11 |

| figure | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| unstable_points | 0 | 1 | 0 | 0 | 0 | 0 |
| valid_points | 1 | 4 | 5 | 0 | 2 | 1 |
| fc_low_mhz (iref) | 5.487 (19.51 µA) | 2.078 (8.868 µA) | 3.276 (8.868 µA) | not printed | 4.606 (15 µA) | 6.463 (25.37 µA) |
| fc_high_mhz (iref) | 5.487 (19.51 µA) | 3.640 (19.51 µA) | 6.704 (25.37 µA) | not printed | 5.476 (19.51 µA) | 6.463 (25.37 µA) |
| iref_2p5_ua | not reached | 11.31 | not reached | not reached | not reached | not reached |
| iref_7p5_ua | not reached | not reached | not reached | not reached | not reached | not reached |

The network decays at 77 of the 78 points; the one that reads decays = 0 is the lowest point at
ss_hot, at 0.849 MHz, 6 % above the 0.8 MHz floor of the decay judgement's calibration, peaking
0.98 dB. It decays, only too slowly for the fixed windows: the ac deck of the signoff run at
ss_hot, copied with `Iref` at 3.1 µA and the transient run to 12 µs, shows l1_b2 swinging 0.77 mV
pp from 2 to 4 µs, 0.060, 0.0044 and 3.1e-4 mV in the next three 2 µs windows and 2.1e-5 mV from
10 to 12 µs, a fall of about 13 times every 2 µs, while the judgement asks the late window
(2.0 to 3.4 µs) to hold at most half the early one's swing (0.6 to 2.0 µs), or less than
0.01 mV. So the
judgement, calibrated down to 0.8 MHz on stand-ins without this peaking, counts a stable point
unstable here, and tune_stable fails on it. That is a miss of the judgement near its floor, not
of the network; it stays counted until the judgement is calibrated on a peaked stand-in. The map has the first cut's second
defect still: the gain follows k to the tenth, and k falls with bias (*dvcccta*, section Stage
gain over bias), so the pass-band gain drops 6.7 dB from the bottom of the range to the top at tt
and 8.8 dB at ss_hot, and the peak falls with it (2.0 dB at the bottom, 0.07 dB at the top, tt).
Against the nominal point's gain and the 1 dB peak, few points are valid, and at ff_cold none
(every point below 55.81 µA peaks more than 1 dB, and the two from 55.81 µA up lie more than 1 dB below the
nominal gain). Read on fc alone, valid or not, ss_hot reaches 6.707 MHz at the top point, short of
7.5 MHz, and ff_cold crosses 2.5 MHz near 4.09 µA (by log interpolation between 4.032 and
5.243 µA). By the rule of section *Control range* that asks 3.07 µA at the bottom, 1 % under the
range's 3.1 µA, and at the top, extrapolating ss_hot's last two points (fc rising as iref to the
0.306), about 105 µA for 7.5 MHz and 131 µA with the spare current, where the tails' headroom is
already at 106 mV at 72.58 µA. The range is therefore not placed again for this cut: the cell
whose k holds over bias (stage_drift) and whose pairs reach the tune range (the linearity and
tuning study, build step 3c, DR-32) come first (pending `odeladder:wave_lp4:control_range`).

### Tune map of the first cut

The tune bench ran in the same signoff run. No point decays at any corner (unstable_points = 13
everywhere, every ring net holding 0.21 to 1.22 V pp with a ratio of 0.95 to 1.10), so no point is
valid and fc_low_mhz and fc_high_mhz are not printed. The AC still reads the linearised network at
each point, which is where the cut-off would lie if the rings were stable. The gain is vout/vin at
100 kHz.

| iref (µA) | tt | ss_hot | ss_cold | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| 3.1 | 1.246 MHz, +1.16 dB | 0.807 MHz, -0.13 dB | 1.313 MHz, -0.17 dB | 1.894 MHz, +3.26 dB | 1.257 MHz, +2.19 dB | 1.237 MHz, +0.33 dB |
| 4.032 | 1.591 MHz, +0.73 dB | 1.030 MHz, -0.45 dB | 1.676 MHz, -0.41 dB | 2.415 MHz, +2.49 dB | 1.604 MHz, +1.61 dB | 1.579 MHz, +0.01 dB |
| 5.243 | 2.016 MHz, +0.31 dB | 1.305 MHz, -0.79 dB | 2.124 MHz, -0.64 dB | 3.057 MHz, +1.80 dB | 2.032 MHz, +1.06 dB | 2.002 MHz, -0.31 dB |
| 6.819 | 2.534 MHz, -0.10 dB | 1.640 MHz, -1.14 dB | 2.669 MHz, -0.88 dB | 3.837 MHz, +1.16 dB | 2.552 MHz, +0.53 dB | 2.517 MHz, -0.63 dB |
| 8.868 | 3.154 MHz, -0.52 dB | 2.041 MHz, -1.52 dB | 3.320 MHz, -1.13 dB | 4.771 MHz, +0.58 dB | 3.174 MHz, +0.01 dB | 3.134 MHz, -0.96 dB |
| 11.53 | 3.883 MHz, -0.93 dB | 2.509 MHz, -1.93 dB | 4.084 MHz, -1.39 dB | 5.869 MHz, +0.04 dB | 3.905 MHz, -0.49 dB | 3.861 MHz, -1.31 dB |
| 15 | 4.721 MHz, -1.36 dB | 3.045 MHz, -2.39 dB | 4.961 MHz, -1.68 dB | 7.135 MHz, -0.46 dB | 4.746 MHz, -1.01 dB | 4.698 MHz, -1.67 dB |
| 19.51 | 5.667 MHz, -1.82 dB | 3.643 MHz, -2.92 dB | 5.950 MHz, -1.99 dB | 8.568 MHz, -0.95 dB | 5.692 MHz, -1.53 dB | 5.642 MHz, -2.07 dB |
| 25.37 | 6.709 MHz, -2.31 dB | 4.292 MHz, -3.53 dB | 7.037 MHz, -2.34 dB | 10.157 MHz, -1.43 dB | 6.734 MHz, -2.08 dB | 6.681 MHz, -2.51 dB |
| 33 | 7.829 MHz, -2.84 dB | 4.973 MHz, -4.26 dB | 8.205 MHz, -2.73 dB | 11.880 MHz, -1.90 dB | 7.851 MHz, -2.68 dB | 7.800 MHz, -3.00 dB |
| 42.91 | 9.002 MHz, -3.44 dB | 5.664 MHz, -5.12 dB | 9.428 MHz, -3.19 dB | 13.713 MHz, -2.39 dB | 9.019 MHz, -3.33 dB | 8.973 MHz, -3.55 dB |
| 55.81 | 10.199 MHz, -4.12 dB | 6.334 MHz, -6.16 dB | 10.673 MHz, -3.72 dB | 15.617 MHz, -2.91 dB | 10.206 MHz, -4.06 dB | 10.171 MHz, -4.19 dB |
| 72.58 | 11.376 MHz, -4.90 dB | 6.947 MHz, -7.43 dB | 11.893 MHz, -4.36 dB | 17.551 MHz, -3.47 dB | 11.366 MHz, -4.92 dB | 11.355 MHz, -4.93 dB |

The linearised map shows a second defect behind the oscillation. The pass-band gain falls 6.1 dB
from the bottom of the range to the top at tt and 7.3 dB at ss_hot, which is the cell's k drift
(stage_drift) raised to the tenth power by the cascade. Against the nominal point's gain only
points 5 to 9 at tt would be within 1 dB, and at ss_hot the top point reaches 6.95 MHz, short of
7.5 MHz, where the behavioural cascade with k = 1 reaches 8.80 MHz. Point 1 at ss_hot lies at
0.807 MHz, 0.8 % above the judgement's floor. The cell of build step 3b must hold its gain over
the range as well as stop the rings.

