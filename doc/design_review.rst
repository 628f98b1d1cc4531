..  ============================================================================
..  design_review.rst: findings against the plan and what covers each
..  ============================================================================

=======================
ilex-ager design review
=======================

1. Scope
========

The plan was reviewed before design work by reviewers who had no part in it.
Their findings, and the cases of a second review that read the plan and the
specification without simulating, are kept here with the failing case, the
severity, the fix or the reason for none, and the test or run that covers each.
A finding whose part is not built yet points at its row of the pending list
(``signoff/pending``).

2. Findings of the first review
===============================

The findings of the first review are given in the table below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Checking every midpoint of the 7 x 7 shipped grid costs 84 transients per
       side state in the first round, and uncapped rounds grow an axis to 49 points,
       about 78 min on 2 cores for fresh and aged.
     - critical
     - Refinement is the separate ``char --refine`` step outside CI, with two rounds
       and at most six added points per axis. Its grids are committed in
       ``src/ilex_ager/grids/<corner>.toml`` and CI simulates them without a search.
     - ``tests/test_grid.py`` (cap of six points, ``char`` without ``--refine``
       adds no point) and the CI wall time printed by ``.ci/run``.
   * - 2
     - ngspice ignores ``OMP_NUM_THREADS`` and starts two threads, so ``--jobs``
       equal to the cores runs twice as many threads.
     - serious
     - Every run folder gets a ``.spiceinit`` with ``set num_threads=1``.
     - ``tests/test_spice.py::test_spiceinit_holds_one_thread``.
   * - 3
     - Cell-centre error is about the sum of the two edge errors, so edges that
       pass at half the bound leave centres at 0.98 to 1.2 of the bound.
     - serious
     - Refinement simulates edge midpoints and cell centres (a doubled grid) and holds
       both to half the bound (2.5 % or 1 ps).
     - ``tests/test_grid.py`` (a case just past and just inside half the bound, a
       centre miss inserting on both axes) and sign-off's arcs check between points.
   * - 4
     - Shifts set only by ``alterparam`` leave the aged netlist that sign-off
       includes at zero (clkinv_8 cell_rise 5.9 % off with 50 mV).
     - critical
     - Each netlist is a subcircuit whose ``dvth_<device>`` defaults hold its own
       shifts, and decks change sets with ``alterparam`` on the subcircuit.
     - Fresh netlists: ``tests/test_netlist.py`` includes one written netlist alone
       and reproduces a table point. Aged netlists: not built yet
       (``ilex-ager:build:age``).
   * - 5
     - Yosys cannot map the adder with the six cells (ABC skips three-state and
       two-output cells and crashes on one-cell libraries).
     - critical
     - ``extract_fa`` and a techmap of ``$fa`` onto fa_1, nand2_1 in the libraries,
       and ``extract`` for libraries without either.
     - Not built yet (``ilex-ager:build:yosys-mapping``).
   * - 6
     - The three_state_disable output floats and never crosses 50 % (ebufn_4 with
       A = 1 drifted to 1.93 V in 20 ns).
     - serious
     - The disable arc is a named exception measured at a 10 % move under a stated
       resistor. The second review changed the tabulated event (section 3, case 4),
       and findings 18, 26 and 32 and row R5 of section 10 changed it again.
     - ``tests/test_three_state.py`` (the disable group with scalar zero transitions,
       the end-of-run and hold checks of the disable edge) and the second
       simulations of ``tests/test_three_state_check.py``, run on ebufn_4 in CI.
   * - 7
     - ``--duty`` meant stress duty in ``vth`` and signal probability in ``age``,
       and devices with no stressing vector divided zero by zero.
     - serious
     - ``--duty`` is the stress duty everywhere, ``--signal-probability`` is a
       separate option, and an unstressed device has zero shift.
     - Not built yet (``ilex-ager:build:age``).
   * - 8
     - Merge by mean keeps the faster arc, because the largest load dominates the mean.
     - serious
     - Worse arc per point on shared grids, and a stop on crossing arcs. Until the
       rule is built, ``merge`` stops with exit 2 on any repeated cell.
     - ``tests/test_liberty_merge.py`` (a repeated cell fails). The rule itself is not
       built yet (``ilex-ager:build:merge-worse-arc``).
   * - 9
     - Planted faults through the aged corner cost a rebuild each, and a 1.7
       exponent makes ngspice abort, which is no catch.
     - serious
     - Each ``[[fault]]`` runs a short own test, and ``age`` rejects a shift above VDD.
     - Not built yet (``ilex-ager:build:fault:*``).
   * - 10
     - Aged-not-faster fails on a correct library at slow slews (o2bb2ai_1 A1_N to Y
       111.47 ps fresh, 110.14 ps aged at 1.5 ns and 0.5 fF).
     - serious
     - The check covers the fastest-slew row of each cell_rise table.
     - Not built yet (``ilex-ager:build:aged-corner``).
   * - 11
     - Slowest-side-state tables overstate a path run in a fast state (a21oi_2 B1 to
       Y 114.8 ps against 151.7 ps).
     - serious
     - The path run puts every stage in the side state its table holds and records
       the vector. The characteriser keeps the slowest state of each point.
     - ``tests/test_logic.py::test_slowest_state_both_orders``. Timed paths are not
       built yet (``ilex-ager:build:timed-paths``).
   * - 12
     - The three-state capacitance was compared with a single-bias AC value, which
       misses charge over swing by 11 % to 22 %.
     - serious
     - The second simulation is the mean AC capacitance over a 0 to VDD bias sweep
       in the same state. Input pins use the same comparison now.
     - ``tests/test_capacitance.py`` (an input pin of a21oi_2), and for ebufn_4 Z
       with TE_B high ``python -m ilex_ager.checks.three_state`` in CI (6.181 fF against
       6.211 fF, 0.5 %, bound 5 %) with ``tests/test_three_state_check.py``.
   * - 13
     - There are 45 side states, not 41. The parse budget of 0.7 of liberty-parser's
       time was missed by an untuned probe.
     - minor
     - Counts corrected in the plan. The parse budget is at most liberty-parser's time.
     - ``tests/test_logic.py::test_a21oi_side_states`` counts the states of a21oi_2.
       The parse benchmark is not built yet (``ilex-ager:build:roundtrip``).
   * - 14
     - Budgets that held: model load, memory, a vth sweep and sign-off time.
     - none
     - None needed.
     - The figures in the README, each naming its run.

3. Cases of the second review
=============================

The second review read the plan and the specification without simulating. Its
cases are given in the table below, each with what this project found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A unit slip in ``age`` passes 40 uV where the model gives 40 mV, the aged
       tables are practically fresh, and every check still passes, because sign-off
       and the timed path simulate the same netlist and no check ties the netlist
       to the model.
     - serious
     - A test will simulate an aged cell's operating point and compare every pMOS's
       signed gate offset with its aging.csv sum, and the sign-flip patch will also
       be applied to the cell netlist writer.
     - Not built yet (``ilex-ager:build:age``, ``ilex-ager:build:fault:shift-sign``).
   * - 2
     - A parser that drops a repeated leakage_power group or an internal_power table
       still passes a roundtrip, because both models lack it, and the peer compares
       only timing values.
     - serious
     - The peer compare will count and compare every number of every group.
     - Not built yet (``ilex-ager:build:roundtrip``).
   * - 3
     - Arc A (0 and 10 fF, 50 and 100 ps) is at least arc B (0, 5 and 10 fF, 48, 90
       and 98 ps) on A's grid, so the rule keeps A, which interpolates to 75 ps where
       B was simulated at 90 ps (17 % optimistic).
     - serious
     - Duplicate arcs will be compared at every point of the union of both grids,
       and merge stops where neither is at least the other everywhere.
     - Not built yet (``ilex-ager:build:merge-worse-arc``). Until then merge stops on
       every repeated cell.
   * - 4
     - The disable delay ends when a pull resistor has moved the released output 10 %,
       about 0.105 R C after the driver turns off (105 ps at 10 kOhm and 100 fF), while
       its second simulation ends at the driver-current event.
     - serious
     - Held in part. In stand-alone ngspice-45 runs of the kit's ebufn_4 netlist at tt
       and 25 C (A = 1, TE_B slew 50 ps, 10 kOhm to ground, decks not kept), the 10 %
       move came 10.4, 63.6 and 117.1 ps after TE_B at 5, 50 and 100 fF, within 6 % of
       ln(1/0.9) R C, while the current of the output pMOS devices had already fallen
       to 10 %. The current at the Z pin is no driver event either, because the cell's
       own 9 to 10 fF at Z discharges through the pin (128 ps at 5 fF). The enabled
       output sat 383 mV low with 10 kOhm. The disable delay will be tabulated at the
       output stage's channel current falling to 10 % of its enabled value, and checked
       at a large load against the output-voltage run less the computed RC time.
       Findings 18 and 19 of section 5 replaced this fix.
     - The disable delay is read in the output stage (section 10, finding 32 and row R5), and
       its second simulation is the gate crossing of the fingers' threshold
       (``tests/test_three_state_check.py``, and ``python -m ilex_ager.checks.three_state`` in CI).

