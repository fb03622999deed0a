# Mebus

Mebus re-characterises the tri-state cells that drive our sensor chip's readout bus, at supplies and temperatures for which the process kits ship no Liberty, and writes Liberty files from its own ngspice runs. The same testbench, a driver's transistor netlist driving an RC tree, is meant to time the long bus nets behind those drivers with moment-based wire models. The first half of those is built: a SPEF reader, the admittance moments y1, y2 and y3 at every node, the pi model and the Elmore delays (doc/wire_models.rst).

This build characterises sky130_fd_sc_hd__ebufn_1 and sky130_fd_sc_hd__einvp_2 on sky130A, and sg13g2_ebufn_2 and sg13g2_einvn_2 on IHP SG13G2, at three corners each, all at the typical process:

| corner | sky130A VDD (V) | IHP SG13G2 VDD (V) | T (C) |
|---|---|---|---|
| tt | 1.80 | 1.20 | 25 |
| sleep | 1.20 | 0.90 | -40 |
| sense | 1.80 | 1.20 | 125 |

On sky130A the cells are the kit's layouts extracted by Magic (`signoff extract`, capacitance only) on the combined device models. On IHP SG13G2 they are the kit's plain SPICE netlists (sg13g2_stdcell.spice) on the `mos_tt` section of cornerMOSlv.lib, with the PSP103 models loaded through OSDI by the kit's own .spiceinit.

What is not met or not built yet is listed in `signoff/pending` (see below).

## Getting started

```
make                                        # install what is missing, then characterise every cell
make check signoff signoff-external signoff-early pending   # our checks, signoff and the pending gate
make test                                   # everything CI runs, on the sample
```

The Makefile builds every kit in `KITS` (sky130A and ihp-sg13g2; `KITS=ihp-sg13g2` narrows any target to one kit) and knows two cell sets per kit. `CELLS_KIT` is the full library, which `make` characterises at every corner. `SAMPLE_KIT` is the fixed sample that CI characterises from an empty cache: both sky130A cells, and sg13g2_ebufn_2 alone on IHP SG13G2, because both IHP cells would bring CI on two cores to about the hour, with no margin (doc/performance.md). Every target works on the full set unless it is given `SET=sample` (`make lib SET=sample`), and `make test` passes that to each of its steps. A cell's own files (`CELL.json`, `CELL.lib`, `CELL.external.lib` in `build/lib/KIT/CORNER/`) do not depend on the set that asked for them, so both sets share them. Everything else is kept apart, so a full build and a sample build can stand side by side:

| | full (`make`) | sample (`SET=sample`) |
|---|---|---|
| cells | `CELLS_KIT` | `SAMPLE_KIT` |
| merged libraries | `build/lib/KIT/CORNER/` | `build/sample/lib/KIT/CORNER/` |
| check results | `build/check/` | `build/sample/check/` |
| signoff configurations | signoff/sky130a.toml, signoff/ihp_sg13g2.toml | signoff/sky130a_sample.toml, signoff/ihp_sg13g2_sample.toml |
| logs of signoff and the pending gate | `build/` | `build/sample/` |

`make` leaves one library per kit and corner in `build/lib/KIT/CORNER/mebus_KIT_CORNER.lib`, with its external-load twin (`mebus_KIT_CORNER.external.lib`) and its early rendering (`mebus_KIT_CORNER.early.lib`) beside it. Each kit and corner is its own make target, and `make -j3` runs three of them in parallel. `JOBS` is the number of ngspice processes make may run at once, by default the cores this process may use (`nproc`, which follows `taskset`). Every char and check call gets its share of them among the kit-corners that run at once: all of `JOBS` under a plain `make`, which builds one corner after another, `JOBS/3` rounded up under `make -j3`, and one each under `make -j` with no limit. `make test` runs its library and check steps with `-j3`.

The Makefile sets `PYTHONPATH` to the repository, so the package does not have to be installed. The SPICE templates in `decks/` and the build folder are found relative to the package's own folder, so a copy of the package in site-packages would not find them. The `mebus` command therefore needs an editable install (`pip install -e .`), and `python3 -m mebus.cli`, run from the repository root, does the same without one.

