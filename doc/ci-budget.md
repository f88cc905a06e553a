# CI budget

The whole of `.ci/run` must end within 60 minutes on 2 cores as well as 8, one ngspice thread a
run. Each stage below is the wall time that `.ci/run` printed.

## Build step 1a (the dvcccta cell, its ports testbench and the repairs)

Run: `env -i HOME=<empty folder> PATH=$PATH CI=true taskset -c 0,1 bash .ci/run` in a fresh clone
of commit 79bd2c8, with the shared folder beside it, on this project's machine (8 cores, pinned to
cores 0 and 1). PDK_ROOT was unset, so the Makefile's default served.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`: `apt-get update` and the install of tcl, make, rsync, git, coreutils and util-linux (already installed here; a new machine takes longer to fetch) | 3 s |
| build | `make -B all`: the dvcccta schematic, symbol and netlist, the ports testbench and its deck (xschem), the layout (Magic) | under 1 s |
| make test | 146 tcltest cases: sizes reader, xschem and testbench emitters, layout generator (Magic runs), ngspice runner, ports bench on the behavioural cell, headroom (one ngspice run per corner over 7 bias octaves and 9 signal points, and the VDSAT probe) | 27 s |
| signoff dvcccta | lock, rebuilt (5 views), DRC (Magic and KLayout), LVS, extraction, ports bench at 6 corners on the extracted cell | 59 s |
| whole `.ci/run` | | 89 s (2 min 21 s of CPU) |

The plan's estimate for this part (build ≤ 8 min, make test ≤ 5 min, signoff dvcccta ≤ 6 min)
holds with a wide margin. An RC extraction of the cell would not: one ports run on it takes
11 minutes at tt (doc/dvcccta.md, section Wiring resistance). The wave_lp4 stages are not built
yet (pending `odeladder:wave_lp4:ci_budget_full`).

## Build step 2 (the gm/ID tables and the devices page)

Run: the same command in a fresh clone of commit 7d436d2, pinned to cores 0 and 1. `make gmid`
runs its six corners two at a time there, because `nproc` reads 2 under the pin.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, now with gnuplot-nox (already installed here) | 2 s |
| build | `make -B all`: `make gmid` (six ngspice runs, each a DC sweep and 331 AC and noise runs of 96 transistors; 245 s), the devices page and its plots (5 s), the dvcccta views and layout | 251 s |
| make test | 216 tcltest cases, now with the corners reader, the gm/ID reader and generator (a narrowed table and a direct transistor run at tt), and the devices page (two narrowed tables, an AC and a noise sweep) | 73 s |
| signoff dvcccta | unchanged | 59 s |
| whole `.ci/run` | | 385 s |

The tables take half of the 8 minutes the plan gives the build. One corner alone (tt, one job)
takes 46 s on an idle core of this machine, while under the pin the three rounds of two took
245 s, about 80 s a round. Where the extra time goes has not been looked into.


## Build step 3 (the prototype reader and the capacitor equations)

Run: the same command in a clone of commit 55979ce, pinned to cores 0 and 1.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 3 s |
| build | `make -B all`, unchanged (no view depends on the prototype yet) | 270 s |
| make test | 256 tcltest cases, now with the prototype reader, the Butterworth generator and the capacitor equations (no simulator runs; together under 2 s) | 92 s |
| signoff dvcccta | unchanged | 58 s |
| whole `.ci/run` | | 423 s |

The build took 19 s longer than in build step 2 with the same work. The two new test files take
1.3 s together on one core, so the rest of the 19 s the tests gained is also the spread between
runs on this machine (the last CI run of build step 2, at commit d751adf, took 432 s in all).
