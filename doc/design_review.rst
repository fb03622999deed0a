Design review
=============

The plan was first reviewed before design work, by readers who had only the
specification and the plan and who worked concrete cases through it. A second
set of cases came later from a reading of the plan alone (C1 to C3 below, no
simulation behind them). A second round (S1 to S9) followed the first landing,
two sky130A cells at three corners, and came from what its clean-clone runs
showed and from one more reading of the changed plan. A third round (T1 to T4)
followed the third landing, when 18 of 24 enable arcs were still left out of
the libraries; T4 came from a reading of the code. A fourth round (U1 to U7)
read the code of the landing after it and reran its cases. This table keeps what
was found, what was changed and what covers each finding now. A row whose part
is not built yet says so and gives the ``signoff/pending`` key it stands under,
or the work it waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Signoff's arcs check applies a tri-state table's whole load index as the
       external capacitor, while the kits' tables and OpenSTA count the pin's
       own capacitance in the index. A stand-in that simulates the same netlist
       char reads lets a netlist fault pass both.
     - high
     - The load convention stays. Signoff's arcs items that miss under its
       convention stand in ``signoff/pending`` as ``tool:`` rows with the
       measured evidence. The stand-in is the held-back table check, which
       simulates a fresh ``signoff extract`` netlist, never char's copy, at
       points off the grid with external load = index less C_pin of that
       edge. The same tables are also written indexed by external load
       (``*.external.lib``) and signoff's arcs check is run on that rendering
       (see C2).
     - ``mebus check`` (``build/check/sky130A/CORNER/heldout.json``), a CI
       gate; ``signoff run ... -D rendering=external --only arcs``
   * - R2
     - The cache key left out the netlist a deck includes, so a damaged
       netlist hit the clean cache.
     - high
     - The key is the SHA-256 of the deck, the bytes of every file it
       includes or has copied into its run folder (netlist and the model
       section cut to the devices in use; on IHP SG13G2 also the kit's
       .spiceinit, the OSDI binaries it loads and the variables it expands),
       the ngspice version, a
       measurement-code version and the measurement's arguments. Failed runs
       are never cached.
     - ``tests/test_runner.py``
   * - R3
     - Both the AC and the stage references were to be built from the SPEF
       reader's own tree, so a unit fault in the reader cancels.
     - high
     - Case generators write each net twice, as SPEF and as an independent
       SPICE netlist (``tests/cases/generate.py``). The AC reference runs on
       the SPICE copy, which never goes through our SPEF reader.
     - ``mebus check --nets`` (ac-moments, net-check), a CI gate; the
       ``bus_capacitance_1000`` and ``y2_sign_flipped`` faults of
       ``signoff/sky130a_sample.toml``
   * - R4
     - "IECM tends to ECM as tr goes to 0" is false for the thesis's equation
       3.29 (1 kOhm into 1 kOhm and 100 fF gives 68.6 fF against 76.5 fF).
     - medium
     - The limit is stated for equation 3.29 itself and tested on that hand
       case. Not built yet.
     - ``mebus:unbuilt:iecm``
   * - R5
     - Taking the kit's delay index as external load counts C_pin twice and
       loses the small-load region (IHP offsets its rise and fall indices by
       different capacitances).
     - medium
     - The external grid is the kit's index less the kit's capacitance for
       that edge, and the written index adds our measured C_pin of that edge.
       Built for both kits. On IHP SG13G2 the rise and fall offsets of
       sg13g2_ebufn_2 (4.4993 and 7.40361 fF) fold onto one external grid
       that starts at 1 fF.
     - ``tests/test_flow.py`` (kit grid), ``tests/test_liberty_writer.py``
       (index shift per edge), ``tests/test_bench_toy.py`` (hand case),
       ``tests/test_kits_ihp.py`` (the kit's sg13g2_ebufn_2 numbers)
   * - R6
     - About 1,000 transients per cell and corner and serial searches put CI
       near 105 minutes on two cores.
     - high
     - One transient carries up to four loads of a row and the kinds of one
       output edge, and the disable edges run in transients of their own.
       Decks are split by cell and by four rows so the pool keeps every core
       busy. max_capacitance comes from the slew tables by inverse
       interpolation and one confirming run in the held-back deck. The probe
       rounds are capped at two (see R7).
     - ``doc/results.md`` (transients, model loads and wall time per corner)
   * - R7
     - Refinement at 2% or 1 ps per axis leaves 3.8% at a cell centre, and the
       worst point of a wide interval lies near t = 0.3.
     - medium
     - Each new interval is probed near t = 0.3 in both axes and each new cell
       of a slew interval at its centre. A miss of more than 1% or 0.5 ps
       splits the interval at its midpoint, and the probes repeat on the new
       intervals, at most four rounds and twelve added points per axis. The
       disable tables get a slew index of their own, refined the same way,
       because a disable delay can bend sharply over slew (in a scratch run of
       the bench, not part of CI, ebufn_1 at sleep lost 34 ps between 528 and
       550 ps of input slew and 4 ps over the next 20 ps), which a shared grid
       could not follow within its cap. Its
       rows carry one load, so it may take six rounds and 24 added points,
       the largest misses split first.
     - ``tests/test_flow.py``; ``mebus check``
   * - R8
     - At sleep, ngspice's default gmin puts 75 to 90 times the real leakage
       into leakage_power.
     - medium
     - Leakage runs use gmin 1e-18 and abstol 1e-16, one deck per state with
       finer gmin and source steps, because a disabled output floating
       between two off stacks at -40 C defeats the default stepping and any
       operating point that follows an ``alter`` of the inputs. At gmin 1e-19
       that state does not converge at all, so the test moves gmin a decade up
       instead: the shunt current scales with gmin, so under 1% for ten times
       the gmin bounds its share at 1e-18 to about 0.1%.
     - ``tests/test_leakage.py`` (a decade of gmin changes every state by
       less than 1%, one state against a sum over the off devices)
   * - R9
     - A library-wide pull resistor sized for the weakest driver makes the
       disable arc time the resistor.
     - medium
     - The disable load is a resistor to the opposite rail of ten times the
       cell's own mid-rail on-resistance at that corner, with no external
       capacitance. The delay runs from the enable pin's 50% crossing until
       the output has moved 10% of VDD from the level it held. Both are
       written into the Liberty file as comments and ``define`` attributes.
     - ``tests/test_bench_toy.py`` (hand case), the held-back check (reads the
       recorded resistance back and compares it with the fresh netlist's),
       ``doc/results.md`` (tt disable tables beside the kit's)
   * - R10
     - The ebufn_8 PMOS-length fault was to be caught by items that already
       stand open.
     - high
     - The fault names signoff's TE_B capacitance item and the held-back check
       on the fresh extraction. Not built yet, since ebufn_8 is not
       characterised yet.
     - ``mebus:unbuilt:fault-pmos-length``
   * - C1
     - Splitting the stage at the driver output leaves the wire's own share of
       a long bus out: 1 kOhm into a distributed 1 kOhm, 100 fF line crosses
       50% at the far end at 109 ps, the stage gives 86 ps.
     - high
     - The stage is not built yet. Its pending row carries the rule: a stage
       delay from the driver's source ramp and resistance and each sink's
       transfer moments (two-pole), held to 10%, with the four thesis delays
       still printed.
     - ``mebus:unbuilt:stage-two-pole``
   * - C2
     - Signoff's arcs items that miss under its load convention stand as
       ``tool:`` rows for good, so no release can be cut.
     - medium
     - The same tables are written a second time indexed by external load
       (``mebus_sky130A_CORNER.external.lib``), and CI runs signoff's arcs
       check on that rendering too, with only its own misses on the list.
       The ``tool:`` rows on the shipped rendering stay, because signoff
       judges every library it is given and the shipped one must keep
       OpenSTA's convention. So the case holds in part: the convention rows
       still block a release.
     - ``make signoff-external``; ``signoff/pending``
   * - C3
     - No gate covers a timed path in which a cell drives a bus into another
       cell, whose input then sees the bus waveform.
     - high
     - Not built yet. The pending row carries the rule: OpenSTA's delay
       through driver, bus, receiving cell and load against one
       transistor-level run of the whole path, 10% worst case, at sleep and
       sense.
     - ``mebus:unbuilt:timed-paths``
   * - S1
     - CI characterised every cell at every corner. The first landing's two
       cells at three corners took 124.5 CPU-min, about 21 CPU-min per
       cell and corner, so 18 cell-corners with the nets and paths cannot
       fit in 60 minutes on a 2-core machine.
     - high
     - CI is to characterise a fixed sample, two cells of each kit at three
       corners, as the specification allows. ``make`` builds the full
       library outside CI, and Results reports that run. A
       cell-corner must first come down to a quarter of today's CPU time,
       measured before the second kit joins the sample. Built: ``SAMPLE``
       and ``CELLS`` in the Makefile (both the same two cells today),
       ``signoff/sky130a_sample.toml`` for CI and ``signoff/sky130a.toml``
       for the full build, and the cuts of S5 and S6.
     - Performance (the cost of a cell-corner before and after, and the
       2-core CI run)
   * - S2
     - With a full and a sample signoff configuration, the full run's
       ``tool:`` rows for ebufn_1 name a stand-in that CI never runs, so
       every landing fails the pending gate. Dropping those rows makes the
       full run fail signoff instead.
     - high
     - A pending row is judged only by a run of its own configuration. CI
       judges the rows of ``KIT_sample`` and ``make signoff`` judges those of
       the full ``KIT`` configuration and records its verdict in Results.
       Built: the gate takes ``--config`` and judges that configuration's
       rows and our own, and lists the other configuration's rows as not
       judged.
     - ``tests/test_pending.py``; Results (the full configuration's
       verdicts)
   * - S3
     - If ebufn_8 misses the held-out bound at the fault's corner, it is left
       out of the library. Signoff's TE_B capacitance item then disappears
       from the clean build, so the fault and rebuilt entries fail instead of
       the cell standing on the list as a miss.
     - medium
     - The commit that leaves a sampled cell out also moves its
       ``[[rebuilt]]`` and ``[[fault]]`` entries. The fault's held-out entry
       is a project command that works on the scratch library whether or
       not the cell is kept. Not built yet.
     - none yet, it waits for the sample configuration;
       ``mebus:unbuilt:sky130_fd_sc_hd__ebufn_8``,
       ``mebus:unbuilt:fault-pmos-length``
   * - S4
     - An enable row could also be measured from a driven history. In
       ebufn_8 the precharged inner node on the TE_B PMOS side then shares
       its charge onto the floating Z when the data PMOS turns on, so Z
       leaves the rail before the enable edge. That start is faster and
       breaks "starts at the other rail".
     - medium
     - The tables keep the DC start with the output held at the opposite
       rail. The held-out check also runs every enable table from a driven
       history at four points, signoff's disputed points among them, and
       fails when that run is slower than the table by more than the bound,
       in delay or in slew. The history holds the output at the old level
       through the cell's own on-resistance while the data pin moves, as
       another bus driver would; in scratch runs without the hold, a
       floating output kept up to 0.35 V of charge from the disable edge
       past the rail at 0.7 fF. With the hold, the history came within 1 ps
       of signoff's disputed einvp_2 figures (signoff's from its run at
       4b3b1fd, ours from the clean-clone CI run at 8436613 in Results).
       In that run its delays were faster than the tables at every point,
       but its slews were slower at slow input slews and small loads (up to
       13.4% at sleep), so the DC start is not the slower start for slew.
       The eight enable arcs that miss by this are left out of the
       libraries and listed as ``mebus:omitted:...`` rows until the tables
       take the slower of both starts, which is not built.
     - ``mebus check`` (held-out check, ``mebus/check/heldout.py``),
       ``tests/test_heldout.py``, ``tests/test_history.py`` (a toy stack
       whose inner node shares its charge onto the output, against the
       closed form of its RC ladder)
   * - S5
     - Packing table rows into decks by worker count changes every deck's
       hash from one machine to the next, so the cache reuses nothing. The
       instances of one deck share a time step, so the last digits of a
       table would also follow the core count and break the ``[[rebuilt]]``
       comparison.
     - medium
     - Rows are packed by a fixed count per cell and phase (four rows a
       deck, four loads a transient). Model loads are made cheap instead:
       each deck reads the corner's model section cut to the subcircuits,
       models and parameters its netlists reach (``mebus models``).
     - ``tests/test_packing.py`` (identical tables with two and eight
       workers), ``tests/test_models.py`` (one deck both ways gives
       identical results, a device with no model is an ngspice error);
       signoff's rebuilt items in CI
   * - S6
     - The 2-core budget rested on a fourfold saving that had not been
       shown. Seven sky130 cell-corners at 21 CPU-min plus six IHP ones come
       to about 164 CPU-min, or 82 minutes on two cores.
     - medium
     - The saving is measured first, phase by phase, and ``.ci/run`` is
       timed on two cores before IHP joins the sample. The fallback sample
       is named in advance, one cell per kit (sky130_fd_sc_hd__ebufn_8 and
       sg13g2_ebufn_2) at three corners. The saving is measured now for the
       six sky130A cell-corners, before and after, side by side on one
       machine. The IHP cell-corners were profiled when IHP came in, and
       both IHP cells would have brought the 2-core run to about the hour, so the IHP
       part of the fallback applies: CI characterises sg13g2_ebufn_2 alone,
       and ``make`` builds both IHP cells.
     - ``bench/profile``; Performance (the cost of a cell-corner, and the
       2-core CI run)
   * - S7
     - max_capacitance was to use the kit's max_transition. Sleep has no
       shipped corner, so the library at 1.20 V and -40 C carried the
       ss_n40C_1v28 figure (ebufn_1 Z, 4.981516 ns), a number from a shipped
       Liberty.
     - medium
     - max_transition is the corner's own largest slew index.
       max_capacitance is the total net capacitance at which our simulated
       output slew reaches it, or the largest index point when it never
       does, and the file says which. The held-out check simulates the
       largest output slew at max_capacitance and holds it to max_transition
       within its bound, from above always and from below where the slew
       reaches max_transition inside the index.
     - ``tests/test_flow.py``, ``tests/test_heldout.py``,
       ``tests/test_liberty_writer.py`` (the committed samples); ``mebus
       check`` (held-out check)
   * - S8
     - The pending gate looked for accuracy checks in the CHECK field only,
       took any passing check as a stand-in and accepted ``*`` in NAME. So
       ``mebus:unbuilt:timed-paths`` was never judged, a reference row with
       ``stand-in: cpin_ac`` passed while the kit comparison had failed, and
       ``sky130*:arcs:*/delay/*`` passed on another kit's held-out results.
     - medium
     - Each kind of signoff check has one stand-in: kit-median for the
       reference check, heldout for the arcs delay and slew items. A row that
       names another stand-in fails, and the stand-in must have passed for
       the kit in the row's NAME at every corner the row covers. An accuracy
       row with ``*`` in its NAME fails. Our own gates are found in any field
       of a key and in any ``/`` part of its item. A row that names one fails
       once that gate writes results, and until then it can stand only as
       ``mebus:unbuilt:GATE``.
     - ``tests/test_pending.py`` (each of the three cases now fails the
       gate); the pending gate in ``make test``
   * - S9
     - Tying our bench to the ngspice figures in signoff's report.json within
       1% tests signoff's own figures, which the project does not audit.
     - low
     - Dropped, and R1 no longer carries it. The held-out check on a fresh
       extraction is the bench's independent reference.
     - ``mebus check`` (held-out check)
   * - T1
     - Tables from the larger of two starts make the enable delay table the
       DC start, because the driven history is faster in delay at every
       point run. einvp_2 at sleep (en_rise, 17.5 ps, 0.882 fF): DC start
       397.0 ps, driven history 357.6 ps, so a hold check through the arc is
       39 ps optimistic, and a check against the slower start alone cannot
       see it.
     - high
     - Every enable arc is written twice. The main library (late) takes the
       larger delay and the larger slew of the two starts at every point, the
       early rendering (``mebus_KIT_CORNER.early.lib``, read with
       ``read_liberty -min``) the smaller. Every other table is the same in
       both. The held-out check judges the late table against the slower
       start and the early table against the faster one, at every held-out
       enable point, in delay and in slew. Signoff's arcs bench times the
       driven history only, so a late item it misses while our driven start
       and the early rendering meet it is a ``tool:`` row with both figures.
     - ``tests/test_flow.py`` (the pick, both orders), ``tests/test_heldout.py``
       (judging both renderings), ``tests/test_liberty_writer.py``,
       ``tests/test_stapair.py``; ``mebus check`` (heldout and sta-pair at
       every corner)
   * - T2
     - A second start at every enable point had no budget. A driven history
       run whole costs several table instances, so CI on two cores (44.6 min
       at a6d3e5f) would pass 60 minutes.
     - high
     - The history runs once per load and enable kind, up to the enable edge,
       and its node voltages start a third instance per load in every table
       transient by ``.ic``. The rows of a deck share their loads, because
       ``.ic`` cannot be altered between rows. The second start cost 30% on
       einvp_2 and 28% on sg13g2_ebufn_2 at sleep, against a budget of 50%.
     - ``tests/test_history_kits.py`` (state start against the whole history
       within 0.5 ps on einvp_2 and sg13g2_ebufn_2 at sleep),
       ``tests/test_history.py``, ``tests/test_packing.py``;
       ``bench/profile`` and the 2-core CI run in ``doc/performance.md``
   * - T3
     - Releasing the hold at the start of the enable ramp is not the slowest
       handover at long input slews, because another driver can hold the bus
       until the enabling device conducts, and a later release gave a slower
       edge (87.9 ps at 0.7 ns ahead, 93.1 ps at 0.08 ns).
     - medium
     - The handover is break-before-make, whose limit is the release at the
       ramp's start, and both renderings say so (``mebus_enable_release``). A
       later release is contention, which the library does not model. The
       held-out check also runs the history released 0.3 ns ahead at the
       slowest input slew with the smallest load of every enable table, which
       must not be slower by more than 1% or 0.5 ps. A point that is slower
       must stand in ``signoff/pending``.
     - ``tests/test_heldout.py`` (the comparison at its limits),
       ``tests/test_check_run.py`` (the listing); ``mebus check``
       (early-release at every corner)
   * - T4
     - The disable criterion took a 10% move in either direction.
       sg13g2_ebufn_2 at sleep holds Z at 0.862 V for the pull-down resistor,
       but a TE_B edge of 19 ps or less first couples Z up to 0.95 to
       0.97 V, so the fastest table points timed the bump (15.8 ps at
       19.2 ps against 102.7 ps at 19.8 ps), and the held-out check, which
       uses the same measurement, could pass on it.
     - high
     - Only a crossing toward the resistor's rail counts, and the last one is
       taken. A transient whose output does not end past the level runs again
       for longer, like an unsettled edge.
     - ``tests/test_measure.py`` (a bump the wrong way, a bump the right way
       that crosses and returns, an output that stays inside the band);
       ``mebus check`` (heldout, sg13g2_ebufn_2 dis_high at sleep)
   * - U1
     - One grid served every table kind of a cell. On IHP SG13G2 the enable
       rise delay crosses zero at small loads and long input slews, both
       axes had their twelve added points by the second round, and the
       enable table still missed by 1.69 of the bound between grid points.
     - high
     - Each edge kind has a grid of its own and its tables are written on
       that index. A missed cell centre splits its load interval when a load
       probe of that interval has missed, else its slew interval. A miss
       whose interval gets no point waits, and each round splits the largest
       misses so far, at most half the room left on the axis. Refinement
       runs up to six rounds.
     - ``tests/test_grids.py`` (a toy cell refined per kind, each kind's
       index, toy tables off both grids in the last interval, the cap in
       both orders, the centre rule both ways); ``mebus check`` (heldout)
   * - U2
     - The pending gate passed a row ``mebus:unbuilt:ac-moments`` when the
       results folder held no ac-moments result, though the check is built.
     - medium
     - A check that ``mebus check`` runs is never unbuilt, whatever the
       results folder holds.
     - ``tests/test_pending.py``
   * - U3
     - A ``DISPUTED`` held-out point at sense lay on einvp_2's grid, so it
       measured repeatability, not interpolation.
     - medium
     - A held-out point on an index point of its table, in either axis, is
       refused. The sense point is now signoff's between-points item.
     - ``tests/test_heldout.py``
   * - U4
     - Load-probe rows ran the disable edge again at every grid slew, 38
       transients a round on a 19 by 7 grid.
     - low
     - Rows are planned from the points each kind wants, and a point that
       has run is never run again.
     - ``tests/test_grids.py`` (every point runs once),
       ``tests/test_packing.py``
   * - U5
     - Only y2 > 0 was tested as a refused pi model; y3 <= 0, and y2 = 0 with
       y3 != 0, were not.
     - low
     - Both are tested (the code already refused them).
     - ``tests/test_wire.py``
   * - U6
     - ``mebus net`` printed y1, C_near and C_far to 0.0001 fF, so a 0.05 fF
       stub read 0.075% off from rounding alone.
     - low
     - Moments and pi capacitances print to seven significant digits.
     - ``tests/test_net_report.py``
   * - U7
     - mebus/spice/runner.py took the repository root from mebus.kits, the
       one import that ran up the layers.
     - low
     - The root lives in the mebus package, below both.
     - ``tests/test_layers.py``