## Tools

`make install` (tools/install.sh) installs what is missing and nothing else. It installs whichever of the Debian packages make, git, rsync and patch are missing, and those Python dependencies of pyproject.toml (numpy, scipy, jinja2, liberty-parser, tqdm, pytest) that do not import. It does not install the EDA tools below. It checks that each is on `PATH`, prints its version, and fails with the tool's name when one is missing.

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenSTA (`sta`) | reading the written Liberty |
| Yosys | reading the written Liberty and mapping with it |
| Magic | extracting the sky130 cell layouts |
| OSDI models of the IHP kit | PSP103 in ngspice, loaded by the kit's .spiceinit |
| signoff | sign-off of the written libraries |

`signoff run signoff/sky130a.toml` and `signoff run signoff/ihp_sg13g2.toml` are the project's sign-off of the full libraries (`make signoff`). `signoff/sky130a_sample.toml` and `signoff/ihp_sg13g2_sample.toml` sign off the sample that CI builds. They also compare the committed libraries in lib/ with the sample build ([[rebuilt]]), and the sky130A one holds every planted fault, whose build and check steps (`make lib SET=sample KITS=sky130A`, `make check-sky130A-tt SET=sample KITS=sky130A`) work on the sample. The full configurations have neither, because the committed libraries hold the sample's cells and could not equal a full build. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. `make signoff` fails when signoff exits non-zero or ends on any other line.

liberty-parser reads the kit's Liberty header (units, thresholds and index grids) from the shipped library nearest in supply and temperature. On IHP SG13G2 that is typ_1p20V_25C at tt, fast_1p32V_m40C at sleep and slow_1p08V_125C at sense; all three carry the same slew index. Only slices of the kit file are parsed, because the whole sky130_fd_sc_hd tt file took 11 to 21 s in liberty-parser in three runs on our machine.

## Usage

```
python3 -m mebus.cli char --kit sky130A --corner sleep --cells sky130_fd_sc_hd__ebufn_1,sky130_fd_sc_hd__ebufn_8,sky130_fd_sc_hd__einvp_2,sky130_fd_sc_hd__einvn_4
python3 -m mebus.cli liberty --kit sky130A --corner sleep --cells sky130_fd_sc_hd__ebufn_1,sky130_fd_sc_hd__ebufn_8,sky130_fd_sc_hd__einvp_2,sky130_fd_sc_hd__einvn_4
python3 -m mebus.cli net tests/cases/bus3.spef --driver sky130_fd_sc_hd__ebufn_8 --slew 100ps --corner sleep
python3 -m mebus.cli check --corner sleep
python3 -m mebus.cli check --nets
```

The char line is the specification's, and two of its cells (ebufn_8 and einvn_4) are not in the full build yet. Run as written on a fresh clone at b18870e, every line exited 0 but the check at sleep, which stopped on ebufn_8 (see its row in signoff/pending).

`PDK_ROOT` must name the folder that holds sky130A and ihp-sg13g2. Every command refuses an unknown kit, corner or cell before it writes anything, and `--help` on each gives every option with its default and valid values. `--jobs` is the number of ngspice runs at once, each on one thread, and defaults to the cores the process may use (so `taskset -c 6,7` gives two).

`char` runs the simulations and writes the measured cell data in SI units to `build/lib/KIT/CORNER/CELL.json`. On a terminal it shows a progress bar on stderr for each phase of decks (DC, grid, each refinement round and its fill). Otherwise, as in a make or CI log, it writes one line on stderr when a phase ends, with the decks done of the phase's total, the cached ones, the time and each cell's share. The grid phase of the char line above, run as written on six cores at b18870e, gave:

```
char sky130A sleep: grid 48/48 decks (0 cached) in 25.7 s; sky130_fd_sc_hd__ebufn_1 12, sky130_fd_sc_hd__ebufn_8 12, sky130_fd_sc_hd__einvp_2 12, sky130_fd_sc_hd__einvn_4 12
```