4. Review of the changes made in the first step
===============================================

The changes that the first step made to the plan's rules were reviewed by one
reviewer who had no part in them, with the specification, the plan and a list of
the changes. The faults found are given in the table below. The settle time of
each transient, the charge-over-swing capacitance and the slowest-state tables of
clkinv_8 and a21oi_2 held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The verdict of ``char --refine`` was printed once and lost. A table left over
       the bound was still written to the grids file, and every later ``char``
       simulated it and wrote its cell.
     - serious
     - Each table of ``src/ilex_ager/grids/<corner>.toml`` carries its verdict and its
       worst error in ps, in percent and as a share of half the bound. ``char`` leaves out a cell
       with a recorded miss and names the error, and an entry without a verdict is
       rejected.
     - ``tests/test_char.py``, ``tests/test_grid.py`` (verdict round trip, entry
       without a verdict).
   * - 2
     - The refinement target is half the bound, but within the plan's two rounds and
       six points per axis clkinv_8 and a21oi_2 B1 to Y stay at 1.49 and 1.17 of it.
       The plan's rule would leave both cells out. Keeping tables up to the whole
       bound leaves no margin, and the worst point of an interval is not always its
       midpoint (1.9 % larger error at 1.017 ns than at the midpoint of 0.65 to
       1.5 ns for a logarithmic delay).
     - serious
     - A table over the whole bound (5 % or 2 ps) after the last round leaves its cell
       out. A table between half and the whole bound is kept, stated with its error
       in the grids file and the README, and listed on the pending list as a miss of
       the refinement target.
     - ``tests/test_grid.py`` (a miss just past the whole bound, in both orders), the
       rows ``ilex-ager:refine-target:*`` of the pending list, and sign-off's arcs
       check between points.
   * - 3
     - A missing grids file, or a table missing from it, fell back to the shipped
       grid, and the library comment still named the file.
     - serious
     - Without ``--refine`` both are errors (exit 2). The default file is found beside
       the cell list, and the comment names the file only by name.
     - ``tests/test_grid.py`` (missing file, missing table).
   * - 4
     - ``merge`` kept the first input's comment, so a merge of two runs named one.
     - minor
     - Differing comments are joined.
     - ``tests/test_liberty_merge.py::test_differing_comments_are_joined``.
   * - 5
     - The side state chosen at each point was discarded, although the timed-path run
       needs it, and delay and slew of one point could come from different states.
     - minor
     - ``manifest.toml`` records, for each table, the state that wins most points and
       the number of points whose delay and slew come from different states.
     - The ``slowest`` entries of ``manifest.toml``. A check on them waits for the
       two-stage cells (``ilex-ager:build:ci-sample``).
   * - 6
     - ``merge`` exits 2 on a repeated cell, which is valid input.
     - minor
     - None. Exit 2 with a message is the behaviour asked for until the worse-arc rule
       is built.
     - ``tests/test_cli.py::test_repeated_cell_exits_2``.

5. Findings of the probe and review after the first step
========================================================

The first step's libraries were probed with direct ngspice runs at points that no
grid held, and one fresh reviewer then worked cases through the changed plan. The
findings keep the numbers of the plan's review record and are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - a21oi_2 A1 to Y at slew 0.333738 ns and load 1.46418 fF. The one-pulse deck
       started the rising-output edge before the series pull-up node had settled.
       The library gave rise_transition 70.70 ps and cell_rise 147.13 ps against
       66.91 ps and 153.80 ps from DC (1.13 and 0.87 of the bound), and A1 and A2
       cell_rise were up to 5.0 % optimistic over the grid.
     - critical
     - Each edge of a point is its own transient from the DC operating point of its
       initial input state, in the same deck and session (``arc_state.sp``). The grids
       and libraries of tt_1v80_25C were made again with these decks.
     - ``tests/test_arc_deck.py``: the deck's cell_rise and rise_transition of A1 to
       Y at the smallest slew and load against a stand-alone run of that edge from
       DC (1 %), and the survivor point run with the project's deck against the
       committed library through the project's interpolation (5 % or 2 ps).
   * - 16
     - clkinv_8 at 0.01 ns and 0.5 fF. With a 5 ps maximum step the transitions
       were 12 % to 17 % long against a 0.1 ps step.
     - serious
     - Each side state first runs both edges alone at three corners of its table
       (fastest slew at the largest and smallest load, slowest slew at the smallest
       load), which give the output transition expected at every point. The maximum
       step is a tenth of it, from 0.1 ps to 5 ps.
     - ``tests/test_arc_deck.py::test_smallest_corner_against_fine_step``, at the
       smallest slew and load of every table, every side state and both edges
       (1 % or 0.1 ps).
   * - 17
     - ebufn_4 with TE_B high floats Z at 1.344 V (A = 1) or 0.448 V (A = 0), so an
       enable edge from a plain DC state starts beyond the delay threshold and the
       measure fails.
     - critical
     - The operating point of an enable edge holds the output at the other rail
       through a switched conductance released just before the edge.
     - A 1 mS conductance released 10 ps before the ramp begins
       (``tests/test_three_state.py::test_deck_releases_the_hold_before_the_edge_and_pulls_only_the_disable``),
       and sign-off's arcs check of the enable tables, which starts Z at the other
       rail (18 ebufn_4 items passed, worst 3.0 ps at 282 ps and 6.6 fF).
   * - 18
     - ebufn_4 with a capacitive load draws 2.37 pA of enabled current, so 10 % of it
       is never crossed after the gate-coupling spike and every disable point fails.
     - critical
     - A stated DC pull towards the opposite rail, held within 1 % of the rail by the
       enabled driver; the current is summed over the output fingers and the last
       downward 10 % crossing after the spike is taken. This replaces the fix of
       case 4 of section 3.
     - A 3 MOhm pull (0.023 % and 0.072 % from the rail), checked at every point to
       1 %. The current was replaced by the conductance (section 10, finding 32
       and row R5).
       ``tests/test_three_state.py`` (the hold just inside and past 1 %, fingers
       that do not conduct, a conductance left above a tenth at the end).
   * - 19
     - The resistor-and-voltage cross-check of the disable delay gave −264 ps at
       100 kOhm and 219.7 fF and −436 ps at 30 kOhm, errors the size of the delays.
     - serious
     - The second simulation is the time at which the output-stage gate crosses its
       constant-current Vth, within a stated bound tight enough to catch a factor
       of 2. This replaces the check named in case 4 of section 3.
     - ``python -m ilex_ager.checks.three_state`` in CI at every slew of each disable
       table at its smallest load (section 10, row R6), 20 % or 2 ps at the
       largest slew (67.05 against 66.18 ps from 0, -50.87 against -55.86 ps from
       1), with ``tests/test_three_state_check.py`` (cases just inside and past the bound,
       doubled, halved and swapped tables).
   * - 20
     - A parser that drops ``three_state`` or the numberless ``define`` statements
       passes a numbers-only peer comparison, because the writer and the second parse
       agree on the loss.
     - serious
     - The peer comparison covers every group's type, names and count and every
       attribute's name and value.
     - Not built yet (``ilex-ager:build:roundtrip``).
   * - 21
     - The shipped clkinv_8 tables on their 7 x 7 grid and on its 4 x 4 sub-grid
       cross in every table under the strict union-grid rule, so merge stops on
       ordinary inputs.
     - minor
     - A shortfall of up to half the sign-off bound is allowed at points that only
       the other arc simulated, and larger crossings still stop merge.
     - Not built yet (``ilex-ager:build:merge-worse-arc``).
   * - 22
     - What held: a 1 ps step at clkinv_8's smallest corner, a21oi_2 A1 delays from
       DC 1.5 % to 3.7 % above runs that rest 2 ns, and the aged gate-offset test.
       The cost of per-edge transients was not measured by the reviewer.
     - none
     - None needed. The cost of per-edge transients is measured in the README.
     - ``bench/char_cpu.sh`` and the README's figures.

6. Review of the output, refusal and stop repair
================================================

