# wave_lp4: the filter at schematic level

    wave_lp4 (vin vout vcm iref vdd vss)

wave_lp4 is the 4th-order Butterworth low-pass of `designs/wave_lp4.tcl` (0.7654, 1.8485,
1.8485, 0.7654, 5 MHz) built as a wave active filter. Every element of the ladder becomes four
`dvcccta` cells and one grounded MIM capacitor, and one bias tree feeds all sixteen cells from the
`iref` pin. `bin/odeladder emit wave_lp4` writes the schematic and symbol in `xschem/` and xschem
netlists them into `netlist/wave_lp4.spice`. There is no layout yet, so every figure below is
from the schematic netlist.

The first-cut cell makes this network oscillate at every corner (see Figures). The block is
therefore not usable yet, and the cell that settles in the network is the next build step.

## Pins

| pin | kind | meaning |
|---|---|---|
| vin | input | signal, referred to vcm; the source resistance of the ladder is the cells' Rx |
| vout | output | B2 of the last element, the load voltage times two, so the pass-band gain is 0 dB |
| vcm | reference | mid-supply, on every X pin and every unused input; see Conditions |
| iref | bias in | one reference current sunk by the bias tree, 15 µA nominal, 0.9375 to 60 µA for tuning |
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
| xl1_lossy | L1 | X = A1 − A2 | vin | c1_b1 | l1_x | Xxc_l1, 62 units |
| xl1_b1 | L1 | B1 = A1 − X | vin | l1_x | hp | |
| xl1_inv | L1 | −X | vcm | l1_x | l1_nx | |
| xl1_b2 | L1 | B2 = A2 + X | c1_b1 | l1_nx | l1_b2 | |
| xc1_inv | C1 | −A2 | vcm | l2_b1 | c1_na2 | |
| xc1_lossy | C1 | X = A1 + A2 | l1_b2 | c1_na2 | c1_x | Xxc_c1, 150 units |
| xc1_b1 | C1 | B1 = X − A1 | c1_x | l1_b2 | c1_b1 | |
| xc1_b2 | C1 | B2 = X − A2 | c1_x | l2_b1 | c1_b2 | |
| xl2_lossy | L2 | X = A1 − A2 | c1_b2 | c2_b1 | l2_x | Xxc_l2, 150 units |
| xl2_b1 | L2 | B1 = A1 − X | c1_b2 | l2_x | l2_b1 | |
| xl2_inv | L2 | −X | vcm | l2_x | l2_nx | |
| xl2_b2 | L2 | B2 = A2 + X | c2_b1 | l2_nx | l2_b2 | |
| xc2_inv | C2 | −A2 (A2 is vcm) | vcm | vcm | c2_na2 | |
| xc2_lossy | C2 | X = A1 + A2 | l2_b2 | c2_na2 | c2_x | Xxc_c2, 62 units |
| xc2_b1 | C2 | B1 = X − A1 | c2_x | l2_b2 | c2_b1 | |
| xc2_b2 | C2 | B2 = X − A2 | c2_x | vcm | vout | |

Cell n of this table takes ib1_n and ib2_n of the bias tree. The pairs xl1_b2 and xc1_b1, xl2_b2
and xc2_b1, and xc1_b2 with xl2_b1, each close a ring of two subtractors with no capacitor in it.
These delay-free rings are where the first cut oscillates, and the benches watch l1_b2 for that
reason. An element the emitter does not realise yet (series C, shunt L) is refused, named.

## Capacitors

Each element's capacitor is Cd = e·gm/(2·ω0) with gm the cell's γ·gm (`doc/equations.md`). It is
drawn as a number of equal `sky130_fd_pr__cap_mim_m3_1` units of 10 µm × 10 µm, top plate on the
lossy stage's z and bottom plate on vss, so the bottom plate's parasitic sits on ground.

`bin/odeladder mimunit` measures the unit on the kit's model (ngspice AC at 1 MHz) into
`sizes/mim_unit.tcl`, and `bin/odeladder capsize` runs the ports bench at tt for γ·gm and writes
the counts into `sizes/wave_lp4.tcl`. Both tables are generated, committed, and compared with
fresh ones by signoff's `rebuilt` check.

| quantity | value |
|---|---|
| γ·gm, ports bench at tt on `netlist/dvcccta.spice` | 1052.63 µS |
| MIM unit at the cap corners low / typical / high | 179.96 / 206.05 / 234.06 fF |

| element | e | wanted Cd | units | drawn Cd |
|---|---|---|---|---|
| L1 | 0.7654 | 12.823 pF | 62 | 12.775 pF |
| C1 | 1.8485 | 30.968 pF | 150 | 30.907 pF |
| L2 | 1.8485 | 30.968 pF | 150 | 30.907 pF |
| C2 | 0.7654 | 12.823 pF | 62 | 12.775 pF |

