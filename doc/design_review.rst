Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working concrete cases by hand. Each finding
below is kept with its severity, the fix, and the test or run that covers it.
A second set of cases, found later by reading the plan, follows the first.
"Open" means the run that would cover the case is not built yet; it is then
listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 31 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A replica cell with ``q`` tied to ground reads faster than a data
       cell, so data bitlines hold about 125 mV when ``rbl`` trips.
     - serious
     - ``replica_cell`` is a full 6T cell with ``qb`` tied to the array
       supply, and ``rbl`` carries 24 cells against 16 (1.5 times the cells,
       about 1.4 times the capacitance).
     - ``read`` (``bitline_mv`` beside ``replica_mv``), ``trip``
   * - 2
     - The fixed sense-enable path is longer than the span it times, so
       code 0 always resolves and a broken replica is not caught.
     - serious
     - The delay line starts from the buffered clock, in parallel with the
       flops, start chain and decoder. Its code-0 delay (0.45 ns at ff_hot)
       lies before the wordline at every corner.
     - ``delay`` (delay against code), ``read`` and ``trip`` print
       ``cal_code``
   * - 3
     - StrongARM kickback on a floating ``rbl`` against a stiff ``vref``
       trips the replica with no discharge.
     - serious
     - The replica amplifier compares ``rbl`` with ``rblb``, a dummy bitline
       of matched capacitance precharged to ``vref``. A search that ends at
       code 0 raises ``cal_fail``.
     - ``trip`` (``trip_mv``), FSM testbench case for a search ending at 0
   * - 4
     - Benches that rely on power-up state time nothing or draw current
       through mid-supply cells.
     - serious
     - Every macro bench writes what it later reads, and fails when a probed
       storage node or latch output is more than 10% of the supply from a
       rail at the start of its measured cycle.
     - ``function``, ``read``, ``write``, ``leakage`` (rail checks in their
       measurement scripts, with known-answer tests)
   * - 5
     - Reading each word right after writing it hides misdirected writes, and
       the pass boundary gives a read with no output edge.
     - serious
     - Writes and reads alternate with reads one word behind, the inverse
       pass runs downward, and every measured read changes all 16 outputs.
     - ``tests/test_function_sequence.py``
   * - 6
     - Read SNM sized at typical only collapses at ``sf`` and 105 C.
     - serious
     - Cell ratio 2.4 with a 0.50/0.18 access device and a long pull-up.
     - ``snm`` rows ``read_snm`` and ``read_snm_mismatch``
   * - 7
     - A 6-sigma uniform search finds no failure point near 1e-41.
     - serious
     - The estimator searches shells up to 20 sigma and bisects to the
       boundary; no failure within 20 sigma fails the run.
     - ``tests/test_estimator.py`` (linear case near 12 sigma)
   * - 8
     - The write wordline follows the code-15 delay, too short for a slow
       flip at fs_cold.
     - moderate
     - Writes use their own delay line at code 15 and release the bitlines
       after a recovery gap; ``window_ns`` is printed beside ``flip_ns``.
     - ``write``
   * - 9
     - Calibrating at one supply and temperature extreme and reading at the
       other loses about 22% of the differential.
     - moderate
     - Open: see case 1 of the second set.
     - not yet run
   * - 10
     - CI time of the whole-macro benches.
     - moderate
     - ``function`` has ``minutes = 60``; the calibration decks use a
       replica-only array; CI prints its own run time.
     - CI log
   * - 11
     - Precharge on ``vdd`` hides access-device leakage, and a minimum
       pull-up leaks too much at ff_hot.
     - moderate
     - Precharge on ``vdd_array``; pull-up 0.30 um long.
     - ``leakage`` (stretch)

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A code found at 1.62 V and -40 C is used at 1.98 V and 105 C without
       a new reset. If the delay line speeds up more than the wordline and
       bitline path, sense-enable fires early and the differential falls
       below the limit, while every bench calibrates where it measures.
     - serious
     - Open; the case holds. At the ss process the code found at 1.62 V and
       -40 C is 5 and at 1.98 V and 105 C is 9; code 5 used at 1.98 V and
       105 C gives -0.4 mV of bitline differential, a failed read. The fix
       planned is to start the read delay line from the wordline start and
       then carry each extreme's code to the others at every process corner
       through the ``code`` pins, adding code margin where needed
       (``doc/design_notes.rst``, sense timing that does not track).
     - ``trip`` and ``read`` benches at ss with ``--at`` (schematic,
       2026-12-25); row ``tracking`` of ``signoff/pending``
   * - 2
     - Reset released with ``code_sel`` high runs every trial at the pin
       code, so the search ends at 0 and fails on a good macro.
     - serious
     - While calibration runs ``code_eff`` always comes from the search;
       ``code_sel`` acts only after ``cal_done``, and a failed calibration
       leaves code 15 in use.
     - ``tests/cases/cal_fsm_tb.sv`` (reset with ``code_sel`` = 1 and
       code 12; failed calibration then ``code_sel`` = 0)
