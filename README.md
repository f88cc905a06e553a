# odeladder

odeladder is a Tcl tool, run under `tclsh`, `xschem` and `magic`, that takes a doubly terminated
LC ladder prototype and returns a sized, laid-out, extracted resistorless wave active gm-C filter
on SKY130, built from DVCCCTA cells (`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` at 3.3 V,
`cap_mim_m3_1`). The first block is `wave_lp4`, a 4th-order Butterworth low-pass at 5 MHz.

Today the repository holds the first central cell, `dvcccta`, from circuit to layout to sign-off
(build step 1 of the plan). Everything of the plan not built or not met yet stands in
`signoff/pending`, one row each with its reason; CI prints that list.

## Set-up and the two commands

From the project's root, as root on a Debian machine that has the EDA tools listed below:

    make setup all      # installs the Debian packages the build uses, then runs the main job
    make setup test     # installs the same, then runs the tests (last line: N passed, N failed)

The main job today emits `xschem/dvcccta.sch` and `.sym` from `sizes/dvcccta.tcl`, netlists them
with xschem into `netlist/dvcccta.spice`, and draws `build/layout/dvcccta.gds` with Magic.
`make signoff` runs the sign-off; `.ci/run` does all of it, as CI does.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench at every locked corner. Its last line is the verdict, and **only `SIGNOFF PASS` means signed off**; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending` |
| tclsh 8.6 with tcltest | the tool (`bin/odeladder`, `tcl/odeladder/`) and the tests |
| xschem, with the kit's xschemrc | schematics, symbols and their netlists |
| ngspice 45 | every bench, one thread a run (`OMP_NUM_THREADS=1`) |
| Magic 8.3 with `sky130A.magicrc` | layout and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, run by `signoff` |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | models, device generators, rule decks |

`make setup` installs from Debian only what the Makefile and CI call directly (`tcl`, `make`,
`rsync`, `patch`, `git`, `coreutils`, `util-linux`) and makes `$HOME/.xschem`, which xschem needs. The
EDA tools above are the machine's own; no Debian package serves them at these versions. CACE
(architecture section 8) is not installed yet: its datasheets are a later build step and stand
in `signoff/pending`.

## Make targets

| target | does |
|---|---|
| `make` / `make all` | `netlist` then `layout` |
| `make netlist` | `bin/odeladder emit dvcccta`: schematic, symbol, xschem netlist |
| `make layout` | `layout/dvcccta.tcl` in Magic: `build/layout/dvcccta.{mag,gds}` |
| `make test` | `tclsh tests/all.tcl` |
| `make ports` | the `ports` bench on the schematic netlist at tt (`signoff sim`) |
| `make headroom` | `bin/odeladder headroom`: the least saturation margin over four corners and the bias range |
| `make signoff` | `signoff run signoff/dvcccta.toml` |
| `make lock` | copies `../shared/lock` into the project (for developers; CI never names `../shared`) |

## Where things are

    bin/odeladder          CLI (tclsh)
    tcl/odeladder/         the package: sizes reader, dvcccta device table, xschem emitter, ngspice runner,
                           headroom check
    sizes/dvcccta.tcl      the cell's sizes (hand-sized first cut; the sizing engine will write it)
    xschem/  netlist/      emitted schematic and symbol; xschem's netlist (the LVS reference)
    benches/ports.sp       the ports bench (ngspice), run by signoff at every corner
    layout/dvcccta.tcl     Magic layout generator
    signoff/               configurations, the locked limits (exact copies), pending
    tests/                 tcltest files; cases/ own inputs; faults/ deliberate test-bug patches
    docs/  doc/            design notes, review tables, CI budget
    build/                 everything generated (never committed)

The circuit, its figures and their runs are in `doc/dvcccta.md`; how each finding of the plan's
design review is handled is in `docs/review.md`.
