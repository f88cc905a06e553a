# layout/ -- Magic layout generator of the dvcccta cell

    make layout        # or, from the project root:
    ODELADDER_SIZES=sizes/dvcccta.tcl ODELADDER_BUILD=build/layout \
      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dvcccta.tcl </dev/null
    tclsh tests/layout.test

| file | what |
|---|---|
| `floorplan.tcl` | plain Tcl: the rows of unit devices (order, dummies) from the device table of `tcl/odeladder/dvcccta.tcl` |
| `dvcccta.tcl` | Magic: draws the rows with the kit's generator, routes, rings, pins; writes `dvcccta.mag` (and the generator's `sky130_fd_pr__*.mag` device cells beside it) and `dvcccta.gds` |

Output goes through a temporary folder in `$ODELADDER_BUILD` and is renamed at the end; old views are
removed first. A missing sizes file, or a garbled or missing value, prints `layout: sizes: PATH: ...`
on stderr, exits 1 and leaves no `dvcccta.gds`/`.mag`.

## Construction

A unit is one instance of `sky130::sky130_fd_pr__{n,p}fet_g5v0d10v5` (`magic::gencell_create`,
`nf` fingers of `w_um` x `l_um`, gate contacts on top, no own guard ring). Units sit in rows with a
0.6 um diffusion gap. Per row: a met2 bundle below for source/drain nets and one above for gate nets,
one 0.4 um track per net at 0.8 um pitch, met1 stubs with via1 from each stripe and from the gate bar.
Terminals on the supply (vss in NMOS rows, vdd in PMOS rows) take a met1 stub straight to a met1 rail
on a tap: the ring sides and a tap strip in the 1.6 um gap between rows (this also keeps every
diffusion within 15 um of a tap, LU.2/LU.3). Nets on more than one track, and all pins, get a 0.5 um
met3 strap (1.3 um pitch) with via2 on each of their tracks; a pin's strap runs to the top edge,
where it is labelled and made a port (order `y1 y2 vcm x z o ib1 ib2 vdd vss`). NMOS rows are inside
one closed p+ (mvpsd) ring, PMOS rows in an n-well inside one closed n+ (mvnsd) ring, both drawn by
the kit's `sky130::guard_ring`.

Rows, bottom to top, for `sizes/dvcccta.tcl` (D: dummy unit, gate/source/drain on the row's supply):

| row | kind | w/l/nf (um) | units | sequence |
|---|---|---|---|---|
| 0 | nfet | 15 / 2 / 4 | 18 | D mt3 mr mt3 mb2 mt3 mr mt3 mb2 mt3 mr mt3 mb2 mt3 mr mt3 mb2 D |
| 1 | nfet | 15 / 2 / 4 | 18 | D mb2 mt3 mr mt3 mb2 mt3 mr mt3 mb2 mt3 mr mt3 mb2 mt3 mr mt3 D |
| 2 | nfet | 15 / 2 / 4 | 11 | D mt1 mt2 mt1 mt2 mb1 mt2 mt1 mt2 mt1 D |
| 3 | nfet | 15 / 2 / 4 | 10 | D mt2 mt1 mt2 mt1 mt1 mt2 mt1 mt2 D |
| 4 | nfet | 15 / 1.5 / 2 | 14 | D mn3 mn3x mn3z mn3z mn3x mn3 mn3 mn3x mn3z mn3z mn3x mn3 D |
| 5 | nfet | 10 / 1 / 2 | 39 | D mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 D mrr mrr mrr mrr mrr mrr mrr mrr mrr mrr mrr mrr D |
| 6 | nfet | 10 / 1 / 2 | 27 | D my1 my2 my2 my1 my1 my2 my2 my1 my1 my2 my2 my1 D mx1 mx2 mx2 mx1 mx1 mx2 mx2 mx1 mx1 mx2 mx2 mx1 D |
| 7 | pfet | 15 / 1.5 / 2 | 23 | D mp2 mp2c mp2c mp2 mp2 mp2c mp2c mp2 D mp1 mp1x mp1z mp1z mp1x mp1 mp1 mp1x mp1z mp1z mp1x mp1 D |
| 8 | pfet | 15 / 1.5 / 2 | 18 | D mp3 mp3o mp3o mp3 mp3 mp3o mp3o mp3 mp3 mp3o mp3o mp3 mp3 mp3o mp3o mp3 D |

The bias groups (ib2: mb2, mt3, mr; ib1: mb1, mt1, mt2) are interleaved and folded into two rows
(even places to the first row, odd to the second), so mb1 sits in the middle of row 2. The O
side's replica mrr shares row 5 with the O pair, so it is the same unit beside the devices it
copies. Bias units have four 15 um fingers: two 30 um fingers put the middle of each finger more
than 15 um from a tap (LU.2).

## Figures

Run: `signoff run signoff/dvcccta.toml` (signoff 1.6c, build step 3b, the second cut) on the layout
of this commit's `sizes/dvcccta.tcl` against xschem's `netlist/dvcccta.spice`; extraction is
Magic's, capacitance only (parasitics "c").

| figure | value | condition |
|---|---|---|
| drc | pass, no violation | Magic full rules and the kit's KLayout deck (density and antenna rules not run) |
| lvs | pass, 23 devices and 10 ports match | sizes compared, shorted dummies dropped |
| dvcccta.area_um2 | 35962 | signoff, from the GDS (184.3 x 195.0 um; first cut 19586) |
| dvcccta.wiring_fF | 2725 | all wiring capacitance of the extracted netlist (first cut 1442) |

The rows table above is printed by `layout::rows` for these sizes. Known limits: the met3 straps
run in one band over the middle of all rows, so they pass over part of the devices, and the rows
are left-aligned, so the right side of rows with fewer units is partly empty (row 5, the O pair
with its replica, is the widest).
