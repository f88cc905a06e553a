# odeladder: build steps a designer can run one by one, from the project's root.
#
#   make            the main job: the gm/ID tables of every corner and the devices page, the
#                   dvcccta views and its ports and stage testbenches, the MIM unit and capacitor tables,
#                   the bias tree and wave_lp4 views and their ac, op, thd, noise, psrr and tune
#                   testbenches, built into build/ (tables, schematics, symbols, netlists,
#                   bench decks, layout)
#   make gmid       the gm/ID tables build/gmid/CORNER.csv, one ngspice run a corner
#   make devices    build/doc/devices.md and its plots from the tables
#   make views      copies the built tables, schematics, symbols, netlists, bench decks and
#                   devices page over the committed ones in sizes/, xschem/, netlist/, benches/
#                   and doc/, after a change of sizes, of a bench or of the tables
#   make test       unit tests and bench cases; the last line is 'N passed, N failed'
#   make signoff    signoff run on every configuration (only SIGNOFF PASS is signed off)
#   make ports      the ports bench on the schematic netlist at tt, while designing
#   make stage      the stage bench (loaded subtractor and ring) on the schematic netlist at tt
#   make headroom   the least saturation margin over corners and the bias range (doc/dvcccta.md)
#   make biastree   the bias tree's margins, copies, ratio and supply figures at every corner of the limits file
#   make tunemap    the cell's tune map through the behavioural cascade and the control range it gives
#   make wave       the wave_lp4 benches on the committed netlist at tt, while designing
#   make lock       copies the locked specification into signoff/ (developers only; CI never does)
#   make setup      installs the Debian packages the build uses and makes $HOME/.xschem

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
# Magic, xschem and the tests look for the kit through these two
export PDK_ROOT PDK
MAGICRC   := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIZES     := sizes/dvcccta.tcl
CONFIGS   := signoff/dvcccta.toml signoff/wave_lp4.toml
DESIGN    := designs/wave_lp4.tcl
# One thread a simulation
export OMP_NUM_THREADS := 1

.PHONY: all gmid devices netlist views layout test signoff ports stage headroom biastree tunemap wave lock setup clean

all: gmid devices netlist layout

# gm/ID tables: every corner of the cell's limits, side by side on the machine's cores
LIMITS    := signoff/dvcccta.limits.toml
gmid: build/gmid/tables.stamp
build/gmid/tables.stamp: $(LIMITS) bin/odeladder tcl/odeladder/gmid.tcl tcl/odeladder/corners.tcl \
    tcl/odeladder/spice.tcl
	bin/odeladder gmid --limits $(LIMITS)
	touch $@

# The devices page and its plots, from the tables; the page names the tree they were made from
TREE      := $(shell git describe --always --dirty 2>/dev/null || echo "an unknown tree")
devices: build/doc/devices.md
build/doc/devices.md: build/gmid/tables.stamp bin/odeladder tcl/odeladder/devices.tcl
	bin/odeladder devices --limits $(LIMITS) --tables build/gmid --out build/doc \
	  --run "make gmid at commit $(TREE)"

# Schematic and symbol emitted from the sizes, netlisted by xschem; the ports and stage testbenches
# from their descriptions and the cell's symbol, netlisted by xschem into the bench decks. Then the filter:
# the MIM unit measured, the capacitors sized from the ports bench at tt, the bias tree and the
# cascade emitted, and its benches.
WAVE_BENCHES := ac op thd noise psrr tune
netlist: build/netlist/dvcccta.spice build/benches/ports.sp build/benches/stage.sp build/netlist/wave_lp4.spice \
    $(WAVE_BENCHES:%=build/benches/%.sp)
