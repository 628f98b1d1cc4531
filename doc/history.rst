..  ============================================================================
..  history.rst: measured figures of earlier commits
..  ============================================================================

======================================
ilex-ager history of measured figures
======================================

This document keeps the measured figures of earlier commits that no longer
describe the committed libraries, each with the run that made it. The figures of
the committed libraries are given in the README, section 6. Git holds every
earlier version of the README, the libraries and the decks, and with them the
figures that are not kept here.

1. Libraries before the seven-cell set
======================================

The first libraries held clkinv_8 and a21oi_2, and the next ones the six cells
without ebufn_4. Their sign-off figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - Kit median error of delays and slews, tt_1v80_25C, plain netlists,
       clkinv_8 and a21oi_2
     - 9.41 % (limit 25 %)
     - ``.ci/run`` on commit 10d9a30 under ``taskset -c 0,1``, sign-off figure
       ``kit_median_error_tt_1v80_25C_plain_pct``
   * - Worst delay or slew error against sign-off's ngspice runs, clkinv_8 and
       a21oi_2
     - 0.34 of the bound (clkinv_8 A to Y rise between grid points, 42.93 ps
       against 43.68 ps)
     - The same run, report of the arcs check
   * - Kit median error and arcs check in CI, six cells
     - 10.87 %, 200 of 200 arcs items passed
     - ``.ci/run`` in a fresh clone of commit 9963fe8 under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME

2. Seven-cell libraries before the three-state load rule
========================================================

The libraries made on commit 3f5854a stayed committed up to commit 322d6b0.
Their ebufn_4 tables placed the kit's load index of Z itself as the external
load, so the capacitance of Z was counted twice once OpenSTA added it to the net.
The figures of these libraries are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - Second simulations of ebufn_4 in CI, and sign-off
     - 27 of 27 lines pass, kit median 10.77 %, 218 of 218 arcs items passed
     - ``.ci/run`` in a fresh clone of commit 3f5854a under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME
   * - Own load check of the ebufn_4 Z tables, OpenSTA against ngspice at the
       drawn load
     - 14 of 164 points pass, worst 16.7 of the bound (A to Z rise_transition at
       10 ps and 2.824 fF external, 67.61 ps against 34.29 ps). The 80 points
       whose index is not above the Z capacitance fail as such.
     - ``python -m ilex_ager.checks.load`` on a copy of the project at commit
       322d6b0 with the netlists of that run
   * - The same check, A to Z cell_rise at 20 ps and 0.5 fF drawn
     - 94.88 ps in OpenSTA against 65.88 ps from ngspice
     - The same check on the library of commit 322d6b0, held as a case in
       ``tests/test_load_check.py``
   * - ebufn_4 A to Z cell_rise at 10 ps and 5.7039 fF placed as the external
       load
     - 86.85 ps
     - The table of the ebufn_4 library of commit 322d6b0 at its first point

The kit median of ebufn_4 alone per arc class on these libraries is given in the
table below, from ``python -m ilex_ager.report.histograms`` with ``--cell
sky130_fd_sc_hd__ebufn_4`` on the reference CSV of ``signoff run
signoff/ilex.toml`` on the libraries of commit 322d6b0.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Arc class
     - Median error
     - Points
   * - cell_rise
     - 10.49 %
     - 210
   * - cell_fall
     - 5.77 %
     - 210
   * - rise_transition
     - 14.01 %
     - 210
   * - fall_transition
     - 9.82 %
     - 210
   * - all four
     - 9.92 %
     - 840

3. Decks with one pulse a point
===============================

Up to commit aa8d94a every table point was one pulse with a 5 ps step. From
commit 926fc7d each edge is run from its DC state with a step tied to the output
edge. The bench's figures of the two methods on the committed grids of that time
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - ngspice CPU time per table point, one pulse a point with a 5 ps step
       (commit aa8d94a)
     - 0.195 CPU-s (962 points in 4 arc decks, 187.2 CPU-s, model loads
       included)
     - ``bench/char_cpu.sh aa8d94a 926fc7d 8`` on commit 25fd11b
   * - ngspice CPU time per table point, each edge from DC with the step tied to
       the edge (commit 926fc7d)
     - 0.275 CPU-s (264.3 CPU-s), 1.41 times the above
     - The same run

The CPU time per point that ``char`` prints rises with the load on the machine.
The two runs of the bench were made one after the other for that reason, and
only the bench's ratio compares the two methods.

4. Earlier CI runs and run times
================================

