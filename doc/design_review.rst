Design review
=============

The plan was reviewed once before design work, by readers who had only the
specification and the plan and who worked concrete cases through it. A second
set of cases came later from a reading of the plan alone (C1 to C3 below, no
simulation behind them). This table keeps what was found, what was changed and
what covers each finding now. A row whose part is not built yet says so and
stands in ``signoff/pending`` under the key given.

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
       (see C2). The 1% tie of our bench to signoff's ngspice figures is not
       built yet.
     - ``mebus check`` (``build/check/sky130A/CORNER/heldout.json``), a CI
       gate; ``signoff run ... -D rendering=external --only arcs``;
       ``mebus:unbuilt:signoff-engine-tie``
   * - R2
     - The cache key left out the netlist a deck includes, so a damaged
       netlist hit the clean cache.
     - high
     - The key is the SHA-256 of the deck, the bytes of every file it
       includes (netlist and the whole closure of the model library section),
       the ngspice version, a measurement-code version and the measurement's
       arguments. Failed runs are never cached.
     - ``tests/test_runner.py``
   * - R3
     - Both the AC and the stage references were to be built from the SPEF
       reader's own tree, so a unit fault in the reader cancels.
     - high
     - Case generators write each net twice, as SPEF and as an independent
       SPICE netlist. Not built yet.
     - ``mebus:unbuilt:spef-reader``, ``mebus:unbuilt:ac-moments``,
       ``mebus:unbuilt:fault-bus-capacitance``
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
       Built for sky130A. IHP is not built yet.
     - ``tests/test_flow.py`` (kit grid), ``tests/test_liberty_writer.py``
       (index shift per edge), ``tests/test_bench_toy.py`` (hand case);
       ``mebus:unbuilt:ihp-sg13g2``
   * - R6
     - About 1,000 transients per cell and corner and serial searches put CI
       near 105 minutes on two cores.
     - high
     - One transient carries a whole table row, one instance per load and
       edge kind. Decks are split by cell and by four rows so the pool keeps
       every core busy. max_capacitance comes from the slew tables by inverse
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