When char is done it prints, for each cell, the refinement probes that still missed when refinement ended, with the table, the point and the miss as a multiple of the tolerance (1% or 0.5 ps), or that every probe is within it. It says so on stderr when a cell is outside the full build's list (`CELLS_KIT` in the Makefile), because make check and signoff only check those. `build/lib/KIT/CORNER/char_summary.json` keeps every cell characterised at the corner, with its grid, its added points and the number of probes left, and the decks, transients and wall time of the char calls that made them. `check` reports its phases the same way as char.

`python3 -m mebus.cli models --kit sky130A --corner tt --cells A,B` writes the corner's model section cut to the devices the cells' netlists use (see "How a deck runs" below); `char` and `check` make the same file themselves. `liberty` writes Liberty from those files without running ngspice, so a change to the writer only rewrites the Liberty (make knows this, and `make lib` after a writer change takes seconds). Every cell gets three files in the same folder:

| file | content |
|---|---|
| CELL.lib | the late rendering: Liberty with the output tables indexed by total net capacitance, which includes the output pin's own capacitance with the driver off, and enable tables that take the slower of two starts (below) |
| CELL.external.lib | the same tables indexed by the external load alone |
| CELL.early.lib | the early rendering: as CELL.lib, but its enable tables take the faster of the two starts |

The output pin's capacitance is one full-swing charge figure per edge, from the data state that gives the larger one. A disabled driver's data input joins its output to one inner node of the stack, whose charge moves in the first half of the swing, so its load up to the 50% crossing depends on that input. On a bus that carries several disabled drivers, OpenSTA's stage delay fails against transistor-level runs with either rendering: the late library is faster than the slowest data state and the early library slower than the fastest.

No limit comes from the kit's Liberty. An output's max_transition is the largest slew of the corner's own slew index, the range every table of the library covers. Its max_capacitance is the load at which the slowest simulated output slew reaches that max_transition, found by inverse interpolation of the slew tables, or the largest index point where the slew stays below it, and a comment beside it in the file says which. The JSON also lists, under `unresolved_probes`, every refinement probe that still missed by more than 1% or 0.5 ps when refinement ended, with its edge kind and axis (see Index grids below).

The per-cell files are merged with `python3 -m mebus.liberty.merge OUT.lib IN1.lib IN2.lib ...`.

`check` runs the project's own checks at one corner and writes one result per check to `build/check/KIT/CORNER/`. `--library` names another merged library to check and `--results` another results folder (the sample's are `build/sample/lib/KIT/CORNER/mebus_KIT_CORNER.lib` and `build/sample/check`). Without `--kit` the kit follows from the library's cell names, and without `--library` every kit that has a merged library or cell files at the corner is checked in turn. Where make has not merged a library yet (after `char` and `liberty` alone), the cells' own three files in `build/lib/KIT/CORNER/` are merged into `RESULTS/KIT/CORNER/cells/`, and that library is checked. The cells' JSON is always read from `build/lib`. Each result holds at least the check's name (`check`) and `passed`, and the command exits non-zero when a check fails.

