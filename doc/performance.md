# Performance

CI time is set by the characterisation of the sample cells and the held-out check. The wire checks add little.

## Cost of a cell-corner

`bench/profile` characterises one cell at one corner from an empty cache in a scratch copy of the project and runs `mebus check` there (held-out check, cpin_ac and, at tt, the kit comparison), with three ngspice processes pinned to three cores. A wrapper times every ngspice process, so the table below is ngspice's CPU by phase plus the CPU of the whole make command. The "before" runs profile commit 04d428e, the "after" runs the tree of commit 47f5ee9, copied before it was committed. All twelve ran on one 8-core machine within two hours, and none of them had it alone. The six after runs (cores 2 to 4) ran one after another beside a 2-core `.ci/run` of the same tree on cores 0 and 1. The before run of einvp_2 at tt (cores 5 to 7) ran beside scratch runs of the new code, and the other five before runs ran two at a time on cores 2 to 4 and 5 to 7, beside the 2-core clean-clone run of 47f5ee9 below. Ratios compare better than seconds: 04d428e's einvp_2 at tt took 30.2 CPU-min on the machine where the issue was profiled and 69.2 min here.

| cell | corner | before: make CPU | ngspice (char + check) | wall | after: make CPU | ngspice (char + check) | wall | before / after |
|---|---|---|---|---|---|---|---|---|
| einvp_2 | tt | 69.2 min | 57.6 + 11.1 min | 26.8 min | 7.9 min | 4.7 + 2.7 min | 2.9 min | 8.8 |
| einvp_2 | sleep | 44.2 min | 34.3 + 9.4 min | 18.4 min | 6.1 min | 3.5 + 2.2 min | 2.3 min | 7.3 |
| einvp_2 | sense | 75.1 min | 62.2 + 12.3 min | 29.0 min | 9.2 min | 5.2 + 3.5 min | 3.3 min | 8.2 |
| ebufn_1 | tt | 19.3 min | 15.4 + 3.6 min | 9.0 min | 3.8 min | 2.5 + 0.9 min | 1.5 min | 5.1 |
| ebufn_1 | sleep | 16.0 min | 12.6 + 3.0 min | 8.5 min | 3.0 min | 1.9 + 0.8 min | 1.3 min | 5.2 |
| ebufn_1 | sense | 32.0 min | 24.9 + 6.6 min | 14.8 min | 6.1 min | 3.8 + 1.8 min | 2.3 min | 5.3 |
| all six | | 255.8 min | | | 36.1 min | | | 7.1 |

Where it went for einvp_2 at tt (ngspice CPU in s; instances are cell instances per transient):

| stage | phase | before: decks | transients | instances | CPU s | after: decks | transients | instances | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| characterisation | dc | 1 | 0 |  | 10.7 | 1 | 0 |  | 1.2 |
| characterisation | leakage | 4 | 0 |  | 37.0 | 4 | 0 |  | 0.5 |
| characterisation | grid | 2 | 7 | 32.3 | 101.2 | 12 | 42 | 6.0 | 16.9 |
| characterisation | refine1 | 5 | 19 | 28.5 | 294.0 | 30 | 114 | 5.7 | 33.7 |
| characterisation | fill1 | 3 | 12 | 30.0 | 214.1 | 12 | 48 | 8.0 | 22.7 |
| characterisation | refine2 | 8 | 32 | 52.5 | 925.5 | 70 | 276 | 6.4 | 114.4 |
| characterisation | fill2 | 5 | 19 | 46.4 | 505.6 | 20 | 80 | 8.0 | 45.7 |
| characterisation | refine3 | 12 | 47 | 55.4 | 1355.3 | 30 | 114 | 5.7 | 45.2 |
| characterisation | disable1 |  |  |  |  | 14 | 56 | 1.0 | 3.9 |
| characterisation | disable2 | 1 | 4 | 6.0 | 10.4 | 2 | 8 | 1.0 | 0.6 |
| check | dc | 1 | 0 |  | 10.1 | 1 | 0 |  | 1.3 |
| check | heldout | 10 | 38 | 37.6 | 647.5 | 48 | 184 | 6.5 | 153.1 |
| check | history |  |  |  |  | 5 | 5 | 3.6 | 7.3 |
| check | cpin_ac | 1 | 0 |  | 9.8 | 1 | 0 |  | 0.2 |
| characterisation | all | 41 | 140 | 45.1 | 3453.8 | 195 | 738 | 6.0 | 284.6 |
| check | all | 12 | 38 | 37.6 | 667.3 | 55 | 189 | 6.4 | 161.9 |
| total | all | 53 | 178 | 43.5 | 4121.2 | 250 | 927 | 6.0 | 446.5 |