Counts are rounded to the nearest unit, so the drawn value is within half a unit of the wanted one
(−0.37 % and −0.20 % here). The correction for Cz and the wiring, and the predistortion for the
cells' excess phase, come later. The 424 units take about 4.2 × 10⁴ µm² of MIM.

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

The nominal iref is 15 µA, which gives IB1 = 15 µA and IB2 = 120 µA in every cell. The tuning
range is 1/16 to 4 times that (0.9375 to 60 µA, 64:1), because reaching 2.5 and 7.5 MHz at
ss_hot and ff_cold takes 34 to 53 : 1. At nominal bias the tree draws 2.19 mA from vdd with iref
included (16 × 135 µA, the copy and iref). No cascode is used because a PMOS cascode at 60 µA
leaves its drain below the cell's diode at ss, −40 °C and 3.0 V.

`bin/odeladder biastree` (`make biastree`) loads the tree with sixteen cells of
`netlist/dvcccta.spice`, each signal pin on vcm, at ss_cold and ss_hot, at both ends of the range
and at nominal. It judges the least |VDS| − |VDSAT| of every device of the tree (at least
100 mV), each ib1 against iref (within ±10 %), each cell's IB2/(8·IB1) (within ±0.5 %), and the
least I·ΔV/ΔI of every output for a 0.1 V supply step (at least 20 V, which is 0.5 % of current
for 0.1 V). The copy limit only catches a broken mirror. The map from iref to fc belongs to the
tune bench.

Run: `bin/odeladder biastree --netlist build/netlist/bias_tree.spice` on the views committed with
this page (15 s).

| corner | iref | least margin | ib1 against iref | IB2/(8·IB1) − 1 | least supply figure |
|---|---|---|---|---|---|
| ss_cold | 0.9375 µA | 819.9 mV (mr) | +5.18 % | 0.000 % | 20.4 V (ib1_1) |
| ss_cold | 15 µA | 900.2 mV (mr) | +1.78 % | 0.000 % | 38.3 V (ib1_1) |
| ss_cold | 60 µA | 943.2 mV (mr) | +0.56 % | 0.000 % | 44.1 V (ib1_1) |
| ss_hot | 0.9375 µA | 544.7 mV (mr) | +6.41 % | 0.000 % | 27.9 V (ib1_1) |
| ss_hot | 15 µA | 683.9 mV (mr) | +2.62 % | 0.000 % | 46.2 V (ib1_1) |
| ss_hot | 60 µA | 751.5 mV (mr) | +1.07 % | 0.000 % | 47.6 V (ib1_1) |

The copy reads high at the low end of the range because the drains of mrc and of the sources sit
about 1.45 V further from their sources than the diodes' drains do. The ratio is exact to the
printed digit because every ib2 pin is a diode of eight units against the ib1 pin's one, so both
outputs of a cell sit at the same voltage. The least supply figure at ss_cold and 0.9375 µA
(20.4 V) is the tightest margin of the check.

Longer devices were tried for the copy error, each with the same command and a sizes file that
changed only these lengths:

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
| vcm | vdd/2 from an ideal source through Rvs = 1 Ω and Rvl = 1 Ω |
| iref | 15 µA from an ideal source off vdd, so the supply current counts it |
| vin | referred to the vcm source |
| load | 2 pF from vout to vss |

Every X pin returns its cell's signal current into vcm, so resistance in the vcm line puts a
feed-through on vout (second review, case 1, in *Design review of the plan*). The datasheet will
require that vcm be driven from at most 1 Ω, and Rvs is that value. Rvl stands for the on-chip vcm
line until the layout gives the extracted one. It is estimated as 20 squares of metal4, which is
0.94 Ω at the kit's typical 47 mΩ/□ and 1.12 Ω at its high corner.

## Benches and the settle guard

An AC analysis linearises the network about its operating point and reads a cut-off even when the
network oscillates. Every wave_lp4 bench therefore starts with the same settle guard, emitted
from one procedure of `tcl/odeladder/tb_wave.tcl`. It steps vin by 20 mV at 20 ns, runs a
transient to 500 ns with steps of at most 0.1 ns, and measures the peak-to-peak swing of vout and
of l1_b2 from 350 to 500 ns. `decays = 1` only when both are at most 1 mV.

| bench | prints | when decays = 0 |
|---|---|---|
| ac | decays, settle_vout_mv, settle_ring_mv; AC 10 kHz to 100 MHz: gain_db at 100 kHz, fc_mhz at −3.01 dB from it, atten_4fc_db, peak_db | fc_mhz = 0 and atten_4fc_db = 0, no AC |
| op | idd_ma (everything from vdd, the bias tree and iref included) and vos_mv = vout − vcm with vin at vcm | void |
| thd | a 1 MHz, 200 mVpp sine on vin, 5 µs at a fixed 0.5 ns step: vout_pp_mv and, by ngspice `fourier` over the last period, thd_pct (harmonics 2 to 9), hd2_pct, hd3_pct; spur_pct over the last three periods | void, and the sine is not run |
| noise | `noise` 10 kHz to 10 MHz at vout: vn_uvrms integrated over the band, vn_1m_nv at 1 MHz | void |
| psrr | AC at 1 MHz from vin, then from vdd: gain_1m_db, vdd_gain_1m_db and psrr_1m_db, their difference | void |