| check | what it compares | bound |
|---|---|---|
| heldout | every output table of both renderings at points off the grid in both axes and in the last interval, disable arcs included, against direct ngspice runs of a fresh netlist (a new `signoff extract` on sky130A, a new copy of the kit's SPICE on IHP SG13G2, never the copy char read), with external load = index less C_pin of that edge; every enable point from both starts, the late table against the slower start and the early table against the faster one, in delay and in slew; the same with the whole driven history at four points of every enable table (three on its diagonal, and the slowest input slew with the smallest load) and at the points listed in `DISPUTED` in mebus/check/heldout.py; the output slew at max_capacitance against max_transition (both sides, or from above only where max_capacitance is the last index point) | 5% or 2 ps, whichever is larger, worst case |
| early-release | at the slowest off-grid input slew with the smallest off-grid load of every enable table, the driven history with its hold released 0.3 ns before the ramp against the one released at the ramp | not slower by more than 1% or 0.5 ps, in delay or in slew; a point that is slower must stand in signoff/pending as `mebus:early-release:KIT/CORNER/CELL/KIND`, and a row whose point is not slower fails |
| sta-pair | OpenSTA reads the late library with `read_liberty -max` and the early one with `-min` (sta/enable_pair.tcl), and its max and min enable delays at one point are held to our own look-up of the late and early tables | no error or warning line; 0.1% or 0.01 ps |
| cpin_ac | the output capacitance from the charge method against the AC admittance of the disabled output, averaged over nine biases across the swing (the output capacitance is far from linear, so the mid-rail figure alone differs more; doc/results.md gives both) | 10% |
| kit-median (tt only) | our tables against the kit's at equal external load; a table the kit does not ship (sg13g2_einvn_2 has no enable fall table) is named and not compared | median 10% on sky130A (extracted netlists), 25% on IHP SG13G2 (plain netlists) |

### Index grids

Every edge kind of a cell has a grid of its own, and its tables are written on that index: the combinational, enable and disable tables of each output edge (comb_rise, comb_fall, en_rise, en_fall on slew and load, dis_high and dis_low on slew alone, flat over load). All start on the kit's grid, which the grid phase runs for every kind at once. Refinement then probes each new interval of a kind's grid near t = 0.3 on the grid lines of the other axis and at its midpoint, and each new table cell at its centre. A probe where bilinear interpolation of the kind's own tables (both renderings for an enable kind) misses by more than 1% or 0.5 ps asks for the midpoint of its interval:

| probe | interval it splits |
|---|---|
| slew probe, on a grid load | its slew interval |
| load probe, on a grid slew | its load interval |
| cell centre | its load interval when a load probe of that interval has missed, else its slew interval |

The centre rule keeps load curvature from spending the slew cap. On IHP SG13G2 the enable rise delay crosses zero at small loads and long input slews, and bends most along load there. In a scratch run of sg13g2_ebufn_2 at tt on a tree that still sent every centre miss to the slew axis, all four two-axis kinds had their twelve slew points by the second round.

Each axis may gain twelve points (twenty-four for a disable kind). A miss whose interval gets no point waits, and each round splits the intervals with the largest misses so far, at most half the room left on the axis, so a later round can still give a point to a worse miss that a new interval shows. Refinement runs up to six rounds. Each round runs the probes of every kind and cell in one set of decks, and a probe point that another kind's grid has already run is read, not run again (the disable edge of a grid slew runs once).

### Enable arcs from two starts

An enable arc's delay depends on what the cell did before, because the off stack has an inner node that floats while the driver is off. So every enable point is simulated from two starts:

| start | what the cell did last |
|---|---|
| DC | the operating point with the data pin at its final level and the output held at the opposite rail, as when the cell last drove the level it is about to drive again |
| driven history | the cell drives the opposite level, is disabled 100 ps in, the data pin moves at 500 ps, and the enable edge comes 2.7 ns later; from 300 ps the output is held at the old level through the cell's own on-resistance, as the bus's other driver would hold it, and that hold is gone when the enable ramp starts |

The handover is break-before-make, and a release at the start of the ramp is its limit. A later release would be contention, which the library does not model. Without the hold, the charge the disable edge injects into a floating output would stay there and make the history slower for that reason alone.

The driven history is faster in delay at almost every point, but its edge starts with a foot, so at long input slews and small loads its output slew is slower (einvp_2 at sleep, 4524 ps and 0.88 fF: 1365 ps and 376 ps against 1409 ps and 329 ps from the DC start, in the run that doc/results.md reports). No single table is within 5% of both, so each enable arc is written twice. The main library (late) takes the larger delay and the larger slew of the two starts at every point, and `mebus_KIT_CORNER.early.lib` (early) the smaller of each. The early tables are a floor for a data change at least 2.7 ns before the enable edge, the gap of the driven history. A data change 0.1 ns before the enable edge gives an enable delay faster than the early table by more than the bound. Every other table is the same in both. OpenSTA reads the pair with `read_liberty -max` and `-min`, as sta/enable_pair.tcl shows. Both files say which rendering they are, the start rule and the release, in a comment and in the `define`d attributes `mebus_rendering`, `mebus_enable_start` and `mebus_enable_release`, in the header and in every enable group.

The table decks do not run the 3.3 ns history in every transient. For each load, one run takes the cell through the history up to the enable edge, with the hold still on, and saves every node voltage inside the cell. Each table transient then carries a third instance per load beside the combinational and DC-start ones, which starts from those voltages by `.ic` and is held until the ramp starts. Its `.ic` cannot be altered from row to row, so a deck's rows share their loads. tests/test_history_kits.py runs einvp_2 and sg13g2_ebufn_2 at sleep both ways, with the state and with the whole history in the transient, and requires the same delays and slews within 0.5 ps (0.47 ps and 0.28 ps at most when it ran on the tree of 7c32f2e before that commit; a scratch run of the same decks on einvp_2 showed the DC start alone, which is set up alike in both kinds of deck, moving by up to 0.32 ps). tests/test_history.py shows the mechanism on a toy stack whose inner node shares its charge onto a floating output, against the closed form of its RC ladder.

### Disable arcs

A disable arc is loaded by a resistor to the opposite rail of ten times the cell's own on-resistance at that corner, with no external capacitance, so its table is flat over load. Its delay runs from the enable pin's 50% crossing until the output, moving toward the resistor's rail, last crosses the level 10% of VDD away from the level it held. Only crossings toward that rail count, because a fast enable edge couples a bump onto the output: on sg13g2_ebufn_2 at sleep, TE_B edges of 19 ps or less lift the held 0.862 V to 0.95 to 0.97 V before the pull-down takes it, and a criterion that took a move in either direction timed that bump (15.8 ps at 19.2 ps of input slew against 102.7 ps at 19.8 ps). A transient whose output does not end past the level is run again for longer. Both the resistor and the criterion are written into the file.

When the held-out check fails on its numbers it prints `heldout KIT CORNER: numbers outside the bound` with the counts; a check that cannot run prints `heldout KIT CORNER: FAIL:` and the reason.

`check --nets` runs two checks on the case nets of tests/cases and writes them to `build/check/nets/` (or `RESULTS/nets/` with `--results`). It needs no library.

| check | what it compares | bound |
|---|---|---|
| ac-moments | y1, y2 and y3 at the driving pin of every case net against a least-squares fit to ngspice's AC admittance of the net's independent SPICE copy | 0.1% (y1, y2), 1% (y3) |
| net-check | total net capacitance and the Elmore delay to every sink (with the sink pins' Liberty capacitances) against OpenSTA (report_net, find_elmore) on the same SPEF and against a hand sum from the case generator; OpenSTA must read every case with no error and no warning | 1% |

`net` reads a SPEF file and prints, for every net in it (or the one given with `--net`), the Elmore and scaled Elmore delays from the driving pin to every sink for rising and falling edges, and y1, y2, y3 and the pi model (C_near, R_pi, C_far) at every node. The driving pin is the one given with `--from INST/PIN`, else the net's single output, else the output of the cell given with `--driver`. Pins are spelled as a timer names them (`u_drv0/Z`), and the other drivers' outputs on the net are marked as disabled drivers in the sink table. With `--corner` the sink pins' rise and fall capacitances come from that corner's merged library in `build/lib/KIT/CORNER/` where it exists, else from each cell's own `CELL.lib` there, and the kit follows from the SPEF's cell names unless `--kit` is given. `--library FILE` names one Liberty file to read them from instead. The output names the file read for each cell, and without either the figures are for the wire alone. `--slew` takes a positive time in ps or ns (`100ps`, `0.1ns`) and refuses a bare number. It is printed but not used yet, because the driver stage (the effective capacitance and the lookup in the driver's tables) is not built. A SPEF line it cannot read stops the command with the file, the line and the reason.

The case nets are written by `tests/cases/generate.py` (`--check` compares the committed files with a fresh run). Each net exists twice, as SPEF for mebus and OpenSTA and as a SPICE RC netlist for ngspice, so the reference never goes through our reader:

| case | nets |
|---|---|
| bus3, ihp_bus3 | two coupled 3-drop readout buses on sky130A met3 and IHP Metal3, 30 pi segments per wire |
| long, ihp_long | a 3 mm bus on sky130A met1 and IHP Metal1, where the driver sees resistive shielding |
| thesis_random | the interconnect-delay thesis's random 10-segment line, ten draws from a fixed seed |
| thesis_two_load, thesis_three_load, thesis_four_load | the thesis's trees of tables 3.2, 3.4 and 3.6, with the topologies stated as assumptions in tests/cases/cases.json |

Besides the early rendering, the library is written twice from the same measurements. `mebus_KIT_CORNER.lib` indexes every output table by total net capacitance, which is what OpenSTA looks up and what the kit's tables do. `mebus_KIT_CORNER.external.lib` indexes the same tables by external load alone. Signoff's arcs bench applies a table's index as the external capacitor, so `make test` also runs signoff's arcs check on the external rendering (`make signoff-external`, here on the sample).

## How a deck runs

Each deck runs in its own folder under `build/runs/` on one worker, single-threaded, and its numbers are cached by the hash of the deck and of every file it reads. Four settings decide what a cell-corner costs. They were measured on sky130_fd_sc_hd__einvp_2 at tt (doc/performance.md names the runs):

| setting | value | why |
|---|---|---|
| models | on IHP SG13G2 the whole `mos_tt` section (about 0.3 s a deck with the OSDI loads in the profiles of doc/performance.md); on sky130A the `tt` section of the combined sky130 library cut to the subcircuits, models and parameters the netlists reach (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt), written to `build/models/` and copied into each run folder as `models.spice` | loading and parsing the whole section took 8.47 s in one deck, the cut one 0.07 s; one deck gives identical results both ways (tests/test_models.py) and a device with no model is an ngspice error |
| loads a transient | at most 4, each transient one output edge and the kinds whose grids want its points: the combinational edge and the enable edge from both starts at each load, so up to 12 cell instances; disable edges run in transients of their own | solve time grows faster than the instance count, and the stop time follows the edge's own on-resistance; the packing is a fixed count, so tables do not depend on the worker count, and the rows of a deck share their kinds and their loads, because the instances are placed once and the driven-history start is set by `.ic` |
| step cap | tstop/200 for the tables, tstop/800 for the held-out check | truncation error sets the step on the edges, the cap only bounds the settling tail; the held-out check runs finer, so it also sees what the tables' cap costs |
| refinement | no probe on an axis that already has its twelve added points | a miss there could add nothing |

`bench/profile` characterises one cell-corner from an empty cache in a scratch copy and prints ngspice's CPU by phase (see bench/README.md). `bench/compare_settings.py` runs a cell-corner's whole grid under two step caps or load counts and prints the largest change of every table. `bench/one_per_point.py` runs the same points of one table one deck a point and through our batched decks.

## Pending list

`signoff/pending` holds one row per item that is not met or not built yet: a key with no spaces, then a reason of at least three words. For example:

```
mebus:wire:moments  not built yet
```

A signoff row belongs to one configuration, matched as signoff matches it. The configuration's file name covers all its variants (`sky130a:` covers the runs sky130a-total and sky130a-external), `NAME-VARIANT` covers that run alone, and case matters. So a run of signoff/sky130a_sample.toml never sees a `sky130a:` row, and it does not complain about one either. While both configurations carry the same cells, every signoff row stands twice, once as `sky130a` and once as `sky130a_sample`, with the same figures.

The pending gate (`python3 -m mebus.check.pending signoff/pending --config signoff/sky130a_sample.toml --results build/sample/check`) prints the list and fails when any row is garbled or when the list, the configuration or the results folder is missing. It judges the rows of the configuration it is given, on that configuration's results, and our own `mebus:` rows in every run. A row of another configuration in signoff/ is printed as `not judged` and counted, and is judged after its own configuration's run (`make pending` for the full set, `make pending SET=sample` in CI). A signoff row whose NAME matches no configuration fails. The gate judges every row of its configuration that covers an accuracy check:

| accuracy check | how a row may cover it |
|---|---|
| signoff's `reference` check | only under a reason that starts with `tool:` and names `stand-in: kit-median`, whose result `RESULTS/KIT/CORNER/kit-median.json` must say `"passed": true` at every corner the row covers |
| signoff's `arcs` items for delay and slew tables | the same, with `stand-in: heldout` |
| our own gates (heldout, kit-median, cpin_ac, ac-moments, net-check, timed-paths, stage-check, pi-driver, stage-two-pole) | never while the gate writes results; a row in area `unbuilt` may list a gate that is not built yet (timed-paths, stage-check, pi-driver, stage-two-pole), but a gate that `mebus check` runs (heldout, cpin_ac, kit-median, early-release, sta-pair, ac-moments, net-check) fails the pending gate as `unbuilt`, whatever the results folder holds |

An arc whose model misses is left out of the written library and stands on the list as `mebus:omitted:KIT/CORNER/CELL/KIND` (KIND is en_rise, en_fall, dis_high or dis_low) with its measured error. `mebus liberty` reads these rows and writes a comment in the cell for each arc it leaves out, and the held-out check still measures the arc against the cell's JSON and prints it, without judging it.

A gate is found wherever its name appears in a key, in any field and in any `/` part of the item. An accuracy row may not have a `*` in its NAME, because the kit it speaks for must be plain. Note that a `*` in an item can span slashes, as in signoff, so `sky130a:arcs:*/tt/capacitance/*` counts as covering delay items too.

## CI

`.ci/run` runs `make test` from the repository root with a fresh empty `HOME` and `OMP_NUM_THREADS=1`. Every step runs on the sample (`SET=sample`). The steps run in this order and each one's wall time goes to `build/times.txt`:

| step | what runs |
|---|---|
| install | tools/install.sh |
| pytest | `python3 -m pytest -q tests` (no test collected is a failure) |
| fresh-lib | both kits' sample libraries, after build/cache, build/runs, build/netlists, build/sample/check, the sample cells' files and the sample's merged libraries are removed (a full build's other files stay) |
| check | `mebus check` on each kit's sample library at every corner, and `mebus check --nets`, all into build/sample/check |
| signoff | `signoff run` on signoff/sky130a_sample.toml and signoff/ihp_sg13g2_sample.toml, each whole |
| signoff-external | signoff's arcs check alone on each kit's external rendering; its arcs line must read PASS or OPEN |
| signoff-early | signoff's liberty check alone (OpenSTA and Yosys reading, pins, senses) on each kit's early rendering; its liberty line must read PASS or OPEN |
| pending | the pending gate once per kit, on the rows of that kit's sample configuration and our own, with build/sample/check |

At the end `make test` prints `signoff/pending` and the step times. `make lock` copies the locked files from the shared folder next to the repository into it. It is a developer's step, and CI never runs it.

## Layout

| path | content |
|---|---|
| mebus/cli.py | `char`, `models`, `liberty`, `check` and `net` |
| mebus/model.py | characterised cell data, shared by char, the Liberty writer and the checks |
| mebus/kits/ | one module per kit (corners, model lines, netlist source, supply pins) |
| mebus/spice/ | deck rendering, ngspice batch runs, result cache, raw file reader, the cut model section |
| mebus/char/ | testbench, DC points, transient rows, measurements, the flow of one corner |
| mebus/liberty/ | kit header reader, writer, merge |
| mebus/wire/ | SPEF reader, RC tree, moments, pi model, Elmore delays, `mebus net` |
| mebus/check/ | our own checks and the pending gate |
| doc/ | the design review table, the wire models (wire_models.rst), the results of the last recorded run and the CI times (performance.md) |
| tools/ | the install script and the generator of doc/results.md |
| bench/ | the CPU profile of a cell-corner and the step, packing and one-deck-a-point comparisons |
| decks/ | Jinja2 SPICE templates |
| sta/ | Tcl for OpenSTA |
| signoff/ | the signoff configurations (full and sample), the locked limits files, pending |
| tests/ | pytest tests; cases/ holds the case nets and their generator, faults/ the planted fault patches |
