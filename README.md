# odeladder

odeladder is a Tcl tool, run under `tclsh`, `xschem` and `magic`, that takes a doubly terminated
LC ladder prototype and returns a sized, laid-out, extracted resistorless wave active gm-C filter
on SKY130, built from DVCCCTA cells (`sky130_fd_pr__nfet_g5v0d10v5` / `pfet_g5v0d10v5` at 3.3 V,
`cap_mim_m3_1`). The first block is `wave_lp4`, a 4th-order Butterworth low-pass at 5 MHz.

Today the repository holds the gm/ID tables of the two thick-oxide devices at every locked corner,
the first central cell, `dvcccta`, from circuit to layout to sign-off, with its ports
testbench, the ladder prototype reader with the capacitor equations
(`bin/odeladder caps designs/wave_lp4.tcl --gm-us 627`, derived in `doc/equations.md`), and
`wave_lp4` at schematic level: the emitted cascade of sixteen cells with its MIM capacitors and
bias tree, and its ac, op, thd, noise and psrr testbenches (`doc/wave_lp4.md`). Every filter
testbench first judges whether the network's response to a small step decays. With the
second cut of the cell (`doc/dvcccta.md`) the network decays at every corner and meets the
cut-off, attenuation and noise rows on the schematic netlist; with the extracted cell the cut-off
row fails at tt, until the capacitor correction of build steps 5 and 6. Its gain still drifts with
the bias, and THD and the tune range are far from met.
Everything of the plan not built or not met yet stands in `signoff/pending`, one row each with
its reason; CI prints that list.

## Set-up and the two commands

From the project's root, as root on a Debian machine that has the EDA tools listed below:

    make setup all      # installs the Debian packages the build uses, then runs the main job
    make setup test     # installs the same, then runs the tests (last line: N passed, N failed)

