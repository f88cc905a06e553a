# CI budget

The whole of `.ci/run` must end within 60 minutes on 2 cores as well as 8 (architecture
section 14), one ngspice thread a run. Each stage below is the wall time `.ci/run` printed.

## Build step 1 (the dvcccta cell)

Run: `taskset -c 0,1 bash .ci/run` in a fresh clone of commit f2a3039, with `env -i`, an empty `HOME` folder and
`CI=true`, on this project's machine (8 cores, pinned to cores 0 and 1).

| stage | what runs | wall time, 2 cores |
|---|---|---|
| setup | `make setup`: `apt-get update` and install of tcl, make, rsync, patch, git (already installed on this machine; a new machine takes longer to fetch) | 2 s |
| build | `make -B all`: xschem netlist, Magic layout | 1 s |
| make test | 82 tcltest cases: sizes reader, xschem emitter, layout generator (4 Magic runs), ngspice runner, ports bench on the behavioural cell, headroom (7 ngspice operating points) | 33 s |
| signoff dvcccta | lock, DRC (Magic and KLayout), LVS, extraction, ports bench at 6 corners on the extracted cell | 47 s |
| whole `.ci/run` | | 83 s (1 min 52 s of CPU) |

The plan's estimate for this part (build step 1 of the CI budget table: build ≤ 8 min, make
test ≤ 5 min, signoff dvcccta ≤ 6 min) holds with a wide margin. The wave_lp4 stages are not
built yet (pending `odeladder:wave_lp4:ci_budget_full`).
