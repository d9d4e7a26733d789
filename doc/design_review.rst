Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working concrete cases by hand. Each finding
below is kept with its severity, the fix, and the test or run that covers it.
A second set of cases, found later by reading the plan, follows the first,
and a third set, on the sense timing after the first cut, closes the page.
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
       supply, and ``rbl`` and ``rblb`` carry 48 cells against 16 (the first
       cut's 24 gave the data bitlines only about 160 mV, see case 22).
     - ``read`` (``bitline_mv`` beside ``replica_mv``), ``trip``
   * - 2
     - The fixed sense-enable path is longer than the span it times, so
       code 0 always resolves and a broken replica is not caught.
     - serious
     - The first cut started the delay line from the buffered clock, in
       parallel with the flops, start chain and decoder. That made the pulse
       a difference of two long delays, and case 12 replaced it.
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
     - Pull-down 1.0/0.15, access and pull-up both 0.42/0.80, so the cell
       holds its read SNM at sf_hot and 1.62 V while the write still wins at
       fs_cold.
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
     - Precharge on ``vdd_array``; pull-up 0.42/0.80, as long as the access
       device.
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
     - The read delay line now starts from the wordline start, so the code
       sets only the wordline-to-sense interval. Every code found at a
       supply and temperature extreme, carried to the other three at every
       process corner, keeps 306.4 mV or more of bitline differential, so
       no margin code is added.
     - ``make tracking`` (all 60 carries, ``doc/design_notes.rst``); row
       ``tracking``, the lowest carry at tt and sf_hot
   * - 2
     - Reset released with ``code_sel`` high runs every trial at the pin
       code, so the search ends at 0 and fails on a good macro.
     - serious
     - While calibration runs ``code_eff`` always comes from the search;
       ``code_sel`` acts only after ``cal_done``, and a failed calibration
       leaves code 15 in use.
     - ``tests/cases/cal_fsm_tb.sv`` (reset with ``code_sel`` = 1 and
       code 12; failed calibration then ``code_sel`` = 0)

Sense timing after the first cut
--------------------------------

The first cut started the read delay line from the buffered clock. Its runs
showed the wordline pulse to be the small difference of two long delays, so
the sense timing was planned again and reviewed in two rounds, each by a
reviewer with only the requirements and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - With the line started from a dummy wordline, the pulse at the cells
       is the line plus the wordline's fall path, so code 0 resolves.
     - serious
     - The line starts from the access start that raises ``wlen``, and its
       active-low output ends ``wlen`` through one pfet of the same NAND, so
       the pulse is the line's delay plus a rise-fall residue of 10 to
       35 ps at tt.
     - row ``code0_unresolved``; ``delay`` prints the far-cell pulse at
       codes 0 and 15
   * - 13
     - The estimator's 20-sigma reach ends before the failure point.
     - serious
     - The shell search runs out to the shift that brings the access
       device's threshold to the supply; weights are carried as logarithms
       and ``design_point_sigma`` is printed beside the probability.
     - ``tests/test_estimator.py`` (linear case at 30 sigma); ``yield``
   * - 14
     - Slow and hot may be slower than slow and cold for the bitline.
     - serious
     - The ss 1.62 V 105 C crossing is run for ``access`` and ``bitline``.
     - crossing runs in ``doc/design_notes.rst``
   * - 15
     - The hold-off budget leaves out the wordline's fall.
     - moderate
     - ``sae`` rises only after the far wordline is below a tenth of the
       supply.
     - rows ``sense_holdoff`` and ``sense_holdoff_mismatch``; ``read`` and
       ``trip`` print ``wl_off_to_sae_ns``
   * - 16
     - Switched stacks give code steps that grow as 1/n.
     - moderate
     - The code switches loads on the starved node; steps are stated
       against the nominal pulse.
     - ``delay`` (``step_max_pct``, ``monotonic``)
   * - 17
     - The supply budget leaves out the wordline's charge.
     - moderate
     - Budget re-split; the measured current is broken down by block.
     - ``supply`` bench, README
   * - 18
     - The replica "drop" at ``sae`` was mostly the amplifiers' common-mode
       kick.
     - moderate
     - The replica figure is ``rblb`` less ``rbl`` at ``sae``; the kick is
       printed beside it.
     - ``read`` and ``trip`` (``replica_mv``, ``kick_mv``)
   * - 19
     - One shifted mean misses a second failure region at the same
       distance.
     - moderate
     - The sampler draws from an equal mixture about every design point
       within half a sigma of the nearest.
     - ``tests/test_estimator.py`` (two regions at equal distance)
   * - 20
     - A static gate's trip depth drifts with temperature, so the line does
       not track the cell.
     - serious
     - The starved node is sensed by a balanced inverter near half the
       supply; the supply term is covered from the tracking sweep.
     - tracking sweep (``make tracking``) and row ``tracking``
   * - 21
     - A load behind a series switch hardly moves the delay.
     - serious
     - Loads are MOS varactors whose channel the code turns on.
     - ``delay``
   * - 22
     - The range and step rules leave almost no slack.
     - moderate
     - Code 0 at 0.7 of the need or less, decoder rise and fall matched,
       the need lengthened with 32 load cells on both ``rbl`` and ``rblb``.
     - ``delay`` at the corners and crossings; row ``code0_unresolved``
   * - 23
     - Calibration copies the replica's mismatch and offset into every read.
     - moderate
     - The replica amplifier (``replica_amp``) has three times the data
       amplifier's pair and latch areas; ``rbl`` and ``rblb`` are loaded
       alike.
     - row ``bitline_mismatch``
   * - 24
     - Calibration can hide planted faults.
     - moderate, partly wrong
     - The calibrated code must lie within 1 to 13.
     - rows ``cal_code_window`` and ``cal_code_window_mismatch``
   * - 25
     - ``code_sel`` at reset.
     - moderate, already fixed
     - The search owns the code until ``cal_done``.
     - ``tests/cases/cal_fsm_tb.sv``
   * - 26
     - The write pulse is still a difference of two long delays.
     - moderate
     - The write line starts from the same access start and ends ``wlen``
       through the same NAND.
     - ``write`` prints ``window_ns``; the ff 1.98 V -40 C crossing
   * - 27
     - Supply budget terms under-counted.
     - moderate
     - Budget re-split; measured block by block.
     - ``supply`` bench, README

The built macro after the core was drawn
----------------------------------------

The macro as built, with the bitcell, replica cell, array, column and data
amplifier drawn and extracted, was read again with its CI run. Two of the
findings of that round are closed here, and the others (28 to 31, interface
timing and the state machine's reset) are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With the data amplifier drawn and extracted, the macro drew 380.3 uA
       at tt against the 350 uA limit.
     - serious
     - The amplifier's output stage is drawn in rows of its own on short
       local tracks and its buffers, tail and latch pull-ups are narrower
       (99.2 uA for the sixteen, from 119.3); the timing block's clock
       buffer, write start, sense pulse chain and drivers are cut and the
       write window shortened. The ``function`` bench draws 349.5 uA at tt
       on the drawn amplifier, and the schematic stand-in row is gone.
     - row ``supply_current`` (``function`` at tt, extracted); ``make
       supply`` for the breakdown by block; ``supply_margin`` in
       ``signoff/pending`` for the 315 uA not reached
   * - 33
     - The replica amplifier kept the integration capacitors and NAND latch
       that the data amplifier had lost, so calibration timed another stage.
     - moderate
     - The replica is the data amplifier's schematic with every width
       doubled and every length kept. Its latch decides 3 to 7 ps after the
       data schematic's at the same differential, and the drawn data
       amplifier's wiring, which the replica does not copy, is written
       beside its devices.
     - ``benches/replica_decision.sp`` at every corner and 20, 50 and
       150 mV; ``trip`` and ``read`` at every corner; rows
       ``cal_code_window`` and ``code0_unresolved``
   * - 34
     - A stored 1 in row 0 of column 15 made calibration fail at ss 1.98 V
       -40 C.
     - serious
     - Grounded shield beside ``rbl``; bench arrays carry the drawn wiring;
       shorter code 0.
     - rows ``cal_stored_one``, ``code0_margin``,
       ``code0_unresolved_cold_mismatch``, ``replica_shield``
   * - 35
     - The supply current was called met without the state machine's clock,
       about 102 uA at tt.
     - serious
     - The tables count it: missed, about 447 uA. The clock gate is not
       built.
     - ``fsm_clock_power`` in ``signoff/pending``; test
       ``test_supply_row_counts_the_fsm``