The main job builds every view into `build/`. It first sweeps both devices at every corner of
`signoff/dvcccta.limits.toml` into the gm/ID tables `build/gmid/CORNER.csv` (one ngspice run a
corner, run side by side on every core the process may use, although `OMP_NUM_THREADS` is 1) and
writes the devices page
`build/doc/devices.md` with its plots from them. It then emits the schematic and symbol of `dvcccta`
from `sizes/dvcccta.tcl` and the ports testbench `tb_ports.sch` from its description, netlists
them with xschem into `build/netlist/dvcccta.spice` and `build/benches/ports.sp`. It measures
the MIM unit on the kit's model, runs the ports bench at tt for the capacitor counts, and emits
the bias tree, `wave_lp4` and its five testbenches into `build/xschem/`, `build/netlist/`,
`build/benches/` and `build/sizes/`. Last it draws `build/layout/dvcccta.gds` with Magic. The committed copies in `xschem/`, `netlist/`,
`benches/` and `doc/devices.md` are what a reviewer reads and what signoff simulates. After a change of sizes or of a
bench, `make views` copies the built ones over them, and signoff's `rebuilt` check fails while
the two differ. `make signoff` runs the sign-off, and `.ci/run` does all of it, as CI does.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and every bench at every locked corner. Its last line is the verdict, and **only `SIGNOFF PASS` means signed off**; `SIGNOFF OPEN` means every failing item is listed in `signoff/pending` |
| tclsh 8.6 with tcltest | the tool (`bin/odeladder`, `tcl/odeladder/`) and the tests |
| xschem, with the kit's xschemrc | schematics, symbols and their netlists |
| ngspice 45 | every bench and the gm/ID tables, one thread a run (`OMP_NUM_THREADS=1`) |
| gnuplot (Debian's `gnuplot-nox`) | the plots of the devices page |
| Magic 8.3 with `sky130A.magicrc` | layout and extraction |
| netgen, KLayout | LVS and the kit's DRC deck, run by `signoff` |
| sky130A in `$PDK_ROOT` (default `/opt/pdk`) | models, device generators, rule decks |

`make setup` installs from Debian only what the Makefile and CI call directly (`tcl`, `make`,
`rsync`, `git`, `coreutils`, `util-linux`, `gnuplot-nox`) and makes `$HOME/.xschem`, which xschem needs. The
EDA tools above are the machine's own; no Debian package serves them at these versions. CACE is
not installed yet, because its datasheets are a later build step (pending `odeladder:cace`).

## Make targets

| target | does |
|---|---|
| `make` / `make all` | `gmid`, `devices`, `netlist` then `layout` |
| `make gmid` | `bin/odeladder gmid`: the gm/ID tables `build/gmid/CORNER.csv` of every corner (`--corner NAME` for fewer, `--jobs N` for fewer runs at once) |
| `make devices` | `bin/odeladder devices`: `build/doc/devices.md` and its plots from the tables |
| `make netlist` | `bin/odeladder emit dvcccta` and `emit tb_ports`, then `mimunit` and `capsize` (the MIM unit and the capacitor counts, sized at the built cell and naming it and the prototype), `emit bias_tree`, `emit wave_lp4` and `emit tb_ac`, `tb_op`, `tb_thd`, `tb_noise`, `tb_psrr` and `tb_tune`: schematics, symbols, netlists, size tables and bench decks in `build/` |
| `make views` | copies the built views over the committed ones in `xschem/`, `netlist/`, `benches/`, `sizes/` (the two generated tables) and `doc/` (the devices page) |
| `make layout` | `layout/dvcccta.tcl` in Magic: `build/layout/dvcccta.{mag,gds}` |
| `make test` | `tclsh tests/all.tcl` |
| `make ports` | the `ports` bench on the committed schematic netlist at tt (`signoff sim`; run `make views` first after a change) |
| `make headroom` | `bin/odeladder headroom` on the built netlist: the least saturation margin at every corner of the limits file, the 13 tune points of the control range and the input common mode; exits 1 below 100 mV |
| `make biastree` | `bin/odeladder biastree` on the built bias tree: margins, copies, IB2/(8·IB1) and supply figure at every corner of the limits file over the iref range, with ΔI/I per volt of vdd at DC and 1 MHz (printed, not judged); exits 1 on a miss |
| `make wave` | the ac, op, thd, noise, psrr and tune benches of wave_lp4 on the committed schematic netlist at tt (`signoff sim`; the tune bench takes about 6 minutes) |
| `make tunemap` | `doc/tune_map.tcl`: the tune map of the cell through the behavioural cascade at every corner, and the control range its rule gives (doc/wave_lp4.md, section Control range) |
| `make signoff` | `signoff run` on `signoff/dvcccta.toml` and `signoff/wave_lp4.toml` |
| `make lock` | copies `../shared/lock` into the project (for developers; CI never names `../shared`) |

## Where things are

    bin/odeladder          CLI (tclsh); bin/odeladder help lists its subcommands
    tcl/odeladder/         the package: sizes reader, dvcccta device table, xschem and testbench
                           emitters, bench descriptions (tb_ports.tcl, tb_wave.tcl), ngspice
                           runner, headroom check, corners of a limits file, gm/ID tables and
                           their reader, devices page, prototype reader and Butterworth
                           generator, wave equivalents and capacitor equations (caps.tcl), the
                           wave cascade (wave.tcl), MIM unit and capacitor counts (mim.tcl), the
                           bias tree and its check (bias_tree.tcl), the tune points and the
                           tune bench's post (tune.tcl), the wave_lp4 emitter
    designs/wave_lp4.tcl   the filter's input: its normalised ladder prototype and cut-off
    sizes/dvcccta.tcl      the cell's sizes (hand-sized second cut; the sizing engine will write it)
    sizes/bias_tree.tcl    the bias tree's sizes and the iref range (hand-sized)
    sizes/mim_unit.tcl     the MIM unit measured on the kit's model (generated)
    sizes/wave_lp4.tcl     the capacitor counts from the ports bench's gamma*gm, naming their
                           prototype and cell (generated)
    xschem/  netlist/      emitted schematics and symbol; xschem's netlist (the LVS reference)
    benches/               the ports and stage benches and the six wave_lp4 benches, netlisted by xschem
                           from xschem/tb_*.sch
    layout/dvcccta.tcl     Magic layout generator
    signoff/               configurations, the locked limits (exact copies), pending
    tests/                 tcltest files; cases/ own inputs
    doc/                   design notes, the design review table, CI budget
    build/                 everything generated (never committed)

The prototype file, the four wave equivalents and both capacitor equations are in
`doc/equations.md`. The devices' thresholds, gm/ID ranges, fT and 1/f corners per corner are in
`doc/devices.md`. The circuit, its figures and their runs are in `doc/dvcccta.md`, and the filter's in `doc/wave_lp4.md`. How each finding of the plan's
design review is handled is in `doc/design_review.rst`.
