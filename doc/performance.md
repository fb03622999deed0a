# Performance

CI time is set by the characterisation of the sample cells and the held-back check. The wire checks add little.

## Whole CI runs

Both runs below are `.ci/run` on a clean clone of commit 8436613, with an empty HOME and the environment cut down to PATH, PDK_ROOT, FLOW_HOME and CI. They ran at the same time on one 8-core machine, each pinned with `taskset`, so for its first 45 minutes the 2-core run shared memory bandwidth with the 6-core one. Both passed, and both wrote libraries identical to the committed samples.

| run | cores | JOBS | wall time | CPU time (user + system) |
|---|---|---|---|---|
| `taskset -c 0,1` | 2 | 2 | 109.9 min | 205 min |
| `taskset -c 2-7` | 6 | 6 | 45.4 min | 196 min |

Wall time of each step of `make test` (s):

| step | 2 cores | 6 cores |
|---|---|---|
| install | 3.2 | 3.3 |
| pytest | 93.8 | 67.1 |
| fresh-lib | 4979.4 | 2038.2 |
| check | 1428.4 | 567.4 |
| signoff | 78.0 | 45.2 |
| signoff-external | 10.0 | 4.9 |
| pending | 0.3 | 0.3 |

The 2-core run is past the specification's 60 minutes, and this stands on signoff/pending as `mebus:budget:ci-time`. The same pair of runs at commit 098f1fb took 109.7 and 49.3 minutes.

## Faults

Signoff plants each [[fault]] in a copy of the project with its build folder. A fault in the Liberty writer now only rewrites the Liberty files from the cells' JSON (`mebus liberty`), so its build step runs no ngspice. The faults whose command is `make check-tt` run the held-out check at tt, and signoff also runs that command once on a clean copy. From an empty cache, `make check-tt JOBS=1` on one core (`taskset -c 2`, a copy of the 6-core run's build with build/cache, build/runs and build/check/sky130A removed) took 13.3 min of wall time and 13.1 min of CPU time. With the cache the copies carry, the whole faults check took 60 s in the 2-core run and 35 s in the 6-core run.

## Wire checks

`make check-nets JOBS=2` (19 AC decks from an empty cache and 8 OpenSTA runs) took 10.3 s of wall time and 10.2 s of CPU time on 2 cores, in a fresh clone of commit cef4ee9, whose wire code is that of 098f1fb.