build/xschem/dvcccta.sch build/xschem/dvcccta.sym build/netlist/dvcccta.spice &: \
    $(SIZES) bin/odeladder tcl/odeladder/*.tcl xschem/xschemrc
	bin/odeladder emit dvcccta --sizes $(SIZES)
build/xschem/tb_ports.sch build/benches/ports.sp &: build/xschem/dvcccta.sym \
    tcl/odeladder/tb_ports.tcl tcl/odeladder/testbench.tcl tcl/odeladder/xschem.tcl \
    bin/odeladder xschem/xschemrc
	bin/odeladder emit tb_ports
build/xschem/tb_stage.sch build/benches/stage.sp &: build/xschem/dvcccta.sym \
    tcl/odeladder/tb_stage.tcl tcl/odeladder/testbench.tcl tcl/odeladder/xschem.tcl \
    bin/odeladder xschem/xschemrc
	bin/odeladder emit tb_stage

build/sizes/mim_unit.tcl: bin/odeladder tcl/odeladder/mim.tcl tcl/odeladder/spice.tcl
	mkdir -p build/sizes
	bin/odeladder mimunit --out $@ --runs build/mim
# The counts are sized at the built cell, the one that emit puts into the filter and checks them against
build/sizes/wave_lp4.tcl: build/sizes/mim_unit.tcl $(DESIGN) build/netlist/dvcccta.spice benches/ports.sp \
    bin/odeladder tcl/odeladder/mim.tcl tcl/odeladder/caps.tcl
	bin/odeladder capsize --prototype $(DESIGN) --netlist build/netlist/dvcccta.spice \
	  --units build/sizes/mim_unit.tcl --out $@ --runs build/capsize
build/xschem/bias_tree.sch build/xschem/bias_tree.sym build/netlist/bias_tree.spice &: \
    sizes/bias_tree.tcl $(DESIGN) bin/odeladder tcl/odeladder/*.tcl xschem/xschemrc
	bin/odeladder emit bias_tree --prototype $(DESIGN)
build/xschem/wave_lp4.sch build/xschem/wave_lp4.sym build/netlist/wave_lp4.spice &: \
    build/sizes/wave_lp4.tcl build/sizes/mim_unit.tcl build/netlist/dvcccta.spice \
    build/netlist/bias_tree.spice $(DESIGN) bin/odeladder tcl/odeladder/*.tcl xschem/xschemrc
	bin/odeladder emit wave_lp4 --prototype $(DESIGN) --caps build/sizes/wave_lp4.tcl \
	  --units build/sizes/mim_unit.tcl
# One pattern rule makes both the schematic and the deck of a wave_lp4 bench (the explicit rules
# of tb_ports and tb_stage above take precedence)
build/xschem/tb_%.sch build/benches/%.sp: build/xschem/wave_lp4.sym tcl/odeladder/tb_wave.tcl \
    tcl/odeladder/tune.tcl sizes/bias_tree.tcl tcl/odeladder/testbench.tcl tcl/odeladder/xschem.tcl \
    bin/odeladder xschem/xschemrc
	bin/odeladder emit tb_$*

# The committed views are the ones built here; signoff's rebuilt check compares them.
views: netlist devices
	cp build/xschem/dvcccta.sch build/xschem/dvcccta.sym build/xschem/tb_ports.sch \
	  build/xschem/tb_stage.sch xschem/
	cp build/xschem/bias_tree.sch build/xschem/bias_tree.sym xschem/
	cp build/xschem/wave_lp4.sch build/xschem/wave_lp4.sym xschem/
	cp $(WAVE_BENCHES:%=build/xschem/tb_%.sch) xschem/
	cp build/netlist/dvcccta.spice build/netlist/bias_tree.spice build/netlist/wave_lp4.spice netlist/
	cp build/benches/ports.sp build/benches/stage.sp $(WAVE_BENCHES:%=build/benches/%.sp) benches/
	cp build/sizes/mim_unit.tcl build/sizes/wave_lp4.tcl sizes/
	cp build/doc/devices.md build/doc/devices_*.png doc/

# Magic layout from the same sizes; writes build/layout/ only: dvcccta.{mag,gds} and the
# kit generator's device cells (sky130_fd_pr__*.mag) that dvcccta.mag instantiates.
layout: build/layout/dvcccta.gds
build/layout/dvcccta.gds: $(SIZES) layout/*.tcl tcl/odeladder/*.tcl
	mkdir -p build/layout
	ODELADDER_SIZES=$(SIZES) ODELADDER_BUILD=build/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/dvcccta.tcl </dev/null

test:
	tclsh tests/all.tcl

signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

ports: netlist
	signoff sim signoff/dvcccta.toml ports --corner tt --schematic

stage: netlist
	signoff sim signoff/dvcccta.toml stage --corner tt --schematic

headroom: netlist
	bin/odeladder headroom --netlist build/netlist/dvcccta.spice

biastree: build/netlist/bias_tree.spice
	bin/odeladder biastree --netlist build/netlist/bias_tree.spice

tunemap: netlist
	tclsh doc/tune_map.tcl

wave:
	for bench in $(WAVE_BENCHES); do \
	  signoff sim signoff/wave_lp4.toml $$bench --corner tt --schematic || exit 1; done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

setup:
	@if [ "$$(id -u)" = 0 ]; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl make rsync git coreutils util-linux gnuplot-nox; \
	else echo "setup: not root, so no apt-get (the build needs tcl make rsync git gnuplot-nox)"; fi
	mkdir -p "$${HOME:-/root}/.xschem"

clean:
	rm -rf build spec