04d428e had no driven-history decks (they came with 8436613), and its first disable round needed no new rows. A transient took about 1100 time points before and about 270 after in characterisation, and about 830 in the held-out decks, which run at tstop/800.

Five changes make the difference, each measured on einvp_2 at tt:

| change | effect |
|---|---|
| model section cut to the devices the netlists use (`mebus models`) | a deck of one einvp_2 instance took 8.47 s to load and parse the whole `tt` section and 0.07 s for the cut one (ngspice's `rusage` netlist loading and parsing times, one scratch run each on this machine); over the 250 decks of einvp_2 at tt, loading took 50 s in all; one deck gives identical results both ways (tests/test_models.py) |
| at most 4 loads a transient, one output edge a transient, disable edges on their own | 6 cell instances a transient on average instead of 43; the whole grid run with all 17 loads in one transient and with 4 moved no delay by more than 0.33 ps and no slew by more than 1.23 ps, every point within 0.5 ps or 0.5% (`bench/compare_settings.py --max-loads 17 4`, a scratch run of the tree before the disable edges moved to their own transients) |
| step cap tstop/200 for the tables (was tstop/1000) | the whole grid (19 slews by 17 loads, 20 disable slews) at tstop/800 and at tstop/200 differs by at most 0.24 ps in delay, 1.73 ps in slew and 0.42 ps in a disable delay, and no point by more than 0.5 ps and 0.5% together (`bench/compare_settings.py --steps 800 200` on the tree of 47f5ee9). The reference ran at tstop/800 because tstop/1000 stopped one deck with ngspice's "timestep too small". The held-out check runs at tstop/800, so it also sees this |
| stop time of each transient from its own edge's on-resistance, or from the disable pull resistor | at tt the fall transients of einvp_2 stop at a third to a half of the time of the rise ones (0.48 against 1.34 ns at 10 ps of input slew and the first four loads) |
| no probe row on an axis that already has its twelve added points | refine3 ran 114 transients, load probes only |

`bench/one_per_point.py` runs the same 20 points of einvp_2's cell_rise table at tt (5 slews by 4 loads) once a deck a point, as the open characterisers do, and once through our batched decks, both on the cut model section. On the tree of 47f5ee9, one core (`taskset -c 0`): 20 decks and 20 model loads took 6.84 s of ngspice CPU, our 2 decks with 5 transients 3.32 s, a ratio of 2.06, and the delays of the two ways differ by at most 0.021 ps (an earlier run of the same decks gave 5.54 against 3.10 s, a ratio of 1.79). With the whole section, each of the 20 model loads of the first way would take about the 8.47 s above.

## IHP SG13G2 cell-corners

The same `bench/profile` runs on the two IHP cells (`--kit ihp-sg13g2`), from an empty cache, three ngspice processes a run. They ran on the working tree of commit a6d3e5f before it was committed, two at a time on cores 2 to 4 and 5 to 7, beside scratch checks of the same tree. The tree then differed from the commit only in the Liberty writer's header comment, the held-out check's reading of a left-out disable arc's resistor (which only sg13g2_ebufn_2 at sleep has, and whose copy was made after that change) and documents.

| cell | corner | make CPU | ngspice (char + check) | wall | transients | model loads | model load CPU |
|---|---|---|---|---|---|---|---|
| ebufn_2 | tt | 14.5 min | 8.6 + 5.4 min | 5.5 min | 1102 | 297 | 96 s |
| ebufn_2 | sleep | 10.6 min | 6.0 + 4.2 min | 4.0 min | 996 | 273 | 76 s |
| ebufn_2 | sense | 12.7 min | 7.3 + 4.9 min | 4.9 min | 1092 | 295 | 84 s |
| einvn_2 | tt | 11.1 min | 6.4 + 4.2 min | 4.1 min | 1112 | 299 | 91 s |
| einvn_2 | sleep | 9.3 min | 5.7 + 3.1 min | 3.5 min | 1068 | 289 | 77 s |
| einvn_2 | sense | 9.6 min | 5.2 + 3.9 min | 3.7 min | 1082 | 291 | 77 s |

The six take 67.8 CPU-min, against the plan's 3 min a cell-corner (`mebus:budget:ihp-cell-corner-cpu`). Both axes of every IHP grid reach their twelve added points (19 slews by 19 loads), and PSP103 through OSDI took 1.24 ms of CPU a time point on einvn_2 at tt (547.6 s of analysis over 440,679 time points, 5.8 cell instances a transient on average). The section is read whole, at about 0.3 s a deck with the OSDI loads, which is 11 to 14% of each make CPU figure above. On einvn_2 at tt the held-out check took 36% of the make CPU, refine2 20% and the other refinement rounds and fills 33%.

The table's step cap costs nothing measurable on IHP either. Three slews (1574, 1702 and 1885 ps) by three loads (1.0, 2.8 and 3.86 fF) of sg13g2_ebufn_2's comb and enable rise at tt, run at tstop/200, tstop/800 and tstop/3200 in a scratch script, differ by at most 0.16 ps. The held-out miss of the enable rise table at 1702 ps and 2.8 fF (-3.4 ps) is therefore interpolation, not step error: the simulated delay there is -8.3 ps and bilinear interpolation of the grid gives -11.7 ps.

## The second enable start

Every enable point now runs from the DC start and from the driven history. The history's node voltages at the enable edge are found once per load and kind, by a state deck that runs the 3.3 ns history up to the edge, and each table transient then carries a third instance per load that starts from them (README, section "Enable arcs from two starts"). The table below is `bench/profile` on the two cell-corners the plan names, from an empty cache, before (93cc61d) and after (7c32f2e, whose simulation code is that of this change). The before runs ran one after the other on cores 2 to 4, beside scratch runs on other cores. The two after runs ran at the same time, on cores 2 to 4 and 5 to 7.

| cell | corner | before: make CPU | after: make CPU | after / before | characterisation ngspice, before / after | check ngspice, before / after | state decks (char + check) |
|---|---|---|---|---|---|---|---|
| einvp_2 | sleep | 195.2 s | 254.5 s | 1.30 | 119.1 / 149.0 s | 63.0 / 89.4 s | 13.7 + 5.6 s |
| sg13g2_ebufn_2 | sleep | 436.2 s | 556.6 s | 1.28 | 227.7 / 352.9 s | 193.8 / 185.3 s | 26.3 + 10.2 s |

Both stay within the plan's "at most half again". A table transient of one edge now carries up to 12 cell instances (four loads, each with the combinational edge and the enable edge from both starts) where it carried 8, and the held-out check runs the same instances at its off-grid points, so the cost lands on every table phase: on einvp_2 the grid rose from 11.7 to 14.0 s and the held-out decks from 59.6 to 78.7 s. On sg13g2_ebufn_2 the held-out decks fell from 186.6 to 169.2 s, because its rows are now packed four slews to a deck with one set of loads, which gives its long-slew rows shorter companions. Refinement added the same points as before on einvp_2 (19 slews by 10 loads) and used its whole cap on sg13g2_ebufn_2 as before.

A whole driven history in every transient would cost more than the state decks. The held-out check's history decks, which run it whole at tstop/2000, took 0.19 s (einvp_2) and 0.26 s (sg13g2_ebufn_2) of CPU a cell instance in the after runs, against 0.077 s and 0.117 s a cell instance in its table decks. tests/test_history_kits.py holds the two ways to 0.5 ps (README).

## A grid per edge kind

Each edge kind now refines a grid of its own (README, section "Index grids"). The table below is `bench/profile` on sg13g2_ebufn_2 at tt from an empty cache, before (c6cdc38, one grid for every kind) and after (0734bc1). Both ran on cores 5 to 7. The before run shared the machine with a scratch characterisation on cores 2 to 4 and the after run with the full build of 0734bc1 on cores 0 to 4.

| | before (c6cdc38) | after (0734bc1) | after / before |
|---|---|---|---|
| make CPU | 798.5 s | 621.9 s | 0.78 |
| characterisation ngspice | 446.6 s | 404.3 s | 0.91 |
| check ngspice | 328.9 s | 195.4 s | 0.59 |
| transients (char + check) | 898 + 241 | 823 + 220 | |
| cell instances a transient, mean (char, check) | 6.6, 8.1 | 5.9, 5.5 | |
| refinement rounds | 4 | 6 | |

The combinational and enable fall grids stop at 11 to 13 slews by 11 to 13 loads, while the enable rise grid takes its whole cap (19 by 19), where the one shared grid was 19 by 19 for every kind. A transient carries only the kinds whose grids want its points, and a held-out row only the kinds whose off-grid points it runs, so the check's transients carry fewer instances. The two extra rounds are short (refine5 and refine6 together 25.7 s of ngspice CPU).

## Whole CI runs

Each run below is `.ci/run` on a clean clone, with an empty HOME and the environment cut down to PATH, PDK_ROOT, FLOW_HOME and CI. CI builds the sample from an empty cache: ebufn_1 and einvp_2 at three corners, and from a6d3e5f on also sg13g2_ebufn_2 at three corners.

| run | commit | cores | JOBS | wall time | CPU time (user + system) |
|---|---|---|---|---|---|
| `taskset -c 0,1`, its first 14 minutes beside the README's usage lines run on cores 2 to 7 | b18870e | 2 | 2 | 27.9 min | 51.1 min |
| `taskset -c 0,1`, its first 17 minutes beside the 6-core run below, then beside two scratch characterisations on cores 2 to 7 | 2fec159 | 2 | 2 | 32.0 min | 58.7 min |
| `taskset -c 2-7`, beside the 2-core run above | 2fec159 | 6 | 6 | 17.0 min | 61.9 min |
| `taskset -c 0,1`, its first 16.5 minutes beside the 6-core run below | dc6c724 | 2 | 2 | 40.2 min | 73.7 min |
| `taskset -c 2-7`, beside the 2-core run above | dc6c724 | 6 | 6 | 16.5 min | 74.8 min |
| `taskset -c 0,1`, beside a 6-core full build of the same commit on cores 2 to 7 | a6d3e5f | 2 | 2 | 44.6 min | 79.3 min |
| `taskset -c 2-7`, its first 15 minutes beside the end of the 2-core run above | 9f16b4b | 6 | 6 | 18.5 min | 81.6 min |
| `taskset -c 0,1`, beside the profiles above on cores 2 to 7 | 47f5ee9 | 2 | 2 | 22.3 min | 38.2 min |
| all 8 cores, with a 2-minute pytest run on one of them | d4cd3c9 | 8 | 8 | 9.0 min | 43.0 min |
| `taskset -c 0,1`, beside a 6-core run | 8436613 | 2 | 2 | 109.9 min | 205 min |
| `taskset -c 2-7` | 8436613 | 6 | 6 | 45.4 min | 196 min |

The runs at 47f5ee9 and d4cd3c9 passed (d4cd3c9 adds a pending row and the results generator to 47f5ee9, nothing that CI simulates). The libraries they wrote were identical to the committed samples, signoff's verdict on the sample configuration was SIGNOFF OPEN with every failed item on signoff/pending, and the pending gate passed. The 2-core run is within the specification's 60 minutes, so `mebus:budget:ci-time` is off the list.

Wall time of each step of `make test` (s):

| step | b18870e, 2 cores | 2fec159, 2 cores | dc6c724, 2 cores | a6d3e5f, 2 cores | 47f5ee9, 2 cores | d4cd3c9, 8 cores | 8436613, 2 cores |
|---|---|---|---|---|---|---|---|
| install | 2.1 | 2.0 | 1.7 | 2.2 | 6.3 | 3.8 | 3.2 |
| pytest | 77.9 | 86.0 | 57.5 | 55.3 | 112.5 | 89.0 | 93.8 |
| fresh-lib | 1025.9 | 1215.0 | 1439.0 | 1493.0 | 740.8 | 261.8 | 4979.4 |
| check | 465.6 | 515.1 | 802.2 | 983.6 | 382.9 | 130.3 | 1428.4 |
| signoff | 88.5 | 87.5 | 99.0 | 124.6 | 86.9 | 51.3 | 78.0 |
| signoff-external | 12.7 | 11.4 | 10.9 | 14.8 | 9.2 | 5.3 | 10.0 |
| signoff-early | 2.5 | 2.5 | 2.5 | | | | |
| pending | 0.5 | 0.7 | 0.7 | 0.7 | 0.4 | 0.4 | 0.3 |

The run at b18870e passed. It adds the command line's progress lines, the core count from the affinity mask and make's split of it, and the tests of the command line, and CI simulates what it did before. The clone lay beside the shared folder, so signoff's lock check ran and passed. The sample libraries were equal to the committed ones (rebuilt 6 of 6 for each kit), both sample configurations ended SIGNOFF OPEN with every failed item on signoff/pending, the sky130A faults were caught 6 of 6, signoff's liberty check passed on both early renderings, and the pending gate passed for both configurations. Under `make -j3` with JOBS=2 each char call still gets one worker, as before.

The runs at 2fec159 passed, with the grid per edge kind (section A grid per edge kind). The clones lay beside the shared folder, so signoff's lock check ran and passed. The sample libraries were equal to the committed ones (rebuilt 6 of 6 for each kit), both sample configurations ended SIGNOFF OPEN with every failed item on signoff/pending, the sky130A faults were caught 6 of 6, signoff's liberty check passed on both early renderings, and the pending gate passed for both configurations. The 2-core run took 32.0 min against dc6c724's 40.2 min, and fresh-lib 1215 s against 1439 s. The two runs did not share the machine alike, so the difference is not all the grid's.

The runs at dc6c724 passed, and they are the runs of this machine with the second enable start (section The second enable start). The clones lay beside the shared folder, so signoff's lock check ran and passed. The sample libraries were equal to the committed ones (rebuilt 6 of 6 for each kit, the early renderings among them), both sample configurations ended SIGNOFF OPEN with every failed item on signoff/pending, the sky130A faults were caught 6 of 6, signoff's liberty check passed on both early renderings, and the pending gate passed for both configurations. The 2-core run is within the specification's 60 minutes. No 2-core run of 93cc61d was made on this machine, so the figures of the older rows, from another machine, are not a before and after for the second start; bench/profile above is.

The runs at a6d3e5f and 9f16b4b passed (9f16b4b moves the kits' shared corner lookup and shipped-Liberty choice into one place, with no change in behaviour). Both kits' sample libraries were identical to the committed samples (signoff's rebuilt items), both sample configurations ended SIGNOFF OPEN with every failed item on signoff/pending, the sky130A faults were caught 6 of 6, and the pending gate passed for both configurations. Adding sg13g2_ebufn_2 at three corners took the 2-core run from 22.3 to 44.6 min. By the profiles above, sg13g2_einvn_2's three cell-corners take 30.0 CPU-min, about 15 min more on two cores, so both IHP cells would bring the run to about the hour; that is why the sample holds sg13g2_ebufn_2 alone (`mebus:budget:ci-sample-ihp`).

## Faults

Signoff plants each [[fault]] of the sample configuration in a copy of the project with its build folder. A fault in the Liberty writer only rewrites the Liberty files from the cells' JSON (`mebus liberty`), so its build step runs no ngspice. The faults whose command is `make check-tt SET=sample` run the held-out check at tt, and signoff also runs that command once on a clean copy. At 8436613, from an empty cache, `make check-tt JOBS=1` on one core took 13.3 min of wall time and 13.1 min of CPU time; its share is now the check rows of the profiles above (2.7 CPU-min for einvp_2 at tt). With the cache the copies carry, the whole faults check took 69 s in the 2-core run at 47f5ee9.

## Wire checks

`make check-nets JOBS=2` (19 AC decks from an empty cache and 8 OpenSTA runs) took 10.3 s of wall time and 10.2 s of CPU time on 2 cores, in a fresh clone of commit cef4ee9, whose wire code is that of 098f1fb.
