# CPU profile of one cell-corner

`bench/profile` measures where the CPU of one cell at one corner goes, characterisation and check together, from an empty cache. It copies the project at a commit (`git archive`) or the working tree (tracked and untracked files that git does not ignore, never `build/`) into a scratch folder and runs there

```
make JOBS=<3 x jobs> KITS=<kit> CELLS_<kit>=<cell> CORNERS=<corner> check-<kit>-<corner>
```

with `OMP_NUM_THREADS=1`. The Makefile gives each char and check call (JOBS+2)/3 jobs, so the call gets `--jobs` ngspice processes. The target characterises the cell, writes its library and runs `mebus check` at that corner (heldout, cpin_ac and, at tt, kit-median). A failing make fails the profile.

A wrapper named `ngspice` is placed first on `PATH`. In a folder that holds deck.sp it runs the real ngspice under `/usr/bin/time`, which leaves the process's user, system and wall seconds in `ngspice.time` beside the deck. Anything else (`ngspice --version` for the cache key) goes straight to the real ngspice. The CPU of the whole make command is taken from `getrusage(RUSAGE_CHILDREN)`, so it includes Python, `signoff extract` and make itself.

## Running it

```
taskset -c 5,6,7 bench/profile --commit 04d428e --cell sky130_fd_sc_hd__einvp_2 --corner tt --jobs 3 \
    --workdir $TMPDIR/profile/einvp_2-tt --json $TMPDIR/profile/einvp_2-tt.json
```

`--kit` defaults to sky130A. `--worktree` profiles the working tree instead of a commit. The work folder must be new or empty, and it is kept. It holds the copy (`project/`), the wrapper (`bin/`) and make's output (`make.log`). Without `--workdir` a new temporary folder is made and printed. `--jobs` defaults to the cores the process may use.

## The table

Every run folder under `build/runs/` of the copy is one deck, and its phase comes from the deck's title line. The deck number and any `-rerunK` are dropped, so `refine2-rerun1.3` counts under refine2. The check's own dc deck reads the fresh netlists under `build/check/netlists`, which tells it apart from the characterisation's dc deck. Rows come in run order, characterisation first, and each stage gets a subtotal before the total.

| column | content |
|---|---|
| decks, loads | run folders, each of which loaded the models once |
| trans | `tran` lines of the decks' control blocks |
| inst mean, inst max | cell instances (`x` lines) per transient, the mean weighted by transients |
| points | the sum of ngspice's `No. of Data Rows` over every written plot |
| CPU s | ngspice user and system seconds from `ngspice.time` |
| of make | that CPU as a share of the make command's CPU |
| load s | netlist loading and parsing, from ngspice's `rusage` output, when every deck of the row printed it |
| analysis s | transient analysis from the same output, when every transient deck of the row printed it |

Below the table come the make command's CPU and wall time and the CPU spent outside ngspice. `--json` writes the same numbers, with every deck's own figures under `runs`.

ngspice's rusage counters run over the whole deck, so the last report in a log is taken. `/usr/bin/time` gives hundredths of a second, so a phase of a few hundred short decks carries an error of a second or two.

A run folder that cannot be read fails the profile with its path: a missing deck.log or ngspice.time, an `ngspice.time` that is not one line of three numbers, a log without its `ngspice-NN done` line or with a `No. of Data Rows` count that differs from the deck's analyses, a netlist loading time without the parsing time (or the other way round), or a title the profile does not know.