The CI and run-time figures of earlier commits are given in the table below,
oldest first.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - CI wall time on 8 cores
     - 327 s
     - ``.ci/run`` on commit 73f82d3
   * - ngspice CPU time per table point as ``char`` prints it, CI sample
     - 0.158 CPU-s (151.6 CPU-s)
     - ``.ci/run`` on commit 10d9a30 under ``taskset -c 0,1``
   * - CI wall time on 2 cores
     - 351 s
     - ``.ci/run`` on commit c3b2fed under ``taskset -c 0,1``
   * - CI wall time on 2 cores, CI sample of clkinv_8, a21oi_2 and o2bb2ai_1
     - 1,168 s (limit 3,600 s)
     - ``.ci/run`` in a fresh clone of commit 9963fe8 under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME
   * - Test suite wall time on 2 cores
     - 685 s for 351 tests
     - The same run as the row above
   * - Characterisation of the CI sample on 2 cores
     - 372 s wall, 682.8 CPU-s of ngspice, 2,399 table points (0.270 CPU-s a
       point with model loads)
     - The same run as the row above
   * - CI wall time on 2 cores, CI sample of clkinv_8, ebufn_4 and o2bb2ai_1
       (16 side states)
     - 1,221 s (limit 3,600 s)
     - ``.ci/run`` in a fresh clone of commit 3f5854a under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME
   * - Test suite wall time on 2 cores
     - 763 s for 669 tests
     - The same run as the row above
   * - Characterisation of the CI sample on 2 cores
     - 312 s wall, 559.4 CPU-s of ngspice, 1,946 table points (0.265 CPU-s a
       point with model loads)
     - The same run as the row above
   * - ``make libraries``, seven cells, on six workers
     - 395 s wall, 1,913.4 CPU-s of ngspice. Only the file of ebufn_4 changed.
     - ``make libraries JOBS=6`` on the code of commit 1d373e7
   * - CI wall time on 2 cores, CI sample of clkinv_8, ebufn_4 and o2bb2ai_1
     - 1,418 s (limit 3,600 s)
     - ``.ci/run`` in a fresh clone of commit a5242ac under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME
   * - Test suite wall time on 2 cores
     - 903 s for 820 tests
     - The same run as the row above
   * - Characterisation of the CI sample on 2 cores
     - 303 s wall, 531.9 CPU-s of ngspice, 1,966 table points (0.253 CPU-s a
       point with model loads)
     - The same run as the row above
   * - CI wall time on 2 cores, CI sample of clkinv_8, ebufn_4 and o2bb2ai_1
     - 1,532 s (limit 3,600 s)
     - ``.ci/run`` in a fresh clone of commit 6bfd46d under ``taskset -c 0,1``,
       with ``CI=true`` and an empty HOME
   * - Test suite wall time on 2 cores
     - 978 s for 921 tests
     - The same run as the row above
   * - Characterisation of the CI sample on 2 cores
     - 343 s wall, 592.9 CPU-s of ngspice, 1,966 table points (0.279 CPU-s a
       point with model loads)
     - The same run as the row above

5. Threshold figures of earlier commits
=======================================

The figures of ``vth`` from CI runs and from runs of the code of earlier commits
are given in the table below. The bound of a recovered-shift difference is 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - Value
     - Run
   * - Largest recovered-shift difference, four devices at 125 °C, shifts of 10,
       30 and 50 mV
     - Below 0.005 µV (printed as +0.00000 mV on every device)
     - ``.ci/run`` on commit c3b2fed under ``taskset -c 0,1``
   * - Largest recovered-shift difference, shifts between sweep points (0.4 to
       4999.9 mV)
     - 0.30 µV (999.5 mV on pfet_01v8 at 25 °C)
     - The runs in row 2 of section 7 of the design review, on the code of
       commit c3b2fed
   * - Four devices at 125 °C, whole commands one after another
     - 16.3 CPU-s (budget 1 CPU-min)
     - ``/usr/bin/time`` on commit c3b2fed, one core
   * - Largest recovered-shift difference, four devices at 125 °C, default
       shifts of 10, 12.3456, 30 and 50 mV
     - 0.18 µV (printed as −0.00018 mV, pfet_01v8 at the 12.3456 mV shift)
     - ``.ci/run`` in a fresh clone of commit 9963fe8 under ``taskset -c 0,1``
   * - Largest recovered-shift difference, five devices at 125 °C (the four
       pMOS and nfet_01v8), shifts of 10, 12.3456, 30 and 50 mV
     - 0.18 µV (pfet_01v8 at the 12.3456 mV shift, nfet_01v8 0.06 µV)
     - ``.ci/run`` in a fresh clone of commit 3f5854a under ``taskset -c 0,1``

The fresh Vth at 125 °C, W = 1 µm and minimum L in the CI run on commit c3b2fed
is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Device
     - Vth
   * - pfet_01v8
     - −1.118605 V
   * - pfet_01v8_lvt
     - −0.748778 V
   * - pfet_01v8_hvt
     - −1.270501 V
   * - pfet_g5v0d10v5
     - −1.407836 V