The repair that makes ``char`` replace its output folder whole, refuse what it
cannot characterise before any simulation and end every ngspice on a stop was read
by one fresh reviewer against the plan. The reviewer ran each case marked as run
below in a clone, at most two ngspice processes at once, and reasoned about the
rest. The findings, with what was done about each, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Run: SIGINT sent after the earlier folder was renamed aside. The blocked
       signal mask covered only the main thread, numpy's OpenBLAS threads took the
       signal, and the Python handler still raised inside the install. The folder
       held the new run, a stale ``.old`` folder was left, and the command said no
       output was written.
     - serious
     - The signal handler holds a stop while the install runs and raises it when
       the install is done. The command then says that the output is in place,
       with exit 130.
     - ``tests/test_char_outputs.py::test_stop_while_the_output_is_put_in_place``.
   * - 2
     - Run: ``-o link`` with ``link`` a symbolic link to an earlier output. After
       the whole run, ``rmtree`` refused the link, with a traceback and exit 1.
     - serious
     - A symbolic link is refused with exit 2 before any simulation.
     - ``test_symbolic_link_is_refused``.
   * - 3
     - Run: ``-o .`` from inside an earlier output. After the whole run the rename
       of the current folder failed (device or resource busy), and the results were
       deleted.
     - serious
     - A target that is or holds the current folder is refused with exit 2 before
       any simulation.
     - ``test_folder_holding_the_current_one_is_refused``, both cases.
   * - 4
     - Run: ``--refine`` with ``--grids afile/grids.toml`` where ``afile`` is a
       file. The output was installed, stamped as searched, and only then did the
       grids file fail to be written.
     - serious
     - The grids path is checked before any simulation. The new grids file is
       written beside it under a temporary name and renamed into place within the
       held install, so both land or neither does.
     - ``test_unwritable_grids_file_is_refused`` and
       ``test_failed_search_keeps_the_grids_file``.
   * - 5
     - Run: ``--refine`` of one cell cut a four-table grids file to one table, so a
       later plain ``char`` of the other cell stopped on a missing grid. This was
       older than the repair.
     - serious
     - The tables of cells not in the list are kept. The tables of the listed cells
       are replaced by the search, and one whose decks failed is dropped with its
       cell.
     - ``test_search_keeps_the_tables_of_other_cells``.
   * - 6
     - Run: SIGHUP during the arc deck killed the command and left its ngspice
       running and the staging folder behind. Reasoned: a staging name reused with
       the same process number would make a later run fail on ``mkdir``.
     - serious
     - SIGHUP is handled as SIGINT and SIGTERM are. The staging folder is made by
       ``mkdtemp`` and given the mode the umask sets. Staging folders left beside
       the target are removed under the lock by the next run into it. A SIGKILL
       cannot be caught, so its ngspice finish their decks in the staging folder.
       A parent-death signal would need a wrapper process per deck, and it was not
       taken.
     - ``test_stop_ends_ngspice_and_writes_nothing`` (SIGHUP case),
       ``test_second_run_replaces_the_earlier_folder`` (stale staging folder) and
       ``test_written_files_follow_the_umask``.
   * - 7
     - Run: two runs at once into one new folder both exited 0 and both reported
       their files, but the folder held only the second run.
     - minor
     - A lock file ``.DIR.ilex-ager.lock`` beside the target is held with ``flock``
       for the run, and a second run is refused with exit 2.
     - ``test_second_run_at_once_is_refused``.
   * - 8
     - Run: ``merge DIR/*.lib -o DIR/all.lib`` and then ``char`` into ``DIR``
       deleted ``all.lib`` without a word.
     - minor
     - An earlier output that holds anything its manifest does not account for is
       refused with exit 2, and the message names the entries.
     - ``test_foreign_entry_beside_an_earlier_run_is_refused``.
   * - 9
     - The plan gives a process pool of ``--jobs N`` workers. The runner is now a
       thread pool whose threads each start one ngspice in a session of its own and
       register it, so that a stop can end every one. The dask route that the plan
       keeps for a later release would need a run folder per task, the log returned
       with the results and a stop that the task polls, because cancelling a dask
       task does not end a running one.
     - minor
     - None now. N threads still run N ngspice processes, each with its own run
       folder and one thread, and a job still carries only its deck and files. The
       plan's sentence on the process pool is left as it stands, and this row
       records the departure. The dask route is for the release that adds it.
     - ``tests/test_char_outputs.py::test_stop_ends_ngspice_and_writes_nothing``.
   * - 10
     - What held, as run: SIGINT during the cell decks and during a library write
       ended both ngspice and left the folder byte for byte as it was. The parser,
       writer, merge and grid tests passed. Reasoned: a check failure in one cell
       leaves that cell out with exit 1, and one outside the per-cell checks keeps
       the earlier folder.
     - none
     - None needed.
     - ``test_stop_ends_ngspice_and_writes_nothing`` and
       ``test_failed_run_keeps_the_earlier_folder``.

The committed libraries were probed again for this review, outside the repository,
with the project's arc decks (each edge from DC) at random log-uniform points that
no grid holds (seed 86420, five slews by five loads a table, 400 values). None was
over the sign-off bound. The worst was 0.53 of the bound, a21oi_2 B1 to Y
cell_fall at 1.315357 ns and 4.404926 fF (26.34 ps in the library against
27.40 ps).

7. Review of the threshold step
===============================

The ``vth`` command of the second step (commit eb53a72) was read by one fresh
reviewer against the specification, the plan and the issue, in a clone, with at
most two ngspice processes at once. The reviewer ran each case marked as run
below and reasoned about the rest. The findings, with what was done about each,
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Run: the drain moved from −0.05 V to +0.05 V changed the fresh Vth of
       pfet_01v8 from −1.1186 V to −1.0592 V, and ``.temp`` fixed at 27 in the
       template, and every test still passed. The second simulation shares the
       template, so it could not tell.
     - serious
     - The operating point reads back the signed drain current, the drain level and
       the temperature that ngspice applied (a behavioural source of ``temper``).
       The command test at −40 °C compares its Vth with the fixture's at 25 °C.
     - ``test_operating_point_at_the_threshold`` (current within 1 % and positive,
       drain at −0.05 V, 25 °C) and ``test_command_prints_the_table``.
   * - 2
     - Run: ``--shift 1799.9`` on pfet_01v8 was taken and then failed with "never
       reaches", and on pfet_01v8_hvt at −40 °C 399.5 mV passed while 399.9 mV
       failed, because the outer gate stopped at the device's range.
     - minor
     - A shifted sweep runs on by the shift, rounded up to whole millivolts, so the
       inner gate covers the device's range. Run: 1799.9, 999.5 and 0.4 mV on
       pfet_01v8, 4999.9 mV on pfet_g5v0d10v5 and 399.9 mV on pfet_01v8_hvt at
       −40 °C came back within 0.4 µV.
     - ``test_shifted_sweep_reaches_the_device_range_at_the_inner_gate`` and
       ``test_shift_just_below_the_gate_range_is_taken``.
   * - 3
     - Run: ``largest`` replaced by the most negative difference passed every test,
       because the cases' largest magnitude was also the most negative.
     - minor
     - Cases whose largest magnitude is positive, in both orders.
     - ``test_largest_difference_in_both_orders``.
   * - 4
     - Run: the bin check was tested only 50 nm past an edge, and the gate-step
       tolerance of 1 µV only with a 0.5 mV error.
     - minor
     - Cases at and just past each bin edge (W 0.42 and 0.4199, W 1010 and 1010.01,
       L 20.2 and 20.21 µm) and 0.9 µV and 1.1 µV off the gate step.
     - ``test_bin_edges_are_taken``, ``test_bad_input_exits_2``,
       ``test_gate_just_inside_the_step_tolerance_is_read`` and
       ``test_gate_just_past_the_step_tolerance_fails``.
   * - 5
     - Reasoned: a failed run's folder was deleted before the message that named
       files in it was printed.
     - minor
     - The run folder is kept after a failed check and named in the message, and
       removed after a run that passes or a stop.
     - ``test_run_folder_kept_and_named_after_a_failure``,
       ``test_run_folder_removed_after_a_run`` and
       ``test_stop_ends_ngspice_and_removes_the_run_folder``.
   * - 6
     - Run: at \|Vd\| = 0.05 V, 1 µA × W/L is 49 % of \|Id\| at \|Vg\| = 1.8 V on pfet_01v8
       at 125 °C. The same sweep gives 0.539 V at 100 nA × W/L and 0.545 V by
       gm-max extrapolation, against 1.119 V here. The plan counts a pMOS as
       stressed when \|Vgs\| is above the fresh \|Vth\|, so a stacked device near
       1.1 V would count as unstressed.
     - none now
     - None for this step, because the specification sets the method. Closed in
       step 4a: the stress criterion uses the threshold at 100 nA × W/L, 0.699 V for
       W = 1 µm at tt and 125 °C, and leaves at least 1.101 V of margin to a stressed
       state and 0.344 V to an unstressed one at tt and 1.8 V, and 0.458 V and
       0.466 V at ss and 1.28 V (section 14, finding 29). ``vth`` keeps the
       specification's 1 µA × W/L figure.
     - ``test_a21oi_2_b1_pmos_in_two_vectors``, ``test_state_levels`` and
       ``test_every_pmos_stressed_at_ss_1v28`` of ``tests/test_aging_stress.py``.
   * - 7
     - Reasoned: the test fixture started all four ngspice sessions at once.
     - minor
     - At most as many sessions as cores.
     - The ``measured`` fixture of ``tests/test_vth.py``.
   * - 8
     - What held, as run: the four devices at tt, one session each with the fresh
       sweep and every shift through the cell netlists' ``dvth`` source, 1 mV steps
       over 1.8 V and 5 V, one thread a session. The recovered-shift check caught a
       swapped ``dvth`` source (−20, −60 and −100 mV recovered), a missing
       ``reset`` and a wrong parameter name, each with exit 1. Linear interpolation
       failed four tests. i(vd) is the channel current (the body current was
       5.7e-14 A and the gate current zero). SIGINT and SIGTERM ended ngspice and
       removed the run folder. Bad input exited 2 with nothing on stdout.
     - none
     - None needed.
     - ``tests/test_vth.py`` and the vth tables printed by ``.ci/run``.

The committed libraries were probed again for this review, outside the repository,
with the project's arc decks (each edge from DC) at random log-uniform points that
no grid holds (seed 20261221, five slews by five loads an arc, 400 values). None
was over the sign-off bound. The worst was 0.55 of the bound, clkinv_8 A to Y
cell_fall at 0.756898 ns and 45.89911 fF (157.72 ps in the library against
162.20 ps).

8. Review of the usability repair
=================================

The repair that lets ``char`` run from any folder, refuses an output that a rename
cannot replace before any simulation, keeps the results of an install that fails,
refuses a ``merge`` into one of its inputs and writes ``max_transition`` (commits
efcd920 and 6d554c8) was read by one fresh reviewer against the specification, the
plan and the issue. The reviewer ran each case marked as run below in a clone, with
a stub for the simulation where the case says so and the project's own rename,
lock and install code, and reasoned about the rest. The change departs from the
plan in three places, each kept: the committed grids moved from ``grids/`` into the
package (``src/ilex_ager/grids/``), so that an installed ``char`` finds them;
``--jobs`` defaults to the cores that the process may use rather than the cores of
the machine; and ngspice prints to a pipe that the runner reads, so that the decks'
marker lines give progress within a deck. The findings, with what was done about
each, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Run: the install's renames of the staging folder into ``DIR`` and of the
       earlier output back both fail. The next run, even one refused with exit 2,
       removed the earlier output from its ``.old`` folder, as a stale staging
       folder.
     - serious
     - Each run first puts back an earlier output that was set aside while ``DIR``
       is missing, and never removes it. The message of the failed install says
       that the next run puts it back.
     - ``test_failed_undo_leaves_the_earlier_output_for_the_next_run``.
   * - 2
     - Run as an unprivileged user: the earlier output held a read-only folder, so
       removing it after the install raised ``PermissionError`` with a traceback,
       and every later run failed the same way while clearing stale folders.
     - serious
     - The removal after the install ends with one line and exit 1, the output
       being in place. A stale folder that cannot be removed is named on stderr and
       left, and the run goes on.
     - ``test_earlier_output_that_cannot_be_removed``.
   * - 3
     - Run: ``ENOSPC`` while writing the searched grids of ``--refine`` after the
       simulation. The staging folder was removed with the run's results and a
       traceback was printed. ``write_manifest`` had the same path.
     - serious
     - An ``OSError`` after the simulation keeps the staging folder, marks it and
       names it in one line, exit 1. The searched grids are written into the
       staging folder as ``grids.toml`` and copied over the grids file only after
       the folder is in place, so they are kept in either case.
     - ``test_manifest_that_cannot_be_written_keeps_the_results`` and
       ``test_install_error_keeps_the_results``.
   * - 4
     - Run as an unprivileged user in a sticky folder: an earlier ``DIR`` owned by
       another user passed the trial rename of the staging folder, the whole run
       was simulated, and the install then failed on ``DIR`` itself.
     - minor
     - The trial rename also moves an earlier ``DIR`` to the name the install gives
       it and back, with stops held, before any simulation.
     - ``test_earlier_output_that_cannot_be_renamed_is_refused_before_simulation``.
   * - 5
     - Run: with ``--refine``, a failed folder install named the staging folder but
       not the temporary grids file left beside the grids file.
     - minor
     - The temporary grids file is made only after the folder is in place, and the
       searched grids are inside the kept staging folder.
     - ``test_refine_install_error_keeps_the_searched_grids`` and
       ``test_grids_file_that_cannot_be_replaced_after_the_install``.
   * - 6
     - Run: after a SIGKILL, the ngspice processes ended within a second, because
       their pipe closed, while the README said they finish their decks.
     - minor
     - The README says what happens.
     - The README, section 2.
   * - 7
     - Run: ``bench/char_cpu.sh`` still named ``grids/<corner>.toml`` and its
       ``char`` exited 2. The README and two rows of this table named the old path.
     - minor
     - The new path everywhere.
     - ``bench/char_cpu.sh`` and the documents.
   * - 8
     - Run: in an installed package, ``--refine`` without ``--grids`` rewrote the
       package's own grids file, and the remedy of a missing grids file named only
       ``make grids``, which exists in a clone alone.
     - minor
     - ``--refine`` needs ``--grids FILE``, and the remedy names the full command
       with the grids file given.
     - ``test_refine_needs_a_grids_file`` and
       ``test_missing_grids_file_names_both_remedies``.
   * - 9
     - Read: the test suite's wall time on two cores was missing from the README.
     - minor
     - The README gives it with the run that measured it.
     - The README, section 1.
   * - 10
     - What held, as run: real mount points (``/dev/shm``) refused with exit 2
       before any simulation; failures at each install rename with the undo
       succeeding, exit 1 with one line and the earlier output intact; a SIGINT
       during a successful install; a non-editable install run from another folder
       gave a library byte-identical to the committed clkinv_8 file; ``--jobs``
       under ``taskset -c 5`` ran one ngspice at a time; ``merge`` into an input by
       name, symbolic link, hard link and a linked folder refused with both inputs
       unchanged; the vth messages and the 12.3456 mV default shift at 125 °C
       (recovered within 0.00012 mV); ``max_transition`` equal to the largest
       slew, with OpenSTA reading each library with no warning and flagging a
       2.0 ns slew as a violation; progress lines at each tenth and side state, a
       log equal to a direct run's, and SIGINT and SIGTERM ending every ngspice
       with exit 130.
     - none
     - None needed.
     - ``tests/test_char_outputs.py``, ``tests/test_output_paths.py``,
       ``tests/test_char_library.py``, ``tests/test_spice.py`` and
       ``tests/test_vth.py``.

The reviewer did not run the whole test suite, ``.ci/run``, sign-off, a real
read-only tmpfs, a real full disk or a SIGKILL between the two install renames.

The committed libraries were probed again for this review, outside the repository,
with the project's arc decks (each edge from DC) at random log-uniform points that
no grid holds (seed 20261220, five slews by five loads a table, 400 values). None
was over the sign-off bound. The worst was 0.46 of the bound, a21oi_2 B1 to Y
rise_transition at 0.1611243 ns and 0.5037324 fF (54.82 ps in the library against
56.10 ps). A stand-alone deck written apart from the project's at that point agreed
with the project's deck within 0.09 ps on all four tables.

9. Review of the first half of step 3
=====================================

The change that adds mux2i_1, o2bb2ai_1, fa_1 and nand2_1, the lag in the settle
window, ``char --only``, the kit-error histogram generator and the CI sample with
o2bb2ai_1 (commit ba645c7) was read by one fresh reviewer against the
specification and the plan, with commits c17bfe0 and b3b6476 read but not run. The
reviewer ran, in clones and with at most two ngspice processes: ``char --only`` of
the four new cells on the kit's 7 x 7 grids (1,862 points, 3,724 edges from DC),
the same run with a deck that measured the 98 % settle time and counted threshold
crossings, 456 single edges from DC covering every side state of the four cells,
ss runs of the arc with the least margin, the new tests on the commit and on two
changed copies, part of sign-off, and the histogram generator on sign-off's CSV.
The change departs from the plan in one place, kept: the time each edge is given
holds the lag of the output behind the input ramp, because fa_1 SUM ends its edge
over 300 ps after a 10 ps input. The findings, with what was done about each, are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Run: commit ba645c7 listed the four cells in ``cells.toml``, sign-off and the
       CI sample before their grids and libraries were committed. The new test of
       the fa_1 library, ``char --only`` of the CI sample and sign-off all failed
       on it, and the pending list still held the cells under the project's own
       keys, which sign-off does not match.
     - serious
     - Commit c17bfe0 adds the searched grids, the six-cell libraries and the
       pending list without the four cells' rows. The cells, grids and libraries
       land together from here on.
     - ``.ci/run`` in a fresh clone of the final commit.
   * - 2
     - Run: with ``+ lag`` deleted from the window, the lag test still passed,
       because its 1 fF largest load gave a settle gain long enough without the
       lag. With the kit's largest load of 0.15565 pF the old window failed at
       1.520 V.
     - moderate
     - The test uses the kit's end loads. With the lag deleted it fails with the
       output not settled; with it, it passes.
     - ``test_window_holds_the_lag_of_a_two_stage_output``.
   * - 3
     - Run: a second ``--only`` replaced the first without a word, so an unknown
       name given first was never refused.
     - minor
     - A repeated ``--only`` is refused with exit 2. The README gives the option
       and the manifest's ``simulated`` list.
     - ``test_only_refuses_a_bad_list_on_the_command_line``.
   * - 4
     - Run: sign-off's reference CSV also carries ``rise_constraint`` and
       ``fall_constraint`` rows once a library has sequential cells, and the
       generator refused them, so CI would fail then. A ``--corner`` other than
       the one in the CSV's name was accepted and labelled the figures wrongly.
       The counts beyond the drawn range and a row with too few fields had no
       test.
     - minor
     - Constraint rows are counted, printed and left out of the delay and slew
       histograms. A corner other than the file name's is refused with exit 2.
     - ``test_constraint_rows_are_counted_and_left_out``,
       ``test_corner_other_than_the_file_name_gives``,
       ``test_points_just_past_the_drawn_range_are_counted`` and
       ``test_garbled_file_fails`` (its short_row.csv case).
   * - 5
     - Read: the CI sample has a21oi_2 in place of ebufn_4, 18 fresh side states
       against the 16 of the plan's budget.
     - minor
     - The pending row of the CI sample says so, and the README gave the CI
       wall time on two cores with this sample. The CI sample now holds ebufn_4.
     - ``signoff/pending`` and the history of measured figures, section 4.
   * - 6
     - What held, as run: no case in which the window was too short. The least
       margin between the probe and the 98 % settle time was 253 ps (mux2i_1 A0
       to Y rising, 10 ps and 0.5 fF), and 235 ps and 317 ps at ss with 100 °C and
       1.6 V and with −40 °C and 1.28 V, where the tail from 80 % to 98 % is 155 ps
       and 454 ps. The lag fell steadily from the fastest slew, so no inner slew
       exceeded the corners. None of the 456 edges crossed 20 %, 50 % or 80 % more
       than once, though nand2_1 and mux2i_1 overshoot the other way by up to
       0.435 V. ``--only`` refused bad, repeated and empty names before any
       simulation and wrote every netlist. The generator's pooled median equalled
       sign-off's figure (10.82 % against 10.824 %).
     - none
     - None needed. The margins at ss are to be measured again when step 7
       builds those corners.
     - ``tests/test_arc_deck.py``, ``tests/test_char_outputs.py`` and
       ``tests/test_histograms.py``.

The reviewer did not run ``.ci/run`` or the whole test suite.

The committed libraries of commit b3b6476 were probed for this review, outside the
repository, with decks written apart from the project's (each edge from DC, a
maximum step of at most a tenth of the output edge and 1 ps) at random log-uniform
points that no grid holds (seed 70423, five slews by five loads a table, every side
state of each sense, 2,300 values). None was over the sign-off bound. The worst was
0.54 of the bound, a21oi_2 B1 to Y cell_fall at 1.43936 ns and 4.324 fF (18.21 ps in
the library against 19.29 ps, within the 2 ps floor). Every output crossed each
threshold once and ended within 0.35 mV of its rail.

10. Review of the three-state step
==================================

The three-state arcs of ebufn_4 were built as the plan and its findings 17 to 19
and 26 set them. Stand-alone ngspice-45 runs of the kit's netlist at tt and 25 °C
during the work showed faults in the method as written, and one fresh reviewer,
who had no part in the work, then read commit 0381a2d against the specification,
the plan and the plan's review, in a clone, with at most two ngspice processes.
The findings are given in the table below. Findings 26 and 32 keep the numbers of
the plan's review record. The others are numbered within this section: R1 to R3
were found during the work, and R4 to R10 are the reviewer's, whose fixes are in
commit 3f5854a.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - ebufn_4 with A = 0, 0.5 fF, TE_B slew 10 ps. Read at the data fingers the
       disable delay was 653 ps with a 70 kOhm pull and 2,716 ps with 300 kOhm,
       because Z and the node inside the stack keep charging through them.
     - serious
     - The delay is read at the fingers whose gates the enable path drives, found
       in the netlist: the foot nMOS X0, X5, X7 and X10 from 0 and the head pMOS
       X11, X12, X15 and X16 from 1. A threefold weaker pull moves it by at most
       5 % or 1 ps. Run at 1.5 ns and 5.7 fF: 67.05 to 67.04 ps from 0 and
       -50.87 to -50.29 ps from 1.
     - ``tests/test_three_state.py`` (the fingers of ebufn_4 and of a made-up buffer
       whose data-gated device sits on the foot's rail), and the move line of
       ``python -m ilex_ager.checks.three_state`` in CI with its cases in
       ``tests/test_three_state_check.py`` (the data-finger move fails).
   * - 32
     - ebufn_4 with A = 1, 300 kOhm, 5.7 fF, TE_B slew 0.4665 ns. The edge couples
       more than the pull's 6 uA into a_320_309# through the head fingers' gate
       overlap, so their drain current fell below 10 % within 75 ps of the ramp's
       start (TE_B at 0.17 V, \|Vgs\| 1.63 V) and stayed there. A grid search on the
       drain current gave -322 ps and +35 ps at neighbouring slews, and the head
       table missed the whole bound between points 63.8 times.
     - critical
     - The event is the last downward crossing of 10 % of the summed channel
       conductance (BSIM4 ``gds``) of the same fingers under a 3 MOhm pull. The
       grid search then passed both ebufn_4 tables at 0.96 and 0.97 of half the
       bound. The plan now names this event (its finding 32), so the pending row
       that stood for the difference was removed (section 11).
     - The 27 lines of ``python -m ilex_ager.checks.three_state`` in CI, the grids file, and
       ``tests/test_three_state.py::test_deck_releases_the_hold_before_the_edge_and_pulls_only_the_disable``.
   * - R1
     - With a 300 kOhm pull and the threshold taken at \|Vd\| = 0.05 V, the gate
       check read against the rail missed at 0.2 ns (-5.92 ps in the table against
       -11.80 ps).
     - serious
     - Superseded by R5 and R6: with a 3 MOhm pull and the threshold at
       \|Vd\| = 1 mV, the rail reading agrees at every slew (-5.60 against -7.54 ps
       at 0.202 ns). Reading to the higher diffusion, tried in between, lagged the
       event by up to 6.5 ps once the pull was weak, and was dropped.
     - ``tests/test_three_state_check.py`` on the small-grid output, which passes every line.
   * - R2
     - The head's check at 0.2 ns and 5 fF on the small test grid missed 20 %
       (1.91 ps against 1.57 ps) and stood as a listed miss.
     - minor
     - Resolved by R5 and R6 (-5.51 against -7.45 ps, within the 2 ps
       floor). The listed miss and its pending row were removed.
     - ``tests/test_three_state_check.py::test_small_grid_output_passes_every_check``.
   * - R3
     - The threefold pull moved the head's delay by 30.3 ps at 1.5 ns and 5.7 fF
       (300 kOhm).
     - minor
     - Resolved by R5 (0.59 ps at 3 MOhm).
     - The move line in CI.
   * - R4
     - The disable tables are far from the kit's at its 49 points: median 40.2 %
       from 0 and 102.5 % from 1, worst 461.5 %, and sign-off's reference CSV
       leaves them out, so no figure reported them.
     - serious
     - The tables describe the driver, and the kit does not document its event, so
       no change of event was made to approach it. ``python -m
       ilex_ager.report.disable`` reports the figures and their histograms, and the
       README gives them (40.2 % and 102.4 % at 3 MOhm). Pooled with sign-off's
       points the median is 10.89 %, inside 25 %.
     - ``tests/test_disable_report.py``, ``make figures`` and the step in
       ``.ci/run``.
   * - R5
     - The head table was set by the pull: at 1.5 ns and 5.7 fF it gave -86.13 ps
       with 300 kOhm, -55.79 ps with 900 kOhm and -50.00 ps with no pull, and the
       load dependence (to -69.10 ps at 225 fF) came from the pull too. The move
       bound of 5 % of the ramp (125 ps) was looser than the value it bounds.
     - serious
     - A 3 MOhm pull (Z within 0.023 % and 0.072 % of its rail). The move bound is
       5 % of the delay or 1 ps. Run: 0.01 ps from 0 and 0.59 ps from 1.
     - The move line in CI and its cases just inside and past both limits in
       ``tests/test_three_state_check.py``.
   * - R6
     - The head's gate check agreed only at its check point: cutting the tables so
       that 0.4665 ns or 0.6507 ns became the largest slew gave misses of 10.31 ps
       and 9.89 ps, and without a pull the two readings at 1.5 ns were 34 % apart,
       because 10 % of the current at \|Vd\| = 0.05 V is not 10 % of gds near
       Vds = 0.
     - serious
     - The threshold is taken at \|Vd\| = 1 mV, and the check runs at every slew of
       each table at its smallest load: 20 % or 2 ps at the largest slew, 30 % or
       2 ps at the others, where the head's gate leads its event by 13.8 % to
       25.7 % (worst 21.5 % at 0.282 ns, past 20 %). Lines below 4 ps say that
       the floor cannot resolve a factor of 2.
     - The 27 lines of ``python -m ilex_ager.checks.three_state`` in CI, and
       ``tests/test_three_state_check.py`` (each bound just inside and past, doubled, halved
       and swapped tables).
   * - R7
     - With every dvth default of the ebufn_4 netlist at 40 mV, ``second`` read the
       head gate at the TE_B port and failed a correct table by 53.8 ps.
     - serious
     - The gate of a pMOS finger is read after its dvth source, and fingers whose
       defaults differ are refused.
     - ``tests/test_three_state_check.py`` (a copied netlist with the head's defaults at
       0.04 V, and one finger alone at 0.04 V refused).
   * - R8
     - ``second`` took every threshold from the tt models, 82 mV off for the head
       at ss and 100 °C.
     - minor
     - ``vth.threshold_at`` takes the corner's model section, and ``second`` passes
       the manifest's.
     - ``tests/test_three_state_check.py`` and ``tests/test_vth.py`` (a bad section or drain
       refused).
   * - R9
     - The 300 kOhm pull held Z 1.013 % from its rail at ss, 1.6 V, 100 °C with every
       pMOS 40 mV weaker, so the cell would have been dropped.
     - minor
     - Resolved by R5. The margins are to be measured again when step 7
       builds those corners.
     - The hold check at every point of the deck.
   * - R10
     - A disable group flipped to negative_unate passed sign-off's senses item and
       ``second``.
     - minor
     - ``second`` checks the senses of the enable and disable groups against the
       ``three_state`` function. Sign-off's miss stands on the pending list with a
       reason that starts with 'tool:'.
     - ``tests/test_three_state_check.py`` (flipped and missing senses fail) and
       ``ilex-ager:tool:signoff-disable-sense``.

What held, as the reviewer ran it: the reason for reading the conductance (the
head current fell from 1.49 to 0.08 uA a finger by 117 ps at 0.4665 ns while Z
rose 6 mV); gds of X11 and X15 positive and equal in reverse conduction; the
reviewer's own decks reproduced the committed tables exactly; an ``.ic`` start of
the enable edge gave the table within 0.03 ps, and sign-off's enable points are
1.0 to 2.9 ps lower, inside its bound; the Z capacitance was 6.18 to 6.20 fF as
charge over swing for ramps of 16.7 ps to 2.5 ns and 6.211 fF as the AC mean; the
Liberty meaning of the disable cell_rise and cell_fall matched OpenSTA's reader; a
disabled Z stayed within 2.9 mV of mid-rail from 25 to 150 °C. The reviewer did not
run ``.ci/run`` or the whole test suite.

The committed libraries were probed for this review, outside the repository, with
decks written apart from the project's (each edge from DC, ebufn_4's enable edges
from Z held at the other rail by a conductance released 20 ps before TE_B moves, a
maximum step of 1 ps or less) at random log-uniform points that no grid holds (seed
55813, five slews by five loads a timing group, every side state of each sense,
2,500 values over the 25 groups of the seven cells, ebufn_4's disable group left
out). None was over the sign-off bound. The worst was 0.443 of the bound, a21oi_2
B1 to Y cell_fall at 1.31794 ns and 4.752 fF (31.42 ps in the library against
32.31 ps), and the worst of ebufn_4's enable group was 0.104 of it. Every output
crossed 50 % once and ended within 0.13 mV of its rail, and the six worst points
agreed within 0.01 ps when run again with a 0.1 ps step.

11. Three-state load repair
===========================

A probe of the libraries of commit 322d6b0, each edge run from DC, read ebufn_4 A
to Z through OpenSTA at the load a design draws. OpenSTA adds the written
capacitance of Z (6.181 fF) to the net, while the decks had placed each load index
as the external load, so the library was the slower side at every point (94.88 ps
against 65.88 ps, and a slew of 55.04 ps against 21.83 ps, at 0.02 ns and 0.5 fF).
The plan was changed by its findings 32 and 34 to 37, and the repair followed it.
The findings are given in the table below with what covers each now. Rows R1 and
after are those of the fresh review of the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The disable event read on the enable-driven fingers' drain current jumped
       between slews (section 10). The plan named the drain current and a pull of
       the 300 kOhm class until its finding 32.
     - serious
     - The plan now names 10 % of the fingers' channel conductance under a 3 MOhm
       pull, the threefold-pull bound of 5 % or 1 ps, and the gate threshold at
       \|Vd\| = 1 mV with 20 % or 2 ps at the largest slew and 30 % or 2 ps at the
       others. The pending row ``ilex-ager:plan:disable-event`` was removed.
     - The 27 lines of ``python -m ilex_ager.checks.three_state`` in CI and
       ``tests/test_three_state_check.py``.
   * - 34
     - ebufn_4 A to Z with ``set_load 0.0005`` on Z. OpenSTA read the tables at
       6.68 fF while the deck had simulated each index as the external load, so
       the library was the slower side at every one of 32 random points,
       rise_transition by up to 67 %.
     - serious
     - Every timing table of a three-state output is simulated with an external
       load of the index less the written pin capacitance, on the shipped
       external grid (the shipped index less the shipped 5.204 fF of Z) plus the
       written capacitance, so the first index, 6.681 fF, is an external load of
       0.5 fF. ``char`` leaves out a cell whose grid holds an index at or below
       that capacitance. The grids of ebufn_4 were searched again (both tables
       within half the bound, 0.68 and 0.98 of it), and the libraries were made
       again, ebufn_4 alone changing. The second simulations of the disable
       tables place the same external load.
     - ``tests/test_three_state.py`` (the placed loads of a characterised buffer,
       the search's start grid, an index just above, at and below the
       capacitance), ``tests/test_three_state_check.py`` (the disable deck's load
       and its refusal) and the load check in CI.
   * - 36
     - Sign-off's grid point of ebufn_4 A to Z rise lay away from the first row and
       column, so an own check of the first row and column alone could leave a
       real miss there open under a 'tool:' row, and a wildcard row would also
       cover capacitance and energy items.
     - serious
     - ``python -m ilex_ager.checks.load`` also runs the point of every sign-off
       arcs item that stands as a 'tool:' row, read from that run's
       ``report.json``, and ``python -m ilex_ager.checks.pending`` lets an arcs
       row stand only under the exact name of a delay or slew item whose point the
       load check passed on the same ``report.json`` (compared by SHA-256).
     - ``tests/test_pending_guard.py`` (a wildcard row, a row on clkinv_8, a row the
       load check did not run or failed, a result of another report, a row without
       'tool:', each failing) and the 14 tool rows of ebufn_4, whose points pass
       in CI.
   * - 37
     - An own check that builds its deck through char's load code repeats char's
       convention and passes a library that counts the pin twice.
     - serious
     - The load check reads each library through OpenSTA with ``set_load`` and runs
       its own deck (``decks/check_load.sp``) at that external load. It also checks
       that OpenSTA's net capacitance is the set load plus the written
       capacitance.
     - ``tests/test_load_check.py``: the ebufn_4 library of commit 322d6b0, kept as
       ``tests/cases/checks/ebufn_4_double_counted.lib``, fails every table, and at
       the probe's 0.02 ns and 0.5 fF it reads 94.88 ps against 65.88 ps, while
       the committed library passes at the probe's three points.
   * - R1
     - At commit 16a5743 two tests of the pending guard still expected the committed
       list to pass with no sign-off report and no load check result, while it now
       holds 14 tool rows, so ``.ci/run`` stopped at its test step.
     - critical
     - The tests run the committed list with evidence built from its own tool
       rows (exit 0), without it (exit 2) and with one item left out of the load
       check's result (exit 1).
     - ``tests/test_pending_guard.py`` and the clean-clone CI run of the final
       commit.
   * - R2
     - At commit 16a5743 the README still named ``python -m ilex_ager.char.second``
       and the disable figures at 5.7039 fF, the review table had no findings 32
       to 37, and no figure of the change was committed.
     - serious
     - README sections 3 to 6, this table and the histograms follow the change.
     - This section and the README's figures, each naming its run.
   * - R3
     - A sign-off configuration with ``[[cell]] netlist``, ``[spice] options`` or
       ``[models] waveform`` is valid for sign-off, but the load check ignored
       those keys and would simulate another netlist or stimulus than sign-off
       judges.
     - minor
     - The load check refuses, with exit 2, every key by which sign-off would
       simulate otherwise than its own deck: ``[spice]``, ``models.waveform``, and
       the schematic, parasitics, extracted, bias, fixture, levels and start keys
       of ``[library]`` and ``[[cell]]``, ``[[cell]] netlist`` and the corner's
       params, cap, res and hbt.
     - ``tests/test_load_check.py::test_configuration_that_sign_off_simulates_otherwise_is_bad_input``.
   * - R4
     - Sign-off adds items at a sharp bend of a table (``.../rise/bend1``), and
       neither the guard nor the load check took such a name, so a bend in a Z
       table after a new grid search would turn CI red with no allowed row.
     - minor
     - Both take a ``/bend1`` to ``/bend9`` suffix, and the load check runs its
       point like that of a grid item.
     - ``tests/test_pending_guard.py::test_bend_item_is_a_delay_or_slew_item_name``
       and ``tests/test_load_check.py::test_bend_item_is_placed_like_a_grid_item``.

The fresh reviewer read commits 1d373e7 and 16a5743 in a clone with at most two
ngspice processes. What held, as the reviewer ran it: the load check passed 186 of
186 points and 14 of 14 items on the committed library; OpenSTA's enable blocks map
to the right tables (a swap of cell_rise and cell_fall at 10 ps and 0.5 fF is 34.06
against 57.15 ps); a written Z capacitance changed to 4.0 fF or 5.5 fF after the
tables were made fails 126 and 46 of 172 points; the check's step agreed with a
0.1 ps step within 0.021 ps at all four corners of every table; a floating Z
drifted 4.6 uV in 2.5 ns before the enable edge, and the enable delays lay 1.6 to
2.8 ps above sign-off's own at the same external load; the refine start grid and
char's refusal of an index at or below the capacitance were right. The reviewer
did not run ``.ci/run``, the whole test suite, ``signoff run`` or a grid search.

The committed libraries of commit 1d373e7 were probed for this review, outside the
repository, with decks written apart from the project's (each edge from DC,
ebufn_4's enable edges from Z held at the rail it leaves by a switch released
20 ps before the input moves, a maximum step of 1 ps, or 0.1 ps below 30 ps) and
read through OpenSTA with ``set_load`` at the drawn external load, at random
log-uniform points that no grid holds (seed 3749183937, five slews by five loads a
timing group, every side state of each sense, 2,500 values over the 25 timing
groups of the seven cells, ebufn_4's disable group left out). OpenSTA's net
capacitance was the set load plus 6.181 fF on every ebufn_4 Z point. None was over
the bound. The worst was 0.426 of it, a21oi_2 B1 to Y cell_fall at 358.0 ps and
11.40 fF (93.51 ps in OpenSTA against 95.55 ps), and the worst of ebufn_4 was 0.304
(A to Z rise_transition at 1.012 ns and 17.37 fF). OpenSTA's delay lay below
ngspice's in 1,092 of the 1,250 delay values, by 0.06 % to 0.62 % in the mean of a
group. The four worst points agreed within 0.012 ps when run again with a 0.1 ps
step.

12. Findings of the plan's review whose part is not built
=========================================================

The plan's findings on the aged corner (25, and 35 below) and on the Liberty core
(33, 38 and 39) concern steps not built yet. Each is given in the table below with
its row of the pending list. The ageing findings of step 4a (23, 24 and 27 to 31)
are in section 14, and finding 26 is in section 10.

.. list-table::
   :header-rows: 1
   :widths: 4 50 8 38

   * - No.
     - Finding
     - Severity
     - Pending row
   * - 25
     - Aged-not-faster fails on a correct three_state_disable table; the check
       covers combinational and three_state_enable cell_rise tables only.
     - serious
     - ``ilex-ager:build:aged-corner``
   * - 33
     - The merge allowance applies at every point that only one of the two arcs
       simulated.
     - serious
     - ``ilex-ager:build:merge-worse-arc``
   * - 35
     - The aged corner ends OPEN on its own 'tool:' rows of ebufn_4 Z, and the load
       check takes every library that sign-off judges, so it will take the aged
       one when step 4b lists its ``lib``.
     - serious
     - ``ilex:liberty:tt_1v80_25C_aged/present`` and ``ilex-ager:build:aged-corner``
   * - 38
     - The syntax cases of step 5a run without the peer where liberty-parser
       refuses what OpenSTA reads.
     - serious
     - ``ilex-ager:build:roundtrip``
   * - 39
     - When both duplicate arcs qualify, merge keeps the one with the larger least
       margin, so the slower arc wins in either order.
     - serious
     - ``ilex-ager:build:merge-worse-arc``

13. Input and command-line repair
=================================

The repair of how the commands read their inputs and answer a new user was made
from cases seen on commit 322d6b0 (a fresh clone, an empty HOME, two cores) and
read in the code. It changes no table, deck or grid. The merged library keeps its
value of ``default_max_transition`` (1.5 ns), because every per-cell file gives
the same one. The commits 0750056, 27db54b and aaa5054 were then read by one fresh
reviewer, who ran each case marked as run below in a clone and reasoned about the
rest. The findings of the repair are given in the table below, with the
reviewer's as rows R1 to R10.

The committed libraries, unchanged since commit 1d373e7, were probed again for
this review, outside the repository, with the probe decks of section 11 and a new
seed (49745762, five slews by five loads a timing group, every side state of each
sense, 2,500 values over the 25 timing groups of the seven cells, ebufn_4's
disable group left out). OpenSTA's net capacitance was the set load plus
6.181 fF on every ebufn_4 Z point. None was over the bound. The worst was 0.448
of it, a21oi_2 A1 to Y cell_fall at 879.5 ps and 0.667 fF (60.69 ps in OpenSTA
against 62.08 ps), and the worst of ebufn_4 was 0.212 (A to Z fall_transition at
507.0 ps and 43.07 fF). OpenSTA's delay lay below ngspice's in 1,112 of the 1,250
delay values, by 0.14 % to 0.87 % in the mean of a group.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Run: a binary file as the cell list or as ``--grids`` ended in a
       UnicodeDecodeError traceback with exit 1.
     - minor
     - Every file that a user gives is read through one reader, which names the
       first byte that is not UTF-8 text, with exit 2 and one line. This holds
       for ``char``, ``merge`` and the module commands of the checks and reports.
     - ``tests/test_inputs.py`` (a binary file for each command's inputs, and an
       earlier output folder whose manifest holds binary bytes).
   * - 2
     - Run: ``size = 4`` in a ``[[cell]]`` was ignored without a word.
     - serious
     - An unknown key of the cell list or the grids file is refused with its file
       and line and the keys that an entry takes, with exit 2.
     - ``test_unknown_key_exits_2_with_its_line_and_the_keys_taken``.
   * - 3
     - Run: ``report.disable`` with a missing ``--reference`` printed its figures
       and wrote its pictures before it exited 2.
     - minor
     - The reports, the load check and the pending guard read and check every
       input before they print, draw or simulate anything.
     - ``test_disable_report_checks_its_reference_before_any_figure`` and the
       other tests of that section of ``tests/test_inputs.py``.
   * - 4
     - Read: the hint for a cell without a grid named the grids file installed
       with the package as the file that ``--refine`` rewrites.
     - serious
     - The hint copies the installed file to a file of the user's own, searches
       the missing cells into it with ``--refine --only``, and gives it with
       ``--grids``.
     - ``test_missing_grid_of_the_installed_file_points_at_a_file_of_your_own``.
   * - 5
     - Run: ``make test`` called a bare ``python`` and failed without the
       environment active.
     - minor
     - ``make test`` runs ``$(PYTHON)``, the environment's Python when it
       exists, and the README says when the environment must be active.
     - ``tests/test_makefile.py``.
   * - 6
     - Run: ``age``, ``subset``, ``scale`` and ``roundtrip`` answered argparse's
       "invalid choice".
     - minor
     - Each answers "not built yet" with the step that builds it, exit 2.
     - ``test_command_of_a_later_step_is_not_built_yet``.
   * - 7
     - Run: ``char`` into an earlier output replaced it without a word,
       ``--jobs 0`` printed the usage block and one netlist was "1 netlists".
     - minor
     - One line names the earlier run that was replaced, an argument error is one
       line, and counts agree in number.
     - ``test_second_run_replaces_the_earlier_folder`` and
       ``test_argument_error_is_one_line``.
   * - 8
     - Read: ``merge`` took the greatest ``default_max_transition`` of its inputs,
       so STA could extrapolate a cell past its own grid.
     - serious
     - The least of the inputs' values is taken. An input without one takes no
       part, and every pin keeps its own ``max_transition``.
     - ``test_least_max_transition_is_kept`` (both orders),
       ``test_input_without_max_transition_takes_no_part`` and
       ``test_garbled_max_transition_fails``.
   * - 9
     - Run: ``vth --w 1e400`` was refused as "not inf", a stop during an install
       that then failed was not named, and the lock file stayed beside ``DIR``.
     - minor
     - A literal beyond the range of a float is named as an overflow. The install
       error names the stop that waited for it. The lock file is removed while it
       is held, and a run that opened it just before takes the new one.
     - ``test_bad_input_exits_2`` of ``tests/test_vth.py``,
       ``test_stop_during_an_install_that_fails_is_named`` and the lock tests of
       ``tests/test_char_outputs.py``.
   * - 10
     - Read: README section 6 held the figures of earlier libraries, decks and CI
       runs beside those of the committed libraries.
     - minor
     - README section 6 keeps the figures of the committed libraries and the
       current CI, and the earlier ones moved to the history of measured figures.
     - The README and the history of measured figures.
   * - R1
     - Run: reading the grids file grew with the square of its size (2,000 tables
       took 94.3 s against 0.79 s before).
     - serious
     - The entry lines are found in one pass, and a key's line is looked for only
       when the key is refused.
     - ``test_grids_file_entry_lines_are_found_in_one_pass``.
   * - R2
     - Run: no line named the replaced output when the earlier output had first
       been put back, or when a stop came during the install.
     - minor
     - The replaced run is read after the put-back, and the line is also printed
       when a stop ends the install once the output is in place. An install error
       after that point keeps its one line, which names the earlier output only
       where it cannot be removed.
     - ``test_failed_undo_leaves_the_earlier_output_for_the_next_run`` and
       ``test_stop_while_the_output_is_put_in_place``.
   * - R3
     - Run: the installed grids file named by a relative path got the hint that
       writes into it.
     - minor
     - The installed file is told by its resolved path.
     - ``test_missing_grid_of_the_installed_file_points_at_a_file_of_your_own``.
   * - R4
     - Run: a folder given as ``--grids`` got the hint to search into it.
     - minor
     - A folder given as a file is refused as such.
     - ``test_folder_given_as_a_file_exits_2``.
   * - R5
     - Run: ``[cell]`` in place of ``[[cell]]`` and an inline array of cells were
       refused without a line.
     - minor
     - Both name the line of the key.
     - ``test_cell_entries_that_are_not_tables_exit_2`` and
       ``test_unknown_key_of_an_inline_cell_array_names_its_line``.
   * - R6
     - Run: a cell list with a UTF-8 byte order mark was refused at line 1.
     - minor
     - The reader drops the mark and counts it in the byte it names.
     - ``test_byte_order_mark_is_taken_and_counted``.
   * - R7
     - Run: a stop while the lock was taken left its file open.
     - minor
     - The file is closed on any stop. The file can stay beside ``DIR``, and the
       next run takes and removes it.
     - ``test_stop_while_the_lock_is_taken_leaves_a_lock_that_the_next_run_takes``.
   * - R8
     - Run: ``merge`` showed ``default_max_transition : 1e400`` as inf, the load
       check's ``--at 1e400:1`` was refused as not above 0, and ``vth --w 1e-400``
       as 0.
     - minor
     - Each names the literal as written and its overflow or underflow.
     - ``test_max_transition_beyond_a_float_is_shown_as_written``,
       ``test_module_argument_error_is_one_line`` and ``test_bad_input_exits_2``.
   * - R9
     - Run: the module commands still printed the usage block on an argument
       error, and "1 points".
     - minor
     - They share the command's one-line argument errors and counts.
     - ``test_module_argument_error_is_one_line`` and
       ``test_counts_agree_in_number``.
   * - R10
     - Read: at commit aaa5054 the README still gave the largest limit and a lock
       file that is kept.
     - minor
     - Both lines were corrected with the README of the repair.
     - The README, section 2.

14. Ageing step 4a
==================

Step 4a built the NBTI model, the stress analysis, ``vth --model``, the aged
netlists and the ageing report (commit c48b62e). The plan's findings on these
parts are given in the table below with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - ``age --duty 0.8`` gave clkinv_8's pMOS the stress duty 0.8 while the check
       of the plan asked for 1 − duty, and at the CI's duty of 0.5 both rules agree.
     - serious
     - Exactly d under ``--duty d`` and exactly 1 − p under
       ``--signal-probability p``, each at 0, 0.8 and 1.
     - ``test_clkinv_8_duty`` of ``tests/test_aging_stress.py``.
   * - 24
     - a21oi_2 with A1 = A2 = 1 and B1 = 0 stresses no pMOS, so a test expecting a
       stressed device there would pass a "gate low" rule.
     - serious
     - X4 (gate B1) is pinned in two vectors. Run: 0.343 V and unstressed with
       A1 = A2 = 1 and B1 = 0, with every pMOS of that vector unstressed, and
       1.80 V and stressed with A1 = 0, A2 = 1 and B1 = 0.
     - ``test_a21oi_2_b1_pmos_in_two_vectors``.
   * - 27
     - Sign-off judges every listed cell from its netlist, while CI characterises
       only its sample.
     - minor
     - ``age`` writes the aged netlist of every cell that the fresh manifest lists,
       from the DC stress analysis alone, and CI runs it on the fresh folder of its
       sample. The aged corner enters sign-off with step 4b.
     - ``test_every_listed_cell_gets_an_aged_netlist`` and the ``age`` run of
       ``.ci/run``.
   * - 28
     - An exponent of 0 gives a shift at d = 0, and β = 0 a survival of exp(−1) at
       d = 1.
     - minor
     - The loader refuses an exponent, τ, β, period, Gaussian width or attempt
       frequency that is not above 0, and the code returns exactly 0 at d = 0 and a
       survival of exactly 1 at d = 1.
     - ``test_zero_or_negative_exponent_time_or_width_is_refused``,
       ``test_duty_0_gives_exactly_no_shift`` and
       ``test_duty_1_equals_the_dc_shift_exactly`` of ``tests/test_aging_model.py``.
   * - 29
     - At ss and 1.6 V the 1 µA × W/L threshold leaves 87 mV of margin, and none
       at the kit's 1.28 to 1.40 V corners.
     - minor
     - The criterion uses 100 nA × W/L. Run: at ss, 1.28 V and 125 °C the
       thresholds are 0.7789 to 0.8224 V, every pMOS of the seven cells is stressed
       in at least one vector, and the least margins are 0.458 V (stressed) and
       0.466 V (unstressed).
     - ``test_every_pmos_stressed_at_ss_1v28``.
   * - 30
     - The plan's state counts added up to 348, not 352.
     - minor
     - Run at tt, 1.8 V and 125 °C with the pull to VDD: 159 states at 1.79994 to
       1.80001 V, 180 at 40 µV or below and 13 at 0.3186 to 0.3531 V. The test
       counts the bands of the plan (1.75 to 1.80 V and 0.32 to 0.35 V) on levels
       rounded to 10 mV, because five levels lie within 2 mV outside them.
     - ``test_state_levels``.
   * - 31
     - What held in the ageing review.
     - none
     - Run: 0.6990 V at 100 nA × W/L for W = 1 µm at tt and 125 °C (0.6958 V for
       0.94 µm and 0.6975 V for 0.42 µm), the same within 0.1 mV as a second
       extraction through ``vth``; toxe 4.23 nm in every bin of pfet_01v8_hvt. The
       shared sweep and seven cell decks took 65.8 CPU-s in ``age``.
     - ``test_shared_sweep_threshold_matches_a_second_extraction`` and
       ``test_toxe_of_pfet_01v8_hvt``.

The two planted faults of this step were applied to copies of the repository
with the commands of their ``[[fault]]`` entries. The Type-C exponent of 1.7
failed ``test_type_c_slope_over_each_decade``. The flipped gate source failed
``test_shift_between_sweep_points_recovered_at_125_c`` on pfet_01v8_hvt and
``test_aged_netlist_gate_offsets_equal_the_report_sums`` (X1 of a21oi_2 at
−27.27 mV against +27.27 mV), and the clean copies passed both commands.

The committed libraries, unchanged since commit 1d373e7, were probed again for
this review, outside the repository, with the probe decks of section 11 and a new
seed (1017131213, five slews by five loads a timing group, every side state of
each sense, 2,500 values over the 25 timing groups of the seven cells, ebufn_4's
disable group left out). OpenSTA's net capacitance was the set load plus the
written pin capacitance at every point. None was over the bound. The worst was
0.388 of it, nand2_1 B to Y rise_transition at 1379.3 ps and 116.97 fF (1286.30 ps
in OpenSTA against 1261.79 ps), and the worst of ebufn_4 was 0.326 (TE_B to Z
three_state_enable rise_transition at 87.9 ps and 4.873 fF, 48.05 ps against
47.28 ps).

One fresh reviewer read commit c48b62e against the plan, the specification and
the issue, in a clone with at most two ngspice processes at once, and ran each
case marked as run below. The reviewer found no serious fault. The findings, with
what was done about each, are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Run: an ``ngspice`` that exits 1 made ``age`` name a run folder inside the
       staging folder, which it had already removed.
     - minor
     - A failed stress analysis keeps the staging folder and names it, as an
       install that fails does, so the named run folder exists.
     - ``test_failed_ngspice_run_keeps_the_folder_it_names``.
   * - R2
     - Read: at commit c48b62e the README had no ageing section, and this table
       had no rows for findings 23, 24 and 27 to 31.
     - minor
     - README section 7 and the table above were written with the step.
     - The README, section 7.
   * - R3
     - Run: under ``--signal-probability`` a device that every vector stresses got
       a duty of 0.9999999999999999 at 17 of the probabilities 0.01 to 0.99, so its
       survival was 0.9999918 and not exactly 1.
     - minor
     - Such a device gets the duty 1 exactly, and the others the sum of the
       weights of their stressing vectors.
     - ``test_device_stressed_in_every_vector_has_duty_exactly_1``.
   * - R4
     - Run: ``source = "Section"`` was taken as a document source, and a missing
       table is refused without a line.
     - minor
     - A document source must give a title, a comma and a section
       (``Title, Section IV-A``). A missing table has no line to name, so its
       refusal names the file and the table.
     - ``test_bad_parameter_is_refused_at_its_line`` and
       ``test_missing_table_is_refused``.
   * - R5
     - What held, as run: the four terms against the reviewer's own calculation,
       the units of Eox, toxe of 4.23 nm in every bin of pfet_01v8_hvt and
       11.75 nm for pfet_g5v0d10v5, Type C at d·t without recovery, a survival of
       0.66558 at duty 0.5, exact values at duty 0 and 1, 16 loader cases, 13
       refusals of ``age``, a full ``age`` run of the seven cells (54 pMOS), ``vth
       --model`` (24.1961 mV back within 0.00004 mV), and both planted faults
       caught on copies whose clean twins passed. The stress criterion, the duty
       rules and the move of the output-folder code were read and not run.
     - none
     - None needed.
     - ``tests/test_aging_model.py``, ``tests/test_aging_stress.py`` and
       ``tests/test_age.py``.
