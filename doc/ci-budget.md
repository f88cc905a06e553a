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

## Build step 3d (the decay judgement and the repairs of build step 3a)

Run: the same command in a fresh clone of commit 77d9dd8, pinned to cores 0 and 1 (CI PASS).
Every wave_lp4 bench now starts with the decay judgement, a 3.4 µs transient at steps of at most
1 ns, in place of the 500 ns guard at 0.1 ns.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 3 s |
| build | `make -B all`, unchanged in content; the counts now name their prototype and cell | 228 s |
| make test | 491 tcltest cases, now with the judgement's calibration (ladders, behavioural cascades and damped sines, each run well under a second), the bias tree at every corner and the ring check of the stage bench | 194 s |
| signoff dvcccta | DRC, LVS, extraction, and the ports and stage benches at 6 corners on the extracted first cut (the stage bench came with build step 3b's bench, after the last table) | 293 s |
| signoff wave_lp4 | the same 90 ngspice runs as in build step 3a, each starting with the 3.4 µs judgement | 861 s |
| whole `.ci/run` | | 1579 s (26.3 min) |

One ac run of the first cut at tt, pinned to one core, takes 22.1 s with the judgement and
20.0 s with the old guard (one run each, side by side on two cores of this machine while other
runs used the rest). The first cut oscillates, so ngspice takes its own short steps there. A
network that decays runs at the 1 ns ceiling, 3400 points, which the design review's 42 s for
10 000 points puts near 15 s.

Runs that are coming, estimated on 2 cores from the figures above:

| coming run | estimate | on 2 cores |
|---|---|---|
| tune bench, 13 points at 6 corners, each point a judgement (22 s on one core) and an AC sweep, one model load a corner | 6 × (4 s + 13 × 23.5 s) of one core | 15.5 min |
| thd sines once the network decays, 5 µs at 0.5 ns at 6 corners | 6 × 42 s of one core | 2.1 min |
| the AC, noise and psrr sweeps that a decaying network no longer skips | about 240 s of one core | 2 min |
| the extracted stage bench of build step 3b as last measured (attempt 3 of its study) | 38.7 min, in place of the present stage bench (part of the 293 s above) | about +35 min |

| sum | 2 cores |
|---|---|
| this commit | 26.3 min |
| with the tune bench, the thd sines and the sweeps | 45.9 min |
| with the extracted stage bench as last measured as well | about 81 min |

Without the extracted stage bench the sum stays under 50 minutes with about 4 minutes to spare.
With it, as attempt 3 measured it, the sum is about 31 minutes over 50. That bench must come down
to a few minutes before build step 3b lands. The levers left are a coarse AC sweep of the
extracted stage with a fine one only near the ring's phase turn, and a reduced RC extraction.
Saving only the probed nets in the judgement gave no gain (doc/wave_lp4.md).

## Build step 8 (the tune bench, moved ahead)

Run: the same command in a fresh clone of commit 0d48ed0, pinned to cores 0 and 1 (CI PASS). The
commits after it share the AC lines of the ac and tune benches (the decks are unchanged) and the
corner runner of the bias tree and headroom checks.

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 3 s |
| build | `make -B all`, now with the tune bench's schematic and deck | 172 s |
| make test | 539 tcltest cases, now with the tune bench's post and five runs of the tune bench on the behavioural cascade (about 42 to 76 s each on one core), and the headroom check over the 13 tune points at three corners | 421 s |
| signoff dvcccta | unchanged | 310 s |
| signoff wave_lp4 | the 90 runs of build step 3d and the tune bench at 6 corners | 1971 s |
| whole `.ci/run` | | 2877 s (48.0 min) |

One tune run of the first cut at tt, pinned to one idle core, takes 365 s (`signoff sim
signoff/wave_lp4.toml tune --corner tt --schematic`), 13 points of about 28 s each. Six corners on
two cores account for the 1110 s that the wave_lp4 stage gained, 3 minutes more than the 15.5 min
estimated at build step 3d, and `make test` gained 227 s, most of it the tune bench's runs.

| sum | 2 cores |
|---|---|
| this commit | 48.0 min |
| with the thd sines and the sweeps of a decaying network | about 52 min |
| with the extracted stage bench as last measured as well | about 87 min |

The run now stays under 50 minutes by 2 minutes, so the next runs that come with a decaying
network do not fit. Levers for the tune bench itself: a network that decays runs the judgement at
the 1 ns ceiling (near 15 s a point instead of 28 s), and the tune bench's five calibration runs in
`make test` could share one run of 13 planted points with the clean law.

## Build step 3b (the second cut of dvcccta)

Run: the same command in a fresh clone of commit fe8928d, pinned to cores 0 and 1 (CI PASS).

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`, unchanged | 2 s |
| build | `make -B all`, the second cut's views and layout | 187 s |
| make test | 543 tcltest cases | 432 s |
| signoff dvcccta | DRC, LVS, extraction, and the ports and stage benches at 6 corners on the extracted second cut (24 stage runs of 35 to 75 s each on one core) | 568 s |
| signoff wave_lp4 | the 90 runs of build step 3d and the tune bench at 6 corners, now on a network that decays: the thd sines run and no sweep is skipped | 742 s |
| whole `.ci/run` | | 1931 s (32.2 min) |

The wave_lp4 stage fell from 1971 s to 742 s although more runs now go to their end: the first
cut's oscillating network forced ngspice into short steps through every 3.4 µs judgement, and a
decaying network is integrated at the 1 ns ceiling. The dvcccta stage takes 258 s more than with
the first cut (310 s), most of it the extracted stage bench of the larger cell, far less than
attempt 3's 38.7 min (41 devices). The whole run stays under 50 minutes with about 18 minutes to spare.
