# Performance

CI time is set by the characterisation of the sample cells and the held-back check. The wire checks add little.

## Whole CI runs

Both runs below are `.ci/run` on a clean clone of commit 098f1fb, with an empty HOME and the environment cut down to PATH, PDK_ROOT and CI. They ran at the same time on one 8-core machine, each pinned with `taskset`, so for its first 49 minutes the 2-core run shared memory bandwidth with the 6-core one. Both passed.

| run | cores | JOBS | wall time | CPU time (user + system) |
|---|---|---|---|---|
| `taskset -c 0,1` | 2 | 2 | 109.7 min | 205 min |
| `taskset -c 2-7` | 6 | 6 | 49.3 min | 212 min |

Wall time of each step of `make test` (s):

| step | 2 cores | 6 cores |
|---|---|---|
| install | 2.5 | 2.5 |
| pytest | 78.7 | 48.7 |
| fresh-lib | 5271.7 | 2172.4 |
| check | 1105.9 | 632.5 |
| signoff | 109.3 | 93.3 |
| signoff-external | 12.1 | 6.9 |
| pending | 0.3 | 0.3 |

The 2-core run is past the specification's 60 minutes, and this stands on signoff/pending as `mebus:budget:ci-time`.

## Wire checks

`make check-nets JOBS=2` (19 AC decks from an empty cache and 8 OpenSTA runs) took 10.3 s of wall time and 10.2 s of CPU time on 2 cores, in a fresh clone of commit cef4ee9, whose wire code is that of 098f1fb.