A void figure rests on a measure that cannot succeed, so ngspice fails it and the run prints no
value for it, and its row fails as a figure. Without the guard an oscillating network passes the
psrr and noise rows (finding DR-15).

Two more checks void the figures of a network that settles. `fourier` reads only the harmonic
bins of one period, so a spur or an oscillation between them would read as low distortion. The
thd bench therefore sums the power at dc and at harmonics 1 to 9 over the last three periods on a
uniform grid and compares it with the whole. The rest, as an rms against the fundamental's, is
spur_pct, and above 0.1 % the harmonic figures are void. The kit gives a fully-on
`nfet_g5v0d10v5` negative thermal noise, which ngspice reports as a density of nan, so the noise
is void unless the density is positive over the whole band.

Each method is calibrated on a circuit of `tests/cases/` whose answer is worked out by hand in
the case file.

| bench | circuit | hand figures | read | test |
|---|---|---|---|---|
| ac | passive doubly terminated LC ladder at 5 MHz | decays 1, −6.02 dB, 5.00 MHz, 48.16 dB | within 0.03 dB, 0.5 %, 0.2 dB | `tests/wave_benches.test` wb-1.1 |
| ac | the emitted cascade on behavioural cells | decays 1, 0 dB, 5.00 MHz, 48.40 dB | within the rounding of the counts | wb-2.2 |
| ac, op | the same with gm·Rx = 0.71 (k = 1.41) | decays 0, fc_mhz 0; op void | as stated, although the AC alone reads 4.59 MHz and 45.7 dB | wb-3.1 to wb-3.3 |
| thd | x + 0.4·x² + 2·x³ | THD 2.0311 %, HD2 1.9704 %, HD3 0.4926 % | within 0.001 % | `tests/signal_benches.test` thd-1.2 |
| thd | x + a3·x³ just past and just inside 1 % | 1.0100 % and 0.9900 % | within 0.0002 % | thd-1.3 |
| thd | a linear stand-in | THD 0 | below 0.01 % | thd-1.1 |
| thd | spurs at 4/3 MHz of 0.11 and 0.09 % | void and printed | spur_pct within 0.001 % | thd-1.4, thd-1.5 |
| thd | an oscillation of 1 % at 149 MHz that starts after the guard | void | spur_pct within 5 % of 1 % | thd-1.6 |
| noise | 10 kΩ with 10 pF | 19.264 µVrms, 10.902 nV/√Hz at 1 MHz | within 0.3 % | noise-1.1 |
| noise | a fully-on nfet_g5v0d10v5 across the output | void | void | noise-1.2 |
| psrr | a divider from vin and vdd just past and just inside 30 dB | 29.99 and 30.01 dB | within 0.0005 dB | psrr-1.1 |
| thd, noise, psrr | the behavioural cascade with gm·Rx = 0.71 | void | void | planted-thd, planted-noise, planted-psrr |

## Figures

Run: `signoff run signoff/wave_lp4.toml` on the schematic netlist of the views committed with this
page, at the six locked corners and in 30 mismatch samples at tt (SIGNOFF OPEN). The settle
guard reads the same in every bench, because each runs the same step on the same circuit.

| corner | decays | vout swing, 350 to 500 ns | l1_b2 swing | fc_mhz | atten_4fc_db | op, thd, noise, psrr |
|---|---|---|---|---|---|---|
| tt | 0 | 10.39 mV | 525.6 mV | 0 | 0 | void |
| ss_hot | 0 | 10.11 mV | 626.5 mV | 0 | 0 | void |
| ss_cold | 0 | 8.09 mV | 432.8 mV | 0 | 0 | void |
| ff_cold | 0 | 11.07 mV | 449.5 mV | 0 | 0 | void |
| sf | 0 | 10.50 mV | 529.9 mV | 0 | 0 | void |
| fs | 0 | 10.28 mV | 521.5 mV | 0 | 0 | void |
| 30 samples at tt (ac, op) | 0 in every one | 7.92 to 22.46 mV | 462.6 to 570.4 mV | 0 | | void |

The network does not settle anywhere. The ring node swings about half a volt, which is the
oscillation of the delay-free rings that the first cut's stage peaking causes (findings DR-12 and
DR-16 in *Design review of the plan*). The cutoff, cutoff_mismatch and attenuation rows fail as
figures, the psrr, thd and noise rows and the three stretch rows get no figure, and the thd bench
runs no sine. The tune rows wait for their bench. Each of these stands in `signoff/pending`.
