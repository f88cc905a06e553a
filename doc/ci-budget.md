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
ran its six corners one after the other there, because `nproc` honoured the `OMP_NUM_THREADS=1`
that CI exports (build step 2a).

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, now with gnuplot-nox (already installed here) | 2 s |
| build | `make -B all`: `make gmid` (six ngspice runs, each a DC sweep and 331 AC and noise runs of 96 transistors; 245 s), the devices page and its plots (5 s), the dvcccta views and layout | 251 s |
| make test | 216 tcltest cases, now with the corners reader, the gm/ID reader and generator (a narrowed table and a direct transistor run at tt), and the devices page (two narrowed tables, an AC and a noise sweep) | 73 s |
| signoff dvcccta | unchanged | 59 s |
| whole `.ci/run` | | 385 s |

The tables take half of the 8 minutes the plan gives the build. One corner alone (tt, one job)
takes 46 s on an idle core of this machine, and the six corners one at a time account for the
245 s.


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

## Build step 2a (repairs of the gm/ID tables and the input readers)

`bin/odeladder gmid` now counts the cores with `nproc` run without `OMP_NUM_THREADS`, so the
corners run side by side on every core the process may use, and it prints the count as
`gmid_jobs`. Runs: the same command in fresh clones of commit e4cca6a, once pinned to cores 0 and
1 and once on all 8 cores of this machine (no `taskset`).

| stage | what runs | 2 cores | 8 cores |
|---|---|---|---|
| setup | `make setup`, unchanged | 2 s | 3 s |
| build | `make -B all`: `make gmid` with 2 and 8 jobs (150 s and 58 s), the devices page, the dvcccta views and layout | 155 s | 63 s |
| make test | 292 tcltest cases, now with the branch, artefact, width and job-count cases of the gm/ID reader and generator (one more direct ngspice run and three more small table builds), and the new prototype and corners cases | 92 s | 108 s |
| signoff dvcccta | unchanged | 52 s | 33 s |
| whole `.ci/run` | | 301 s | 207 s |

The build on 2 cores fell from 270 s to 155 s. Two corners side by side take about as long as one
alone: tt alone on core 0 took 45.5 s, tt and ss_cold on cores 0 and 1 took 48.3 s
(`bin/odeladder gmid` under `OMP_NUM_THREADS=1` and `taskset`, at commit e4cca6a). The six
corners on 8 cores take 58 s, not 46 s, so runs side by side still slow each other a little.
`make test` runs one file at a time and gains nothing from more cores, so its 16 s between the two
runs is the spread between runs on this machine.

## Build step 3a, first half (wave_lp4 at schematic level, the ac and op benches)

Run: the same command in a fresh clone of commit ff73437, pinned to cores 0 and 1.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 2 s |
| build | `make -B all`, now with the MIM unit (one ngspice AC run), the capacitor counts (the ports bench at tt), the bias tree, wave_lp4 and the tb_ac and tb_op views | 125 s |
| make test | 385 tcltest cases, now with the wave cascade and its emitter, the MIM unit and counts, the bias tree check (four ngspice runs at ss_hot) and the ac and op benches on the passive ladder and the behavioural networks | 104 s |
| signoff dvcccta | unchanged | 54 s |
| signoff wave_lp4 | lock, rebuilt (12 views), the ac and op benches at 6 corners and in 30 mismatch samples at tt on the schematic netlist: 72 ngspice runs, each a 500 ns transient of about 600 devices at 0.1 ns and a short AC or op | 415 s |
| whole `.ci/run` | | 700 s |

The 72 runs of the wave_lp4 sign-off take 415 s on 2 cores, about 11.5 s of wall time each.
The network oscillates, so the AC and the op point after the guard are short, and a network that
settles will take longer in the ac bench only by its AC sweep.

## Build step 3a, second half (the thd, noise and psrr benches)

Run: the same command in a fresh clone of commit 9db3916, pinned to cores 0 and 1.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 3 s |
| build | `make -B all`, now with the tb_thd, tb_noise and tb_psrr views | 145 s |
| make test | 400 tcltest cases, now with the thd, noise and psrr benches on their calibration cases and on the behavioural networks | 153 s |
| signoff dvcccta | unchanged | 48 s |
| signoff wave_lp4 | now 90 ngspice runs: the ac and op benches at 6 corners and 30 samples, and the thd, noise and psrr benches at 6 corners, each starting with the 500 ns guard | 623 s |
| whole `.ci/run` | | 972 s |

The first-cut network does not settle, so the thd bench runs no sine. Once it settles, each thd
run adds a 5 µs transient at 0.5 ns (10 000 points, about 42 s for a network of this size on one
core, from the design review's figure), which is about 2 minutes for the 6 corners on 2 cores.
