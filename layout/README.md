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
| 0 | nfet | 10 / 2 / 2 | 10 | D mb2 mt3 mb2 mt3 mb2 mt3 mb2 mt3 D |
| 1 | nfet | 10 / 2 / 2 | 10 | D mt3 mb2 mt3 mb2 mt3 mb2 mt3 mb2 D |
| 2 | nfet | 10 / 2 / 2 | 11 | D mt1 mt2 mt1 mt2 mb1 mt2 mt1 mt2 mt1 D |
| 3 | nfet | 10 / 2 / 2 | 10 | D mt2 mt1 mt2 mt1 mt1 mt2 mt1 mt2 D |
| 4 | nfet | 10 / 1 / 2 | 14 | D mn3 mn3x mn3z mn3z mn3x mn3 mn3 mn3x mn3z mn3z mn3x mn3 D |
| 5 | nfet | 10 / 1 / 2 | 19 | D mo1 mo2 mo2 mo1 mo1 mo2 mo2 mo1 D mn4 mn4o mn4o mn4 mn4 mn4o mn4o mn4 D |
| 6 | nfet | 10 / 1 / 2 | 19 | D my1 my2 my2 my1 my1 my2 my2 my1 D mx1 mx2 mx2 mx1 mx1 mx2 mx2 mx1 D |
| 7 | pfet | 10 / 1 / 2 | 19 | D mp2 mp2c mp2c mp2 mp2 mp2c mp2c mp2 D mp3 mp3c mp3c mp3 mp3 mp3c mp3c mp3 D |
| 8 | pfet | 10 / 1 / 2 | 23 | D mp1 mp1x mp1z mp1z mp1x mp1 mp1 mp1x mp1z mp1z mp1x mp1 D mp4 mp4o mp4o mp4 mp4 mp4o mp4o mp4 D |

The bias groups (ib2: mb2, mt3; ib1: mb1, mt1, mt2) are interleaved and folded into two rows
(even places to the first row, odd to the second), so mb1 sits in the middle of row 2.

## Figures

Run: `signoff run signoff/dvcccta.toml --only drc,lvs,pex` (signoff 1.6c) on the layout of
`sizes/dvcccta.tcl` against `netlist/dvcccta.spice` (xschem's netlist at the time of the run); extraction is Magic's, capacitance
only (parasitics "c"), no corner (geometry).

| figure | value | condition |
|---|---|---|
| drc | pass, no violation | Magic full rules and the kit's KLayout deck (density and antenna not run) |
| lvs | pass, 25 devices and 10 ports match | sizes compared, shorted dummies dropped |
| dvcccta.area_um2 | 13458 | signoff, from the GDS; Magic's bounding box is 83.21 um x 161.64 um = 13450 um2 |
| dvcccta.wiring_fF | 1178 | all wiring capacitance of the extracted netlist |
| wiring to signal nets (fF) | ib1 109, ib2 104, n1 90, sx 76, n3 74, n2 72, sy 70, x 70, so 69, m1 64, m2 64, z 63, m3 62, vcm 48, o 44, y1 22, y2 22 | sum of the coupling capacitors on each net in the pex netlist |
| magic run time | 0.4 s in the script, 1.1 s wall for `make layout` | this machine, one run |

## Known limits

- The met3 straps run in one band over the middle of all rows, so they pass over part of the
  devices (the X pair more than the Y pair in row 6). A side channel would avoid that at about
  15 % more area.
- The rows are left-aligned; the PMOS row 8 (23 units) sets the width, so the right of the NMOS rows
  is empty.
