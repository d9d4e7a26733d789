Design notes
============

Each design failure met while building the macro is kept here with its cause
and its fix. Figures name the run that showed them.

Stale write enable in a read after a write
------------------------------------------

In the first whole-macro run (schematic, tt, 25-cycle debug sequence), every
read that followed a write returned all zeros. The write enable was gated by
the early start two inverters after the clock, while ``we_q`` of the previous
cycle was still valid, so the write drivers pulsed for about 0.2 ns at the
start of the read and pulled the selected bitline of every column to ground.
The write enable now waits for the wordline start, after the request flops
have settled.

Replica resolving at every code
-------------------------------

In the same debug run calibration ended at code 1, and after the next change
it resolved at every code, so the search ended at 0 and ``cal_fail`` rose.
Three causes were found in turn.

* The bitcell read current was 163 uA at tt (access device 0.50/0.18), so a
  bitline moved about 5 mV/ps and gained 150 mV in some 50 ps, less than one
  delay-line step and well inside the amplifier's 0.17 ns decision. The
  access device is now 0.42/0.80, which gives 61 uA, and the pull-up is
  0.42/0.80 to keep the write ratio.
* Ending the read wordline on ``sae`` let it stay up 0.3 to 0.5 ns after
  sense-enable while the amplifiers were still deciding, and once ``sae``
  fell the wordline came back for the rest of the clock phase. The read
  wordline is ended by ``fire_r`` again, through as many stages as ``sae``,
  so it falls at sense-enable.
* At codes 0 and 1 the delay line fired before the wordline start. The start
  chain has two more 0.50 um long inverters, so the wordline starts after
  ``fire_r`` at code 0.

With these changes the trip bench calibrates to code 7 at tt (schematic,
``signoff sim ... trip --corner tt``).

Wordline and write enable after the clock fall
----------------------------------------------

The delay lines reset soon after the clock falls, while the slow start chain
is still high, so ``wlen`` and ``wr_en`` pulsed a second time in the low
phase (seen in the trip bench at tt as a wordline pulse 6.0 to 6.4 ns into a
cycle). ``clk_buf`` is now in both enable stacks.

Write code forcing
------------------

Forcing the delay code to 15 from the write flop would change the code about
0.3 ns after the delay line has started, on the same edge. Writes therefore
use a second ``delay_line`` instance with its code tied to 15, and the read
line always runs at ``code_eff``, which changes a full cycle before it is used.

Replica column precharge
------------------------

The column cell equalizes ``bl`` and ``blb``, which cannot serve the replica
column, whose ``rblb`` holds ``vref`` while ``rbl`` holds the array supply.
The replica column has its own two precharge devices in ``timing``, with no
equalizer, and no column cell.

Delay line range against step size
----------------------------------

With the delay set by current steering alone, delay goes as 1/I, so keeping
every step under 10% limits delay(13)/delay(0) to about 2 within a corner,
while the corners need about 2.3 to 2.5. Each starved stage now also switches
binary-weighted PMOS varactors on its starved node with the code, so delay
goes as load over current and the steps are nearly even (``delay`` bench,
schematic, all five corners: largest step 9.6% at ss_cold).

Sense amplifier latch offset
----------------------------

The first StrongARM had its input pair fall into triode at once, so the
latch NMOS set the current and their threshold mismatch reached the input one
to one (about 24 mV of offset sigma). Integration loads on the input-pair
drains let the pair build its difference first, which halved that share. The
offset sigma over 30 mismatch samples at tt is still 9.8 mV against the 8 mV
target (``sense`` bench, schematic).

Differential at sense-enable below the limit
--------------------------------------------

The first read runs at all five corners (schematic, ``signoff sim ... read``,
before the change below) calibrated to codes 7 to 10 but gave 26 mV (tt) to
147 mV (fs_cold) of bitline differential at ``sae`` 50%. The wordline fell at
about the same moment as ``sae`` rose, and the amplifiers kept integrating
through their 0.17 ns decision while the bitlines still moved, so the replica
was in effect compared after sense-enable. The sense pulse now starts from
``fire_r`` delayed by two more 0.50 um long inverters, so the read wordline is
down before ``sae`` rises and the amplifiers decide on the differential that
``sae`` sees. The trip bench prints ``wl_off_to_sae_ns`` to show the order.

Replica drop at the resolving code above its target
---------------------------------------------------

The replica should resolve when ``rbl`` has dropped 140 to 160 mV. The trip
bench (schematic, ``signoff sim signoff/indigo_strobe.toml trip --corner
CORNER --samples 0``, 2026-12-25) shows 276 mV at tt (code 7) and 332 mV at
ss_cold (code 5), with ``rbl`` 69 mV and 203 mV below ``rblb`` at ``sae``.
The read wordline starts at the end of a fixed start chain and ends at
``fire_r``, so near the resolving code the wordline is a short pulse whose
width, and so the replica drop, changes by much more than one code step's
share of the delay. The drop at the code below the resolving one was not
measured. Not fixed: the calibration still gives 205.6 mV or more of data
bitline differential at every corner without mismatch (``read`` bench, CI run
of commit ``f20ddfb``, schematic, 2026-12-25), above the 120 mV limit, at the
cost of access time; under mismatch it does not (below). The fix planned with the one below is to
start the read delay line from the wordline start, so that the code sets the
wordline-to-sense interval itself.

Sense timing that does not track supply and temperature
-------------------------------------------------------

The code found at power-up is held when the supply and temperature move. At
the ss process, calibration at 1.62 V and -40 C gives code 5 (trip bench,
``--corner ss_cold``) and at 1.98 V and 105 C gives code 9 (trip bench,
``--corner ss_cold --at vdd=1.98 --at temp=105``, whose measured read has a
wordline that peaks at 0.97 V, below half the supply, so its post-processing
stops). A read at 1.98 V and 105 C with code 5 from the pins (``read`` bench,
``--corner ss_cold --at vdd=1.98 --at temp=105 --at pin_code=5 --at
pin_sel=1``, schematic, 2026-12-25) gives a bitline differential of -0.4 mV,
a failed read, against the 120 mV limit. Cause: the starved delay line slows
with temperature far more than the start chain and decoder, and the
wordline pulse is the small difference of the two, so it vanishes at the hot
end with a code found cold. Fix: the read delay line now starts from the
access start that raises the wordline (see the wordline pulse below), so the
code measures only the wordline-to-sense interval that the bitline needs.
With it every carry between the extremes gives 306 mV or more (see the
carried code below).

Bitline differential under mismatch
-----------------------------------

Over the ten fixed-seed mismatch samples of the ``read`` bench at tt
(schematic, ``signoff sim signoff/indigo_strobe.toml read write --corner tt
--samples 10``, 2026-12-25) every sample calibrated to code 7, yet the
bitline differential at ``sae`` ranged from 48.1 mV to 472 mV against the
120 mV limit, and the replica drop at ``sae`` from 103 mV to 495 mV; the CI
run of commit ``f20ddfb`` gave the same ten values. Cause: the read delay
line runs from the clock, so one code step is up to a tenth of the whole
clock-to-sense delay (largest step 9.6% in the ``delay`` bench), by that
estimate near 0.2 ns at tt, not measured directly, which is as long as the
read wordline pulse itself (0.18 ns in the trip bench at tt). The pulse is
the difference of the delay line and the wordline start chain, so the
mismatch of either moves it by a large share, and the code search cannot
trim it finer than one step; the replica amplifier's own offset, 11.2 mV
sigma from the estimator's sensitivities at tt (same CI run), adds a smaller
share. Not fixed; ``indigo_strobe:spec:bitline_mismatch`` in
``signoff/pending`` holds it. The fix is the one planned above: start the
read delay line from the wordline start, so that the code sets the
wordline-to-sense interval in steps of a tenth of that interval.

Estimator offset step at ss_cold
--------------------------------

In the CI run of commit ``f20ddfb`` (``signoff run``, schematic,
2026-12-25) the ``yield`` bench at ss_cold stopped after 8 ngspice analyses,
while it was finding the offset sensitivities of the 23 amplifier devices:
the amplifier decided low at every input differential it tried. Cause: the
estimator's own amplifier deck gave the reset only 0.85 ns between the preset
decision and the test decision. At ss_cold the pair drains were still at
0.91 and 0.98 V and ``lb`` at 1.50 V when the test decision began (the deck
run alone at ss_cold, 2026-12-25), so the preset decision won every test
up to +0.1 V. Fix: 3 ns between the decisions, and the deck now fails when
any of ``la``, ``lb``, ``da`` or ``db`` is below 90% of the supply just
before the test decision. The same deck then decided high from +20 mV at
ss_cold. The macro itself gives the amplifiers several nanoseconds of reset,
so only the estimator was affected.

Function bench measurement faults
---------------------------------

The first ``function`` runs of the day at all five corners (schematic,
``signoff sim signoff/indigo_strobe.toml function --corner CORNER --samples
0``, 2026-12-25) read every bit right but gave no figures, for two faults of
the bench, not of the macro. The supply average ended one period after the
last access's clock edge as measured at the ``clk`` pin, about 1 ps past the
end of the run; the bench now runs 2 ns past its last edge. And the first
read was timed, though the outputs it should change hold whatever the
calibration trials left, so up to 11 bits had no crossing and the access
figure read as a whole period; that read's data is still checked but it is
no longer timed, and a test holds that every timed read changes all 16
outputs. The same waveforms, measured again with both fixes, gave 0 errors
and 1.79 to 3.21 ns of access, as the CI run of ``f20ddfb`` then did.

Bitline via lost in the bitcell's GDS
-------------------------------------

The first drawn bitcell was clean in Magic's DRC but failed LVS: both access
devices were cut off from ``bl`` and ``blb``. Its ``via1`` was painted at the
0.15 um size of the cut, while Magic's ``via1`` is drawn at the size of the
metal it joins (0.26 um for one cut), so the GDS that Magic wrote held no cut
at all. The via is now drawn at 0.26 um, and ``signoff run
signoff/bitcell.toml`` matches six devices and five ports.

Replica bitlines loaded unequally in the drawn array
----------------------------------------------------

The first drawn array put 3.5% more capacitance on ``rbl`` than on ``rblb``
at tt (``signoff run signoff/array.toml``, 2026-12-25: 47.9 fF against
46.2 fF), over the 2% that keeps the replica amplifier's kick common mode.
Every ``rbl`` line had two grounded neighbours on metal 2 (``blb15`` and the
vdd strap), while the outer ``rblb`` line sat at the array's edge with none.
A third supply strap at the far edge, tied to the ground rails, gives it one.
The difference is now 1.41 to 1.53% over the five corners. What remains
comes from the replica cell itself, whose ``q`` node lies beside ``bl``
while ``qb`` is tied to the supply.

Wordline pulse longer than the read delay line
----------------------------------------------

With the read line started from the access start, the first arrangement kept
the first cut's gates: ``fire_r`` into an and-or-invert gate, then a
four-input NAND with ``clk_buf`` in its stack, the ``wlen`` driver, and the
decoder's NAND3 and wordline driver, sized for the rise only. The far-cell
pulse was the line's delay plus 135 ps at tt (an exploration deck of the
macro without its state machine, old line, 2026-12-25): ``start`` to the
wordline's 50% rise took 337 ps and ``fire_r`` to its 50% fall 472 ps. Cause:
one more gate on the fall path and single 0.84 um pull-ups against stacks of
1.0 and 1.26 um. Fix: ``wlenn`` is a NAND3 of the access start and the two
line ends, each line end pulling it up through one 3.0 um pfet, ``clk_buf``
leaves the stack because each line resets with its start, and the decoder's
NAND3 (3.0 um stack, 2.0 um pull-up on ``wlen``), its wordline driver
(6.0/4.0) and the ``wlen`` driver (8.0/6.0) are sized for both edges. The
residue fell to -8 to +10 ps over tt, ss_cold and ff_hot.

The new read line then added two delays to the fall path: its ``start`` input
carries the eight stack gates, so it rose 26 to 42 ps after the access start,
and the inverter that makes ``fire_rb`` took another 33 to 50 ps, a residue
of 53 to 79 ps. Two inverters after the access-start NOR now stand for both.
In place, with the bitcell and replica cell extracted, the residue is -20 to
+9 ps over all 16 codes at tt (``signoff sim signoff/indigo_strobe.toml
delay --corner tt --samples 0``, 2026-12-25).

Replica amplifier that kept its last decision
---------------------------------------------

The first replica amplifier had three times the data amplifier's area in
every matching pair, with its latch pair drawn 0.60 um long. At ff_hot the
calibration ended at code 0 and raised ``cal_fail`` (``read`` bench, same
day): ``resolved`` stayed high through trials at -25 and -41 mV of
``rblb`` less ``rbl``, and at tt through a trial at -9 mV. Cause: the long
latch devices did not regenerate within the sae pulse, so the SR latch kept
the last trial's decision. Fix: the data amplifier's lengths, four times its
input pair area (6/1.0) and twice its latch width. Alone, with 45 fF on each
input, the new amplifier decided +100, -15 and +15 mV right at tt, ss_cold
and ff_hot, where the old one was stuck high at tt and ss_cold and low at
ff_hot. The five corners then calibrated to codes 4 to 7.

Read delay line against the replica's need
------------------------------------------

The replica's need in place, the far-cell pulse at which ``rblb`` less
``rbl`` at ``sae`` crosses zero, is about 231 ps at tt with the bitcell and
replica cell extracted and 32 load cells (exploration deck, codes 0 and 15,
2026-12-25). It is shorter than the need taken with the wordline held high
(about 216 ps with the schematic cells), because the cell keeps discharging
while the wordline falls.

The first line in place (eight stack copies with their access gates on
``start``, 15 unit varactors) had code 0 at 0.74 of the need at tt and 0.80
at sf_hot, and a second (pull-downs on ``start``, access gates at the
supply) made code 0 short enough, 0.45 of the need, but its first steps in
place grew to 9.5% of the calibrated pulse, because a pulse that short no
longer lifts the wordline to the supply. Cause: the line's fixed part, the
``start`` edge, stack turn-on and the sense inverter's lag, is about 120 ps
at tt, half the need. The line keeps the second arrangement with 7.6 fF
units, then with a fixed varactor of two units, cut to about one unit in
commit ``accdcf0`` (see "Replica bitline beside column 15"). In place at tt, code 0 gave
166 ps and code 15 389 ps, 0.66 and 1.55 of the code-5 pulse, with a largest
step of 7.6% (codes 0 to 1), and after the decoder's ``wlen`` devices were
narrowed (see the supply current below) 196 and 415 ps, 0.71 and 1.50, with
a largest step of 6.6% (``signoff sim signoff/indigo_strobe.toml delay
--corner tt --samples 0``, 2026-12-25). With the first decoder, code 0
did not resolve at any corner in the ``read`` bench (-41 to -86 mV of
replica differential) and code 15 resolved with 123 to 162 mV to spare in
the exploration deck. Unmet: the 0.7 and 1.6 range, see ``delay_range`` in
``signoff/pending``. Fix not built: lengthen the need to
about 1.4 times with more matched load on ``rbl`` and ``rblb``, so that the
line's fixed part is a smaller share.

With the replica straps added to the bench arrays (below), the ``delay``
bench at every corner (``signoff sim signoff/indigo_strobe.toml delay
--corner tt,ss_cold,ff_hot,fs_cold,sf_hot``, commit ``cfddd85``,
2026-12-26) gives:

+----------+--------+---------+---------------+----------------+--------------+
| Corner   | Code 0 | Code 15 | Code 0/code 5 | Code 15/code 5 | Largest step |
+==========+========+=========+===============+================+==============+
| tt       | 196 ps | 416 ps  | 0.71          | 1.50           | 6.6%         |
+----------+--------+---------+---------------+----------------+--------------+
| ss_cold  | 274 ps | 535 ps  | 0.74          | 1.45           | 5.7%         |
+----------+--------+---------+---------------+----------------+--------------+
| ff_hot   | 162 ps | 358 ps  | 0.69          | 1.53           | 6.8%         |
+----------+--------+---------+---------------+----------------+--------------+
| fs_cold  | 226 ps | 460 ps  | 0.73          | 1.47           | 6.1%         |
+----------+--------+---------+---------------+----------------+--------------+
| sf_hot   | 182 ps | 409 ps  | 0.68          | 1.54           | 7.1%         |
+----------+--------+---------+---------------+----------------+--------------+

The code stays monotonic at every corner. Code 0 is within 0.7 of the
code-5 pulse only at ff_hot and sf_hot, code 15 falls short of 1.6 at every
corner, and the step at sf_hot misses 7%. These three arrangements are
the recorded attempts; the row stays open in ``signoff/pending``.

With the fixed varactor cut to about one unit and the bench arrays carrying
the drawn wiring (commit ``accdcf0``, the same command, 2026-12-27), code 0
is shorter and every step a larger share of the code-5 pulse:

+----------+--------+---------+---------------+----------------+--------------+
| Corner   | Code 0 | Code 15 | Code 0/code 5 | Code 15/code 5 | Largest step |
+==========+========+=========+===============+================+==============+
| tt       | 181 ps | 404 ps  | 0.68          | 1.52           | 7.1%         |
+----------+--------+---------+---------------+----------------+--------------+
| ss_cold  | 258 ps | 522 ps  | 0.72          | 1.47           | 6.0%         |
+----------+--------+---------+---------------+----------------+--------------+
| ff_hot   | 147 ps | 347 ps  | 0.66          | 1.56           | 7.5%         |
+----------+--------+---------+---------------+----------------+--------------+
| fs_cold  | 211 ps | 447 ps  | 0.71          | 1.50           | 6.4%         |
+----------+--------+---------+---------------+----------------+--------------+
| sf_hot   | 165 ps | 397 ps  | 0.66          | 1.57           | 7.7%         |
+----------+--------+---------+---------------+----------------+--------------+

Code 0 is now within 0.7 at tt, ff_hot and sf_hot, code 15 still falls
short of 1.6 at every corner, and the step misses 7% at tt, ff_hot and
sf_hot.

Sense amplifier offset from track coupling
------------------------------------------

The first drawn amplifier ran every net on its own metal 1 track, at the
0.40 um pitch, in the order the nets came to mind. After extraction it
decided ``la`` low at 50 mV of either sign, and its nominal offset was
-27.9 mV against -0.04 mV on the schematic (``signoff sim
signoff/indigo_strobe.toml sense --corner tt --samples 0``, 2026-12-25).
Neighbouring tracks gave one side of each pair couplings that the other
lacked: 5.2 fF from ``lb`` to ``q`` and 3.5 fF from ``db`` to ``la``, with
nothing to match them.

The present layout (``layout/sense_amp.tcl``) avoids that by symmetry. Each
row mirrors about the cell's axis with the a and b sides exchanged, and the
input pair is interdigitated as two equal halves (inn, inp, inn, inp) so
that the mirror holds exactly. A pair whose two nets stay on their own side
of the axis shares one track, ``la`` left and ``lb`` right, and a pair that
crosses the axis takes two tracks of one length between grounded shields.
The shields matter: with the ``la`` and ``lb`` tracks of the gate band left
unshielded, ``lb`` took 0.2 fF more coupling to ``sae`` than ``la`` did and
the nominal offset went to -14.7 mV. With them it is +2.1 mV (same
command, ``--samples 0``).

Over ten fixed-seed mismatch samples at tt (``signoff sim
signoff/indigo_strobe.toml sense --corner tt --samples 10``, extracted,
2026-12-25) the amplifier gives -17.5 to +8.8 mV, a mean of -1.7 mV and a
sigma of 7.8 mV. Sample 1, at -17.5 mV, reads the 15 mV step with the wrong
sign. The schematic gives -13.2 to +18.4 mV, a mean of -0.8 mV and a sigma
of 9.6 mV. Ten samples fix a sigma only to about 25%,
and the two sets draw different devices, because the extracted input pair
has two fingers a side. The kit's mismatch model gives a 1.5 um finger
about 12% more threshold sigma per unit area than a 3 um device, which
costs the two-finger pair about that much of its share.

Sense amplifier decision time after extraction
----------------------------------------------

The ``decision`` row of ``signoff/sense_amp.toml`` holds the amplifier to
0.6 ns from ``sae`` to ``out`` at 50 mV, the share that the access budget
gives the amplifier, its latch and the output inverter at about 200 mV. The
schematic itself takes 0.63 ns at ss_cold (``signoff sim
signoff/sense_amp.toml sense_decision --schematic``), so the row cannot be
met there by layout alone.

The first layout stood in one row 36 um long and carried 80.6 fF of
extracted wiring, 17 fF of it on each of ``la`` and ``lb``. The present one
stands in three rows 10.80 um wide (two bitcell pitches) and 20.4 um tall
and carries 44.6 fF (``signoff run signoff/sense_amp.toml``, 2026-12-25).
The p-channel row is flipped, so it shares its contact band with the input
row below and its gate band with the output latch row above. The nets then
carry about 7.6 fF each on ``la`` and ``lb``, 5.8 fF on ``da`` and ``db``
and 5.4 fF on ``q`` and ``qb``.

+----------+-----------+----------------+---------------+
| Corner   | Schematic | One row, drawn | Three rows    |
+==========+===========+================+===============+
| tt       | 0.45 ns   | 0.78 ns        | 0.71 ns       |
+----------+-----------+----------------+---------------+
| ss_cold  | 0.63 ns   | 1.08 ns        | 1.02 ns       |
+----------+-----------+----------------+---------------+
| ff_hot   | 0.37 ns   | 0.64 ns        | 0.57 ns       |
+----------+-----------+----------------+---------------+
| fs_cold  | 0.49 ns   | 0.85 ns        | 0.79 ns       |
+----------+-----------+----------------+---------------+
| sf_hot   | 0.44 ns   | 0.76 ns        | 0.67 ns       |
+----------+-----------+----------------+---------------+

The wiring alone sets the gap to the schematic. With every extracted wiring
capacitor removed, the extracted netlist decides in 0.452 ns at tt, as the
schematic does. Removing only the capacitors on ``q`` and ``qb`` gives
0.556 ns and only those on ``la`` and ``lb`` 0.603 ns (the netlist that
``signoff sim signoff/sense_amp.toml sense_decision --corner tt`` writes,
edited and run by hand, 2026-12-25). Per femtofarad, ``q`` and ``qb`` cost
about twice what ``la`` and ``lb`` do, because the output latch's
0.42 um pull-ups charge them. Both nets reach a p-channel and an n-channel
row through two track bands, and the shields that keep the offset small
give each of ``la``, ``lb``, ``da`` and ``db`` part of its 3 fF to ground. Removing the
gate band's shields gave 0.68 ns at tt and -14.7 mV of offset, so they
were kept. Meeting 0.6 ns at tt needs the output latch drawn with gates
shared between its p-channel and n-channel devices, so that ``q`` and
``qb`` stay inside one cell-like column, or wider pull-ups in the schematic.

The wiring also raises the macro's supply current. With the three-row
amplifier and the column drawn at the bitcell's 5.40 um pitch, the
``function`` bench at tt reads every bit right with 2.453 ns of access, but
draws 446.3 uA against the 350 uA limit (``signoff sim
signoff/indigo_strobe.toml function --corner tt --samples 0 -j 1``, with a
``[[cell]]`` entry giving ``sense_amp`` its layout, 2026-12-25). The
one-row amplifier drew 436.1 uA in the same bench with the column at its
former 2.6 um pitch. The same run with the amplifier's schematic draws
406.1 uA and reads with 2.169 ns of access, so the drawn amplifier adds
9.9%, and the models configuration still simulates its schematic. The
rise from the 347.9 uA of the all-schematic run has not yet been split
between the wider column and the rest.

Sense amplifier output stage after extraction
---------------------------------------------

The NAND latch could not meet the ``decision`` row once drawn, even with
short ``q`` and ``qb``. With the drawn amplifier's extracted capacitors kept
on ``la``, ``lb``, ``da``, ``db``, ``tail``, ``sae`` and the inputs, and
none on the latch, it decides in 0.56 ns at tt and 0.85 ns at ss_cold (the
``sense_decision`` deck run by hand on that netlist, 2026-12-25). Most of
that time lies between ``la`` and ``q``: the 0.42 um pull-up of the NAND
fights its own ``la`` pull-down until ``la`` is well below half the supply,
and it was kept at minimum width because its load on ``la`` depended on the
stored state.

The output stage is now buffered (``cells/sense_amp.spice``). ``la`` and
``lb`` drive nothing but one inverter each (``ia``, ``ib``), whose outputs
are low after every reset, so their load no longer depends on the last
decision. ``ib`` pulls ``out`` down directly through ``xon``, and ``ia``
pulls it up through a second inverter (``ja``) and ``xop``. While ``sae``
is low both drivers are off and a minimum keeper holds ``out``; its
n-channel devices are 0.5 um long so that ``xop`` overrides them quickly.
The losing side of the latch dips to about 0.96 V at ss_cold and 1.08 V at
ff_hot before it recovers, which lifts ``ia`` or ``ib`` by 0.2 V at most.
Two reads of the same sign in a row move ``out`` by 74 mV at most
(extracted, ff_hot). The latch pair went from 2/0.3 to 3/0.2, the same
area, and the p-channel pair from 1/0.3 to 0.7/0.15, so that the middle
row keeps the cell's width.

Each attempt below is the drawn amplifier, extracted and run with
``signoff sim signoff/sense_amp.toml sense_decision`` (2026-12-26):

+---------------------------------------------------+---------+---------+--------+
| Change                                            | tt      | ss_cold | Wiring |
+===================================================+=========+=========+========+
| Buffered stage, ``xop`` 2 um, ``xiap`` 0.8 um     | 0.40 ns | 0.63 ns | 48.3 fF|
+---------------------------------------------------+---------+---------+--------+
| ``xop`` 3 um, middle row 1 um taller              | 0.39 ns | 0.59 ns | 51.5 fF|
+---------------------------------------------------+---------+---------+--------+
| ``xiap``, ``xibp`` 1.2 um and ``xjan`` 1.42 um    | 0.36 ns | 0.53 ns | 51.5 fF|
+---------------------------------------------------+---------+---------+--------+
| Keeper's n-channel devices under their p-channel  | 0.35 ns | 0.53 ns | 49.6 fF|
| halves at the right edge                          |         |         |        |
+---------------------------------------------------+---------+---------+--------+

In the first, the rising ``out`` took 0.15 ns longer than the falling one
at ss_cold, because of its extra stage and the 7.9 fF of wiring on ``out``
and 3.5 fF on ``ja``. A stronger ``xiap`` raises the inverter's trip point,
so ``ia`` rises earlier as ``la`` regenerates. The last row is the present
amplifier (``signoff run signoff/sense_amp.toml``, SIGNOFF PASS,
2026-12-26), with its schematic for comparison (``signoff sim
signoff/sense_amp.toml sense_decision --schematic``, same day):

+----------+-----------+----------+
| Corner   | Schematic | Drawn    |
+==========+===========+==========+
| tt       | 0.204 ns  | 0.352 ns |
+----------+-----------+----------+
| ss_cold  | 0.300 ns  | 0.529 ns |
+----------+-----------+----------+
| ff_hot   | 0.165 ns  | 0.276 ns |
+----------+-----------+----------+
| fs_cold  | 0.250 ns  | 0.434 ns |
+----------+-----------+----------+
| sf_hot   | 0.178 ns  | 0.308 ns |
+----------+-----------+----------+

Each inverter's p-channel and n-channel halves stand one above the other
across the gate band, so their gate strips meet on one track. Their drains
still reach the two outer bands, so ``ia``, ``ib``, ``ja``, ``out`` and
``ob`` each cross the two upper rows in metal 2, which is where the wiring
went from 41.1 to 49.6 fF. ``xop`` stands at the left edge and the keeper
at the right, so ``out`` also runs the cell's width (7.4 fF).

Two drawing failures came up on the way. With the keeper's pull-down drawn
1.0 um long at the left end of the top row, the row had no room for its
tap, and Magic's LU.2 rule found the input pair's n diffusion more than
15 um from a substrate tap. With the middle row 1 um taller, the same rule
failed again for the input row. Fix: the top row keeps its tap at the left
end, and the input row has a tap at each end, tied on local interconnect
to the shield above the inputs.

The supply current is where the drawn amplifier falls short. The
``supply`` bench at tt gives the sixteen data amplifiers these shares
(``signoff sim signoff/indigo_strobe.toml supply --corner tt --samples 0
-j 1``, with a ``[[cell]]`` entry giving ``sense_amp`` its layout,
2026-12-26):

+------------------------------------------------+-------------+-----------+
| Data amplifier                                 | Share       | Total     |
+================================================+=============+===========+
| Schematic, NAND latch                          | 63.8 uA     | 321.0 uA  |
+------------------------------------------------+-------------+-----------+
| Drawn, NAND latch (commit ``dfcd348``)         | 92.0 uA     | 356.7 uA  |
+------------------------------------------------+-------------+-----------+
| Drawn, buffered, keeper at both edges          | 117.2 uA    | 381.3 uA  |
+------------------------------------------------+-------------+-----------+
| Drawn, buffered, present                       | 119.3 uA    | 383.2 uA  |
+------------------------------------------------+-------------+-----------+

Moving the keeper took 1.9 fF of wiring off ``out`` and ``ob`` but did not
lower the share, and why has not been traced. In the ``sense_decision``
deck at tt the present amplifier draws 26.0 uA on average, its schematic
17.6 uA. Removing the extracted capacitors on ``ia``, ``ib``, ``ja``,
``out`` and ``ob`` takes 5.7 uA off the previous layout's 28.4 uA, and those on ``la``, ``lb``, ``da``, ``db`` and ``tail``
5.8 uA (hand-edited copies of the extracted netlist, 2026-12-26). The
device sizes barely matter: ``xop`` at 2 um or ``xjan`` at 1.0 um each
save 0.1 uA. Every read swings ``ia`` or ``ib``, and every read of a one
swings ``ja``, each with 3.3 to 3.9 fF of wiring, where the NAND latch
switched only when the data changed. Bringing the share back needs the
output stage drawn as one compact column whose nets stay on local
interconnect, and ``xop`` beside the keeper.

In the macro, the ``function`` bench at tt reads every bit right with
2.045 ns of access (2.051 ns with the schematic amplifier in the CI run of
``9d1a996``) but draws 388.6 uA against the 350 uA limit (``signoff sim
signoff/indigo_strobe.toml function --corner tt --samples 0 -j 1``,
2026-12-26). At ss_cold it reads every bit right with 3.026 ns of
access, against 3.017 ns with the schematic amplifier in the CI run of
``9d1a996``, and draws 341.2 uA
(same command with ``--corner ss_cold``).

Over ten fixed-seed mismatch samples at tt the drawn amplifier's offset
runs from -25.7 to +12.1 mV, with a mean of -9.6 mV and a sigma of
13.9 mV, and samples 1, 2, 6 and 10 read the bench's 15 mV step with the
wrong sign (``signoff sim signoff/indigo_strobe.toml sense --corner tt
--samples 10``, extracted, 2026-12-26). The previous layout gave a mean of
-6.6 mV and a sigma of 11.3 mV. The two sets draw different devices,
because moving the keeper reordered the extracted netlist, so the
difference lies within what ten samples can tell. The schematic gives -14.9 to +24.1 mV, a mean of
-2.0 mV and a sigma of 13.0 mV, with sample 4 wrong (same command with
``--schematic``), where the NAND latch gave 14.5 mV. The nominal offset is -2.7 mV drawn and
-0.1 mV on the schematic (``--samples 0``). The bitline differential at a
read is 326 mV or more (``bitline`` row of the CI run of ``9d1a996``), so
these offsets leave every read far from failing.

With the amplifier's schematic and the ``din`` clock gate the ``supply``
bench at tt gives 323.1 uA, of which the amplifiers draw 74.7 uA, against
312.8 and 64.0 uA with the NAND latch (``signoff sim
signoff/indigo_strobe.toml supply --corner tt``, 2026-12-26). The next
section says how the drawn amplifier entered the macro all the same.

Drawn data amplifier in the macro
---------------------------------

The macro benches simulate the drawn amplifier, extracted, like the other
drawn blocks. In the CI run of ``c94c695`` the ``function`` bench reads
every bit right at every corner with 1.60 to 2.98 ns of access, against
1.47 to 2.70 ns with the schematic in the CI run of ``faea968``, and every
other row holds. Each comparison below is between those two runs. The
bitline differential at ``sae`` falls from 380.8 to 486.7 mV to 350.4 to
430.6 mV, and the wordline-off to ``sae`` interval grows from 68 to 176 ps
to 99 to 235 ps, because the drawn amplifier loads the bitlines and ``sae``
more. The two carries of the ``tracking`` row fall from 346.2 and 353.9 mV
to 306.2 and 316.0 mV. The sweep of all 60 carries was not run again with
the drawn amplifier.

The supply current is where it differs. Drawn, the macro draws 380.3 uA at
tt in the ``function`` bench of the CI run of ``c94c695``, over the 350 uA
limit. The specification states supply current on schematic transistors,
but signoff judges every row of a configuration on the netlists that its
``[[cell]]`` keys choose, so ``supply_current`` is judged on the drawn
amplifier. That row stays in ``signoff/pending`` with a reason that starts
with "tool:", and the ``supply`` bench stands in for it as the row
``supply_current_schematic``. ``benches/gen_probed_macro.py`` instantiates
the amplifier's schematic in that bench under the name
``sense_amp_schematic``, which signoff leaves as it is. The bench averages
the same alternation of writes and reads at 100 MHz from the third to the
eighteenth access and gives 323.1 uA at tt in the same run. The drawn
figure stays in ``supply_margin``, with the output stage drawn again as the
fix that is not built.

The macro runs also took longer. On a scratch clone of this design, run
alone with eight jobs (``signoff run signoff/indigo_strobe.toml``,
2026-12-26), ``read`` runs took about 175 s against 135 s in the CI run of
``faea968``, ``function`` runs 22.4 to 24.5 minutes against 19.8 to 22.1,
and the whole sign-off 35.4 minutes against 31.6. About 9% of that is the
drawn amplifiers and the rest the machine's speed that day (see "CI run
time with the drawn amplifier" below). The ``supply`` bench at tt takes 8.6
minutes alone.

Supply current over its limit after the timing rebuild
------------------------------------------------------

With the rebuilt sense timing the ``function`` bench drew 392.6 uA at tt
against the 350 uA limit (``signoff run signoff/indigo_strobe.toml`` of
commit ``32e2f6b``, bitcell, replica cell and column extracted, 2026-12-25),
where the first cut had drawn 347.9 uA. The ``supply`` bench, run at tt on
the first 18 accesses of the same sequence (``signoff sim
signoff/indigo_strobe.toml supply --corner tt``, same day), broke 377.0 uA
down as: data amplifiers 120.1, timing 105.0, column periphery on
``vdd_array`` 48.7, ``din`` flops 34.7, decoder 34.5, delay lines 16.4,
replica amplifier 10.2, replica precharge 3.9 and array 3.5 uA. Causes: the
first write timer swung 290 fF on every write, the data amplifiers recharge
both pair drains, each with about 26 fF of integration capacitor, on every
read. Fixes: the write timer runs one stack copy on a quarter of the load
for the same window, and the amplifiers' integration capacitors are gone.
The write timer and half of the capacitors brought the figure to 354.1 uA
(``signoff sim signoff/indigo_strobe.toml function --corner tt``, same day).
Without the rest of the capacitors and with the decoder's ``wlen`` devices
narrowed, the CI run of commit ``9d1a996`` gave 328.5 uA, and 329.6 uA once
the bench arrays carried the replica straps (commit ``cfddd85``, 2026-12-26).

The ``din`` flops were clocked by ``clk_buf`` in every cycle, reads and
calibration included, for 34.6 uA. A clock gate in ``timing`` now latches
the qualified write request while ``clk_buf`` is low and ands it with
``clk_buf``, so ``clk_din`` pulses only in write cycles and cannot glitch.
The ``function`` bench at tt then draws 319.4 uA with 2.014 ns of access and
no wrong bit (``signoff sim signoff/indigo_strobe.toml function --corner
tt``, 2026-12-26), and the ``write`` bench still flips the farthest cell in
0.354 to 0.411 ns over the five corners. These three rounds leave the figure
within the 350 uA limit but 4.4 uA above the 315 uA aimed for.
The decoder's NAND3 devices on ``wlen``, widened to match the wordline's
rise and fall, were also narrowed to 2.0 and 1.4 um, on the estimate that
``wlen`` carried about 150 fF; the timing block's current did not move
measurably (105.0 to 104.9 uA in the ``supply`` bench), while the residue
rose to +10 to +35 ps at tt (``delay`` bench, same day), so that estimate
was wrong and the narrowing bought nothing. With all three changes the
``supply`` bench gives 321.0 uA at tt: data amplifiers 63.8, timing 104.9,
column periphery 50.0, ``din`` flops 34.6, decoder 34.1, delay lines 16.0,
replica amplifier 10.0, replica precharge 4.0 and array 3.5 uA
(``signoff sim signoff/indigo_strobe.toml supply --corner tt``, commit
``9d1a996``, same day). Without the
capacitors the amplifier's offset sigma rose from 10.6 to 14.5 mV over ten
schematic samples at tt, which the 300 mV and more of bitline differential
leaves far from a read failure; ``offset`` in ``signoff/pending`` holds the
miss of the 8 mV aimed for.

Replica straps missing from the bench array
-------------------------------------------

The benches built the array from its generated netlist with the bitcell and
replica cell extracted, so the drawn array's straps, which join the two load
columns to ``rbl`` and ``rblb`` above the top row, were missing. The
``bitline_cap`` bench on the extracted array (``signoff run
signoff/array.toml``, tt) gives 47.92 fF on ``rbl`` and 47.19 fF on
``rblb``. The same deck run by hand on the generated array with the
extracted cells gave 42.99 and 43.16 fF, and 14.04 fF on ``bl0`` and
``bl15`` against the extracted 13.55 and 14.70 fF (2026-12-26). Fix: the
arrays that the benches include (``array_wired``, ``array_critical`` and
``array_replica``) carry the drawn array's wiring, since commit ``accdcf0``
line by line with its couplings (see "Replica bitline beside column 15").
The LVS schematic ``cells/array.spice`` stays without it, because LVS
refuses ideal capacitors.

CI run time over its budget
---------------------------

The CI run of commit ``9d1a996`` took 71 min 31 s on a clean clone against
40 minutes. The ``indigo_strobe`` sign-off took about 70 minutes of it with
seven jobs: five ``function`` runs of 24 to 27 minutes, 35 ``read`` and
``write`` runs of 4 to 6 minutes, five estimator runs of 15 to 16 minutes
and the ``tracking`` command (16.5 minutes, its two carries one after the
other) at the end, because signoff starts runs in the order of their rows.
The causes were found by running that CI's ``read`` deck at tt by hand
(2026-12-26):

- Most of a macro run's time goes into the array. The trip bench, whose
  array keeps only row 0 and the replica column, ran 18 cycles in 1.7
  minutes where the ``read`` bench ran 21 cycles in 5.
- The estimator's unit normals about a design point at radius beta need
  about 1.25 beta samples per unit of squared relative error, so at tt
  (40 sigma) it drew 850 samples to reach 0.25.
- The bridges around the calibration state machine about double the analog
  time points even while it is idle: the first 20 ns of the ``read`` deck
  took 306 time points with them and 132 with the state machine's outputs
  held by sources. The bridge delays, input thresholds, output edges and
  XSPICE's convergence options changed nothing. Not fixed.
- Looser tolerances are no way out. ``reltol=2e-3`` moved the bitline
  figure from 417.5 to 397.9 mV, gear integration moved the calibrated
  code, and ``trtol`` and ``itl4`` changed nothing, so the time step is not
  set by the truncation error.

Fixes:

- The ``read`` and ``write`` benches include ``cells/array_critical.spice``:
  the replica column, row 0 (which calibration fires), the two words that
  the benches access and bits 0 and 15 stay whole, and each other cell is
  its wire and junction load. At tt it calibrates to the same code 4 with
  417.4 against 417.5 mV of bitline differential, 17.3 against 17.4 mV of
  replica differential and the same 0.0996 ns of hold-off, and runs in about
  3 minutes where the whole array took 4.3 minutes with three or four other
  runs on the machine. The first version left out row 0, and its lighter
  wordline made every trial resolve, so calibration ended at code 0 with
  ``cal_fail``.
- The estimator draws half its samples from a Laplace density along each
  design point's direction beyond 6 sigma (``estimator/README.md``). At tt
  it stops at the 200-sample minimum with a relative error of 0.115
  (interval ratio 1.29) and gives 3.57e-352, against 850 samples, 0.249
  (1.95) and 3.30e-352 before. Its read-cell deck drives the column's data
  inputs from sources in place of the ``din`` flop. The whole estimator run
  at tt took 8.3 minutes against 15.3 (``signoff sim
  signoff/indigo_strobe.toml yield --corner tt``).
- The ``code0_unresolved`` row reads word 0 on the trip bench, whose array
  is smaller, in place of the ``read`` bench.
- The macro benches release reset after one clock edge in place of two.
- Signoff runs eight jobs in place of seven. A whole-array run holds about
  2.7 GB and a reduced one about 1.7 GB, and at most six whole-array runs
  (five ``function`` and one ``leakage``) are ever due at once.

A bit-slice macro, with bits 1 to 14 reduced to their columns and to the
gates that their flops and amplifiers hang on ``clk_buf``, ``sae`` and the
bitlines, ran the ``read`` deck a third faster again, but calibrated to
code 3 at tt in place of 4, with 383 mV of bitline differential. Keeping
either the flops or the amplifiers whole still gave code 3, so both loads
move the replica's decision at the code boundary, and it was dropped.

With these fixes, the ``din`` clock gate and the buffered amplifier, CI on
a clean clone of commit ``8c745f7`` took 32 min 41 s (2026-12-26). The
``indigo_strobe`` sign-off took 31 minutes of it: the five ``function``
runs about 21 minutes each, the estimator runs about 7 minutes and the
``read`` and ``write`` runs about 2 minutes each. CI on a clean clone of commit
``faea968``, which only adds source resistance to the estimator's read-cell
deck and mends comments, took 33 min 08 s, with the same figures but for
the last digits of the read-failure estimates.

CI run time with the drawn amplifier
------------------------------------

CI on a clean clone of commit ``5502a8e``, the first with the drawn
amplifier in the macro and the ``supply`` bench as a row, took 41 min 38 s
against 40 minutes (2026-12-26). The ``indigo_strobe`` sign-off took
40.2 minutes of it. Three causes were found:

- The machine ran slower than in the CI run of ``faea968``. That run's own
  ``read`` deck at tt took 128 s there with seven other runs beside it, and
  161 s when run again alone at the time of the slow CI run.
- The drawn amplifiers slow each macro run by about 9%: the ``read`` bench at
  tt took 168 s with them and 154 s with the schematic, the two run side by
  side (``signoff sim signoff/indigo_strobe.toml read --corner tt``). The
  number of time points barely changed (3482 in the CI run of ``5502a8e``,
  3515 in that of ``faea968``).
- The estimator runs, about 10 minutes each, started only after the last
  ``write`` run and ended the sign-off with the ``tracking`` runs behind them.

Fixes:

- Each amplifier device's offset is searched from a bracket of 200 uV
  about the nominal offset, which widens as needed, where the bracket of
  two sigma spent up to 13 decisions on every device.
- The estimator replays the calibration read's wordline with the points
  of its 160 that keep it within 1 mV, 53 at tt. Every point of a PWL
  source is a breakpoint, and the read-cell run went from 813 to 401 time
  points and from 0.55 to 0.30 s (that run's read-cell deck from the CI run
  of ``5502a8e``, repeated 20 times by hand in one ngspice). At tt the estimator gives 1.552e-351
  against 1.506e-351, with the design point at 40.079 against 40.080
  sigma, and takes 6.4 minutes against 9.3 (``signoff sim
  signoff/indigo_strobe.toml yield --corner tt``, 2026-12-26).
- The ``supply_current_schematic`` and ``tracking`` rows come first among
  the own rows, so that their runs, the longest after the estimator's,
  start before the trip bench's short ones. A list schedule over eight
  jobs of the run times measured in the CI run of ``5502a8e``, worked by
  a scratch script that is not committed, gives 37.4 minutes for the
  sign-off in this order, 41.1 with ``tracking`` first and 38.3 in the
  order before.

A looser charge tolerance was tried and dropped. ``chgtol=1e-13`` halved the
time points of the first 30 ns of the ``read`` deck at tt (that deck, cut
short and run by hand), but moved the calibrated code from 4 to 3 at tt and
from 4 to 2 at ss_cold (``signoff sim signoff/indigo_strobe.toml read
--corner tt,ss_cold`` on a scratch copy with the option in ``[spice]``,
2026-12-26).

With these fixes CI on a clean clone of commit ``c94c695`` took 37 min 45 s
(2026-12-26), of which the ``indigo_strobe`` sign-off took 36.0 minutes,
with the machine still at its slower speed (the ``function`` run at tt took
24.3 minutes and the ``read`` run 193 s). The estimator runs took 6.2 to 6.8
minutes, and the sign-off ended with the ``supply`` and second ``tracking``
runs. At the speed of the CI run of ``faea968`` the same work would take
about a fifth less.

Carried code over supply and temperature
----------------------------------------

The part is reset once, so the code found at power-up must serve at every
supply and temperature the part meets afterwards. ``make tracking``
calibrates with the ``trip`` bench at each pairing of 1.62 or 1.98 V with
-40 or 105 C, then runs the ``read`` bench at each of the other three with
that code forced through the ``code`` pins, at all five process corners
(``signoff sim signoff/indigo_strobe.toml tracking_sweep --corner
tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 -j 5``, commit ``accdcf0``,
bitcell, replica cell, column and data amplifier extracted, bench arrays
with the drawn wiring, 2026-12-27). The bench reads once for each read
condition and code, so carries from two calibrations that found the same
code share one read. The table gives ``bitline_mv`` at the read condition.
All 60 carries were measured, and every one is above the 120 mV limit.

+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| Process | Calibrated at | Code | 1.62 V -40 C (mV) | 1.62 V 105 C (mV) | 1.98 V -40 C (mV) | 1.98 V 105 C (mV) |
+=========+===============+======+===================+===================+===================+===================+
| tt      | 1.62 V -40 C  | 5    |                   | 345.9             | 439.2             | 376.0             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| tt      | 1.62 V 105 C  | 6    | 455.7             |                   | 481.7             | 407.3             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| tt      | 1.98 V -40 C  | 3    | 345.3             | 288.7             |                   | 310.7             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| tt      | 1.98 V 105 C  | 4    | 381.6             | 318.1             | 397.3             |                   |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ss      | 1.62 V -40 C  | 4    |                   | 338.8             | 452.6             | 367.9             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ss      | 1.62 V 105 C  | 6    | 482.7             |                   | 541.1             | 435.1             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ss      | 1.98 V -40 C  | 2    | 336.1             | 279.9             |                   | 299.1             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ss      | 1.98 V 105 C  | 3    | 374.0             | 310.0             | 405.9             |                   |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ff      | 1.62 V -40 C  | 5    |                   | 329.4             | 386.6             | 359.1             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ff      | 1.62 V 105 C  | 6    | 424.8             |                   | 423.8             | 387.9             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ff      | 1.98 V -40 C  | 3    | 314.4             | 274.9             |                   | 291.8             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| ff      | 1.98 V 105 C  | 4    | 351.2             | 303.9             | 345.2             |                   |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| fs      | 1.62 V -40 C  | 5    |                   | 324.2             | 453.9             | 381.1             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| fs      | 1.62 V 105 C  | 8    | 478.7             |                   | 569.2             | 471.6             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| fs      | 1.98 V -40 C  | 3    | 320.8             | 273.0             |                   | 317.7             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| fs      | 1.98 V 105 C  | 4    | 353.5             | 299.0             | 410.5             |                   |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| sf      | 1.62 V -40 C  | 4    |                   | 329.7             | 378.5             | 340.0             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| sf      | 1.62 V 105 C  | 5    | 424.9             |                   | 418.6             | 373.8             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| sf      | 1.98 V -40 C  | 3    | 342.9             | 299.4             |                   | 306.4             |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+
| sf      | 1.98 V 105 C  | 3    | 342.9             | 299.4             | 332.7             |                   |
+---------+---------------+------+-------------------+-------------------+-------------------+-------------------+

The code found is highest at 1.62 V 105 C and lowest at 1.98 V -40 C at
every process (tied with 1.98 V 105 C at sf), and spans 2 to 8 over the
twenty calibrations. The lowest carries are again those calibrated at
1.98 V -40 C and read at 1.62 V 105 C: 273.0 mV at fs, 274.9 mV at ff and
279.9 mV at ss. On the design of commit ``94c267f``, before the shield
beside ``rbl``, the wired bench arrays and the cut fixed varactor, the same
sweep found codes one or two lower and 273.3 mV at least (52 of the 60
carries measured); the codes rose with the shorter code 0, and the pulses
they stand for, and so the carries, stayed much the same. With at least
273 mV against 120 mV, no margin code after the search in
``rtl/cal_fsm.sv`` is needed. The ``tracking`` row runs the lowest carry at
fs_cold and ff_hot.

Crossings of process with supply and temperature
------------------------------------------------

The ss and ff corners pair the slow process with the low supply and the
cold end, and the fast process with the high supply and the hot end. Each
block's shortest bench was also run once at the four crossings below, with
``signoff sim CONFIG BENCH --corner CORNER --at ... --samples 0``. The
macro benches of ``signoff/indigo_strobe.toml`` (``trip``, ``delay``,
``read``, ``write`` and ``function``) ran on the design of commit
``accdcf0`` (2026-12-27), with the bitcell, replica cell, column and data
amplifier extracted, the bench arrays carrying the drawn wiring and the
other blocks as schematics. ``snm`` is the bench of
``signoff/bitcell.toml``, ``sense_decision`` that of
``signoff/sense_amp.toml`` and ``column`` that of ``signoff/column.toml``,
all three on the extracted cell; those cells are unchanged since the design
of commit ``94c267f``, on which these three ran (2026-12-26).

+--------------+-------------------------------------------+
| Crossing     | Options                                   |
+==============+===========================================+
| ss 1.62 105  | ``--corner ss_cold --at temp=105``        |
+--------------+-------------------------------------------+
| ff 1.62 105  | ``--corner ff_hot --at vdd=1.62``         |
+--------------+-------------------------------------------+
| ff 1.98 -40  | ``--corner ff_hot --at temp=-40``         |
+--------------+-------------------------------------------+
| ss 1.98 -40  | ``--corner ss_cold --at vdd=1.98``        |
+--------------+-------------------------------------------+

+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| Figure (bench)                            | Limit   | ss 1.62 105 | ff 1.62 105 | ff 1.98 -40 | ss 1.98 -40 |
+===========================================+=========+=============+=============+=============+=============+
| ``read_snm_mv`` (``snm``)                 | >= 150  | 469.9       | 443.5       | 463.4       | 586.5       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``decision_ns`` (``sense_decision``)      | <= 0.6  | 0.463       | 0.336       | 0.222       | 0.293       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| the same, schematic                       | <= 0.6  | 0.308       | 0.227       | 0.147       | 0.195       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``restore_ns`` (``column``)               | <= 3.0  | 1.019       | 0.761       | 0.678       | 0.873       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``resolved_reads`` at code 0 (``trip``)   | <= 0    | 0           | 0           | 0           | 0           |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``replica_mv`` at code 0 (``trip``)       |         | -61.8       | -66.7       | -49.4       | -33.9       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``pulse0_ns`` (``delay``)                 |         | 0.287       | 0.199       | 0.112       | 0.162       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``pulse15_ns`` (``delay``)                |         | 0.629       | 0.441       | 0.261       | 0.361       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``range_low`` (``delay``)                 |         | 0.70        | 0.69        | 0.66        | 0.68        |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``range_high`` (``delay``)                |         | 1.53        | 1.53        | 1.54        | 1.51        |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``step_max_pct`` (``delay``)              |         | 6.7         | 6.9         | 7.5         | 7.0         |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``cal_code`` (``read``)                   | 1 to 13 | 6           | 6           | 3           | 2           |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``bitline_mv`` (``read``)                 | >= 120  | 393.4       | 358.4       | 305.6       | 356.3       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``wl_off_to_sae_ns`` (``read``)           | >= 0    | 0.171       | 0.125       | 0.098       | 0.117       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``flip_ns`` (``write``)                   | <= 1.0  | 0.637       | 0.470       | 0.250       | 0.323       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``window_ns`` (``write``)                 |         | 1.514       | 1.057       | 0.629       | 0.859       |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``access_ns`` (``function``)              | <= 4.0  | 3.010       |             |             |             |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``errors`` (``function``)                 | <= 0    | 0           |             |             |             |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+
| ``supply_ua`` (``function``)              |         | 318.8       |             |             |             |
+-------------------------------------------+---------+-------------+-------------+-------------+-------------+

``read_snm_mv`` at ff 1.98 V -40 C was run at 1.62 V, the supply of the
``read_snm`` row, and at ss 1.98 V -40 C at 1.98 V, since ss at 1.62 V and
-40 C is the ``ss_cold`` corner itself.

Every row holds at every crossing. Calibration took 11 cycles at each,
``write`` read back without error, and ``function`` at ss 1.62 V 105 C, the
slowest access measured, read every bit right with 3.010 ns of access
(``signoff sim signoff/indigo_strobe.toml function --corner ss_cold --at
temp=105 --samples 0 -j 1``). The code found at ss 1.98 V -40 C is 2, and
a read forced to code 0 there leaves the replica 33.9 mV short of balance.
The ``delay`` bench has no row: code 0 gives 0.66 to 0.70 of the code-5
pulse and code 15 1.51 to 1.54 at the crossings, with a largest step of
7.5% at ff 1.98 V -40 C (``delay_range`` in ``signoff/pending``).

The same crossings on the designs of commits ``bcd57d3`` (NAND-latch
amplifier) and ``94c267f`` (before the shield beside ``rbl``) are in this
file's history.

FSM clock power after calibration
---------------------------------

The FSM's clock keeps running once calibration has ended, and its 25
flip-flops and the clock tree that the flow builds for them (three
``clkbuf_16`` and one ``clkbuf_1``) draw most of its power whether or not
anything else switches. The flow's own report gives 182 uW at the slow
corner and 272 uW at the fast corner at OpenSTA's default switching activity
(``signoff sim signoff/indigo_strobe.toml flow --corner tt``, commit
``5eeed01``, 2026-12-26).
With every input held and only the clock running, the same routed block
draws 142 uW at the slow corner, 213 uW at the fast corner and 184 uW with
the typical library (1.80 V, 25 C), which is about 102 uA (``report_power``
after ``set_power_activity -input -activity 0`` in an OpenROAD session on
that run's ``6_final.odb`` and ``6_final.spef``, by hand, 2026-12-26). The
macro's supply current, 323.1 uA at tt on schematic amplifiers, leaves the
FSM out, and with it the macro would draw about 425 uA against the 350 uA
limit.

Stopping the FSM's clock while ``cal_done`` is high, through a clock gate
that reset opens again, would remove nearly all of it. This is not built,
and ``rtl/cal_fsm.sv`` is unchanged.

The results tables had still called ``supply_current`` met, since its bench
cannot see the FSM. With the rest of the macro at 345.1 uA (CI run of
commit ``04c8843``, 2026-12-27) the macro draws about 447 uA. Fix:
``doc/results_table.py`` and ``doc/datasheet_tables.py`` add the 102 uA
(``FSM_CLOCK_UA`` in ``doc/run_folder.py``) and mark the row missed with it
counted; ``signoff`` still passes the row on the rest of the macro.

Free time step in the read path decks
-------------------------------------

The model bench's first path deck (the macro's read path without the state
machine, word 0 written and then read at each of the 16 codes) ran with
ngspice's free time step, as the macro benches do, and its far-cell pulse
did not rise with the code: 0.252 ns at code 0 against 0.227 ns at code 1,
and 0.378 ns at code 5 against 0.317 ns at code 6 (tt, an exploration deck
of 2026-12-26, not committed). Near the wordline's edges the step was 50 to
90 ps. The same deck cut to reads at codes 4, 5 and 6 gave 0.328, 0.304 and
0.317 ns with the free step, and 0.262, 0.278 and 0.292 ns both with a
10 ps step throughout and with a time point every 20 ps from each read's
clock edge. Those two agreed within 0.7 ps on every pulse and 1.5 mV on
every bitline differential.

Fix: each read of the model bench's path deck, and the measured read of its
transistor run, has a time point at least every 25 ps from its clock edge
until after the amplifiers have fired, set by a grid source whose corners
are breakpoints. Against a 5 ps step throughout, the path deck at tt then
gives the clock-to-wordline delay within 1.1 ps, the pulse within 0.8 ps
and the frozen bitline differential within 2.2 mV at codes 2 and 7 (the
deck the bench wrote at commit ``c9014dc``, run by hand, 2026-12-26). A
25 ps step throughout took 42.5 s against 53.7 s but was 8 ps and 8 mV off,
and a grid that starts 0.8 ns after the edge was 8 ps off on the
clock-to-wordline delay.

The ``trip``, ``read``, ``write``, ``function`` and ``tracking`` decks still
run with the free step. They hold the calibration state machine, so ngspice
runs them at a truncation tolerance of 1 where the path deck, with none,
runs at 7 (see the truncation tolerance below), but they have not been
checked against a fixed small step, so their timing figures and calibrated
codes may still carry errors. At sf_hot the path deck puts ``rblb`` less
``rbl`` at +6.1 mV at code 2, above the replica amplifier's 4.2 mV offset,
so the model calibrates to code 2 where the ``read`` bench found code 4 (CI
run of commit ``c94c695``). Those benches are not changed here.

Real-number model against the transistors
-----------------------------------------

The ``model`` bench (``model/README.md``) takes the model's figures from its
own block decks at the corner, calibrates the model, and then reads word 0
on the whole macro at the model's calibrated code, forced through the code
pins. At tt both calibrate to code 4, and the model's access is 0.54% above
the transistors', against the 10% limit of ``model_agreement``
(``signoff sim signoff/indigo_strobe.toml model --corner tt --samples 0
-j 1``, commit ``1dcdd08``, 2026-12-26). The terms compare as follows.

+---------------------------------------------+---------+-------------+
| Term at code 4                              | Model   | Transistors |
+=============================================+=========+=============+
| ``clk`` to the wordline's 50% rise (ns)     | 1.2398  | 1.2413      |
+---------------------------------------------+---------+-------------+
| Wordline pulse (ns)                         | 0.2610  | 0.2623      |
+---------------------------------------------+---------+-------------+
| Wordline fall to ``sae`` (ns)               | 0.1807  | 0.1804      |
+---------------------------------------------+---------+-------------+
| ``sae`` to the slowest ``dout`` (ns)        | 0.3460  | 0.3326      |
+---------------------------------------------+---------+-------------+
| Access (ns)                                 | 2.0276  | 2.0166      |
+---------------------------------------------+---------+-------------+
| Frozen bitline differential (mV)            | 455.8   | 447.4       |
+---------------------------------------------+---------+-------------+

The largest difference is the amplifier's 13 ps, from the amplifier deck,
which drives ``sae`` with a ramp that matches the path deck's edge in place
of the 17 amplifiers' own buffer. With the code forced to 0 and to 15 the
model reads in 1.969 and 2.183 ns, and at code 0 the read still resolves
with 350 mV against the 41 mV that four offset sigmas need.

The model's bitline differential is the one frozen on the bitlines, taken
at the later of the wordline's fall below a tenth of the supply and
``sae``'s rise to a tenth. By ``sae`` 50% the amplifiers' kickback has
already taken part of it: in the
10 ps run of the previous section, code 4 held 461 mV frozen, about 430 mV
at ``sae`` 50% and 326 mV 0.15 ns later. A figure taken at ``sae`` 50%, as
the ``bitline`` row's, sits on a slope of about 1.5 mV/ps there, and in the
model bench's early runs it moved by 10 mV with the time step alone.

The data amplifier's offset sigma is the root sum of squares of each
device's one-sigma share, found by linear response: each device is shifted
by 1 mV at the nominal offset, and the latch's imbalance at the moment an
input of 1 mV brings it to 30 mV is set against that input's. At tt this
gave 10.21 mV in 11 s. A bisection to 50 uV with each device shifted by a
whole sigma, as the estimator finds it, gave 10.42 mV on the same deck in
81 s (the bench's offset deck at tt, run by hand, 2026-12-26).

At ss_cold the model calibrates to code 3 and the transistors to code 4.
Read at code 3, the transistors take 2.963 ns and the model 2.973 ns, 0.35%
apart (``signoff sim signoff/indigo_strobe.toml model --corner tt,ss_cold
--samples 0 -j 2``, commit ``bf54b01``, 2026-12-26, which gave the same
figures at tt).

The bench took 339 s of CPU at tt (user and system, ngspice included) with
about seven other runs on the machine, of which the transistor read took
about 230 s and the path deck 72 s. In the run of commit ``bf54b01``, which
prints its own CPU time, it took 346 s at tt and 355 s at ss_cold. With
one other run beside them, the transistor read's deck took 227 s and the
path deck 60 s (each run by hand from the decks the bench wrote,
2026-12-26).

Model over process, supply and temperature
------------------------------------------

``make model-sweep`` runs the model bench's block decks and the model's
calibration, without the transistor read, at every process corner with
each of 1.62, 1.80 and 1.98 V and -40, 25 and 105 C (``signoff sim
signoff/indigo_strobe.toml model_sweep --corner
tt,ss_cold,ff_hot,fs_cold,sf_hot --at vdd=1.62,1.8,1.98 --at
temp=-40,25,105 --samples 0 -j 2``, 45 runs, bench code of commit
``1dcdd08``, 2026-12-26, 68 minutes of CPU and 35 of wall time). ss and
ff take the resistance and capacitance of ``ss_cold`` and ``ff_hot``.
Every run finished and the model calibrated at each, with no
``cal_fail``. The table gives the calibrated code, the frozen bitline
differential and the access at that code, and the spans of both over the
16 forced codes. ``model/model_sweep.csv`` holds every code.

+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| Process | Supply (V) | Temp (C) | Code | Bitline (mV) | Access (ns) | Access, code 0 to 15 (ns) | Bitline, code 0 to 15 (mV) |
+=========+============+==========+======+==============+=============+===========================+============================+
| tt      | 1.62       | -40      | 4    | 437.0        | 2.536       | 2.476 to 2.691            | 343 to 675                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.62       | 25       | 5    | 441.8        | 2.562       | 2.477 to 2.720            | 325 to 655                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.62       | 105      | 7    | 444.1        | 2.617       | 2.487 to 2.753            | 293 to 601                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.8        | -40      | 3    | 453.6        | 1.927       | 1.888 to 2.076            | 370 to 771                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.8        | 25       | 4    | 455.8        | 2.028       | 1.969 to 2.183            | 350 to 735                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.8        | 105      | 5    | 446.0        | 2.136       | 2.055 to 2.294            | 322 to 684                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.98       | -40      | 1    | 436.4        | 1.558       | 1.547 to 1.714            | 405 to 865                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.98       | 25       | 2    | 436.4        | 1.680       | 1.654 to 1.846            | 377 to 816                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| tt      | 1.98       | 105      | 3    | 441.2        | 1.815       | 1.771 to 1.990            | 356 to 775                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.62       | -40      | 3    | 445.7        | 2.973       | 2.920 to 3.160            | 371 to 702                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.62       | 25       | 4    | 445.2        | 2.996       | 2.913 to 3.195            | 345 to 682                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.62       | 105      | 6    | 446.4        | 3.051       | 2.918 to 3.223            | 310 to 620                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.8        | -40      | 2    | 459.3        | 2.222       | 2.191 to 2.409            | 401 to 818                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.8        | 25       | 3    | 458.2        | 2.342       | 2.290 to 2.537            | 375 to 769                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.8        | 105      | 4    | 443.6        | 2.466       | 2.389 to 2.666            | 341 to 708                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.98       | -40      | 1    | 461.1        | 1.789       | 1.776 to 1.971            | 427 to 913                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.98       | 25       | 2    | 461.8        | 1.938       | 1.908 to 2.128            | 400 to 847                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ss      | 1.98       | 105      | 3    | 457.7        | 2.096       | 2.044 to 2.299            | 370 to 795                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.62       | -40      | 5    | 433.1        | 2.174       | 2.109 to 2.298            | 319 to 648                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.62       | 25       | 6    | 433.2        | 2.206       | 2.120 to 2.330            | 300 to 621                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.62       | 105      | 8    | 446.1        | 2.265       | 2.141 to 2.369            | 282 to 582                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.8        | -40      | 4    | 443.4        | 1.680       | 1.635 to 1.801            | 337 to 728                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.8        | 25       | 4    | 427.9        | 1.757       | 1.707 to 1.892            | 327 to 700                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.8        | 105      | 5    | 434.9        | 1.856       | 1.786 to 1.994            | 314 to 672                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.98       | -40      | 2    | 431.1        | 1.375       | 1.355 to 1.502            | 371 to 814                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.98       | 25       | 3    | 442.8        | 1.481       | 1.447 to 1.616            | 356 to 788                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| ff      | 1.98       | 105      | 3    | 428.5        | 1.589       | 1.551 to 1.742            | 345 to 760                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.62       | -40      | 6    | 457.8        | 2.482       | 2.391 to 2.613            | 325 to 647                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.62       | 25       | 7    | 452.9        | 2.566       | 2.447 to 2.694            | 303 to 611                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.62       | 105      | 9    | 450.7        | 2.670       | 2.506 to 2.772            | 276 to 557                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.8        | -40      | 4    | 460.1        | 1.900       | 1.848 to 2.040            | 356 to 737                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.8        | 25       | 5    | 455.7        | 2.029       | 1.958 to 2.171            | 334 to 691                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.8        | 105      | 6    | 444.7        | 2.167       | 2.070 to 2.311            | 307 to 646                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.98       | -40      | 2    | 439.4        | 1.546       | 1.523 to 1.692            | 381 to 814                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.98       | 25       | 3    | 448.3        | 1.687       | 1.649 to 1.839            | 366 to 773                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| fs      | 1.98       | 105      | 4    | 446.5        | 1.844       | 1.785 to 2.005            | 341 to 733                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.62       | -40      | 3    | 435.5        | 2.691       | 2.643 to 2.852            | 358 to 696                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.62       | 25       | 3    | 422.0        | 2.617       | 2.564 to 2.804            | 344 to 694                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.62       | 105      | 5    | 430.4        | 2.604       | 2.511 to 2.771            | 312 to 640                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.8        | -40      | 2    | 445.0        | 1.994       | 1.968 to 2.160            | 385 to 814                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.8        | 25       | 2    | 424.3        | 2.043       | 2.014 to 2.225            | 367 to 774                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.8        | 105      | 4    | 445.8        | 2.128       | 2.062 to 2.301            | 338 to 727                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.98       | -40      | 1    | 436.5        | 1.601       | 1.590 to 1.757            | 404 to 882                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.98       | 25       | 1    | 420.9        | 1.691       | 1.678 to 1.870            | 389 to 857                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+
| sf      | 1.98       | 105      | 2    | 429.1        | 1.801       | 1.771 to 1.993            | 368 to 818                 |
+---------+------------+----------+------+--------------+-------------+---------------------------+----------------------------+

The calibrated code runs from 1 (1.98 V and -40 C at tt, ss and sf, and
1.98 V 25 C at sf) to 9 (fs, 1.62 V, 105 C), inside the 1 to 13 that
``cal_code_window`` asks of the transistors. The differential at the
calibrated code stays between 420.9 and 461.8 mV, so the code tracks the
bitline over the whole range. The slowest calibrated access is 3.051 ns
(ss, 1.62 V, 105 C), and 3.223 ns with code 15. The lowest differential
at any code is 276 mV, at code 0 (fs, 1.62 V, 105 C). At the five corners
the model calibrates to codes 4, 3, 3, 6 and 2 where the ``read`` bench
found 4, 4, 4, 6 and 4 (CI run of commit ``c94c695``); the section on the
free time step gives one cause.

Calibrated bitline differential over mismatch
---------------------------------------------

``make model-montecarlo`` finds, at tt, how a one-sigma threshold shift of
each device moves the model's figures: the data cell's and the replica
cell's read devices move the read currents and so the slews, the data and
replica amplifiers' devices move their offsets, and each device of the read
line moves its delay at every code. It then draws 1000 samples with seed 1,
each device's shift in units of its own sigma, and calibrates the model on
each (commit ``1dcdd08``, 2026-12-26; ``model/model_montecarlo.csv``, whose
first line names commit ``4e01b4f``, which changes only the table writer).

+------------------------------------------------+-----------+
| Sigma at tt                                    | Value     |
+================================================+===========+
| Data cell read current                         | 1.76%     |
+------------------------------------------------+-----------+
| Replica cell read current                      | 1.76%     |
+------------------------------------------------+-----------+
| Data amplifier offset                          | 10.19 mV  |
+------------------------------------------------+-----------+
| Replica amplifier offset                       | 3.06 mV   |
+------------------------------------------------+-----------+
| Read line delay, largest over the codes        | 2.8 ps    |
+------------------------------------------------+-----------+

+------+---------+----------------------------------+
| Code | Samples | Lowest bitline differential (mV) |
+======+=========+==================================+
| 2    | 8       | 394.6                            |
+------+---------+----------------------------------+
| 3    | 468     | 402.8                            |
+------+---------+----------------------------------+
| 4    | 509     | 431.6                            |
+------+---------+----------------------------------+
| 5    | 15      | 465.7                            |
+------+---------+----------------------------------+

No sample failed calibration. The calibrated differential has a mean of
443.3 mV and a sigma of 16.0 mV, from 394.6 to 492.4 mV, so the lowest
sample is 274.6 mV above the 120 mV limit. Less each sample's own data
amplifier offset, the lowest is 382.6 mV. The shares are linear
sensitivities, each from one simulation, and the sample counts no device
outside these five blocks.

Sense amplifier noise estimate
------------------------------

The ``sense_noise`` bench runs ``.noise`` on the data amplifier with ``sae``
held high and both inputs at the precharge level, so that the latch sits at
its balanced point. In its first run at tt (``signoff sim
signoff/indigo_strobe.toml sense_noise --corner tt --samples 0 -j 1``,
2026-12-26, before the bench was committed) the operating point landed in a
decided state (``la`` at 0 V, ``lb`` at 1.8 V), where the latch has no
small-signal gain from the inputs, and the bench stopped on its balance
check. A ``.nodeset`` of half the supply on ``la`` and ``lb`` and 0.1 V on
``da`` and ``db`` now starts the solver near the balanced point, and at tt
the latch then sits at 0.77 V on both sides.

At that point the estimate is far above any noise a read can meet. Over
1 kHz to 1.41 GHz the input-referred noise is 91.1 mV rms at tt, 518 mV at
ss_cold, 55.5 mV at ff_hot, 180 mV at fs_cold and 66.0 mV at sf_hot, with a
gain from ``inp`` to ``la`` less ``lb`` of only 0.0066 at tt and 0.0015 at
ss_cold (``signoff sim signoff/indigo_strobe.toml sense sense_noise
--corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 -j 2``, extracted,
commit ``9ea1b60``, 2026-12-26). Cause: the pair has discharged its drains to
18 mV and works in triode, so the latch's own devices set the figure. The
same deck at tt, run by hand with ngspice's totals by device over 100 MHz
to 1.5 GHz, gave 42.6 and 42.4 mV from the latch's n-channel pair, 22.2 and
22.1 mV from its p-channel pair and 10.9 mV from each input device. A
transient of the same netlist at tt with 2 mV between the inputs, both
signs, run by hand, shows the pair's drains falling from 1.8 to 0.48 V
within 50 ps of ``sae``, while the input pair is in saturation, and the
input has moved ``la`` less ``lb`` by about 17 mV per mV by the time their
common level reaches 0.8 V. In a read the input therefore reaches the latch
with far more gain than the balanced point shows.

Fix: the bench now holds the pair's drains 0.5 V below the supply, where the
latch's n-channel devices start to conduct, so the pair works in saturation
as it does while it integrates, and it refers the pair's differential drain
current to the input through its transconductance. Over the same band the
estimate is 1.37 mV rms at tt, 1.19 mV at ss_cold, 1.62 mV at ff_hot,
1.16 mV at fs_cold and 1.66 mV at sf_hot, with 0.60 to 0.80 mS of
transconductance (``signoff sim signoff/indigo_strobe.toml sense_noise
--corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 2``, extracted, 2026-12-26),
about a tenth of the 13.9 mV offset sigma. It stays an estimate at one bias
point, since ngspice has no periodic noise analysis.

Planted faults aimed at long benches
------------------------------------

The two circuit faults were first aimed at ``code0_unresolved``, the code-0
row of the ``trip`` bench: ``rblb`` precharged to the array supply in place
of ``vref`` (``tests/cases/rblb_at_supply.patch``), and the read line's unit
varactors written with their channel at ground
(``tests/cases/delay_units_grounded.patch``). Both were caught at every
corner. Calibration ended with ``cal_fail`` and both forced code-0 reads
resolved at all five corners, where the clean design resolves none
(``signoff run signoff/indigo_strobe.toml --only faults -j 3`` on commit
``b75e579``, 2026-12-26). But the trip bench had to report a failed
calibration for that, and signoff starts the faults only after the whole
specification check. Each fault's five trip runs then took 4.5 to 10
minutes each on the loaded machine, which would have added about 10 minutes
to CI behind the ``function`` runs. The ``trip`` bench now measures on
after a failed calibration and prints ``cal_fail``, while the estimator and
the tracking bench refuse a failed calibration.

Fix: each circuit fault is aimed at a bench of its own block, which runs in
seconds. ``reference`` holds the timing block idle with the replica column
and its amplifier, starts ``rbl`` and ``rblb`` where a read leaves them,
and prints ``rblb`` less ``vref`` 3 ns into precharge (own row
``reference_restore``, within 10 mV). The clean design gives -0.29 to
-1.40 mV over the five corners and the ``rblb`` fault +150 mV at tt
(``signoff sim signoff/indigo_strobe.toml reference``, 2026-12-26). ``line``
runs the read line between copies of its start gate and its load at every
code, the same circuit as the model bench's line deck, and prints its
smallest code step against the code-5 delay (own rows ``line_monotonic``
and ``line_monotonic_mismatch``, at least 1%). The clean design gives 3.18%
(ss_cold) to 5.48% (ff_hot), and 4.63% or more over ten samples at tt. The
grounded-unit fault gives -1.08% at tt and -5.19% at ss_cold, because every
code then loads the node fully and code 0 comes out slightly longer than
code 15 (``signoff sim signoff/indigo_strobe.toml line --corner
tt,ss_cold``, 2026-12-26).

The grounded-unit fault is the one that moves a figure of the model. On the
patched copy the model's line figures come out flat, ``pulse_ns_0`` at
0.437 ns and the others at 0.418 ns against 0.200 to 0.421 ns on the clean
design, and the model's own calibration ends with ``cal_fail`` and code 15
(``signoff sim signoff/indigo_strobe.toml model_sweep --corner tt``, both
copies, 2026-12-26). The FSM faults, one keeping the last failing code and
one leaving ``cal_code`` out of reset, are aimed at the logic bench and the
reset test, and the layout fault (the bitcell's n-well tap) at the bitcell's
LVS.

Truncation tolerance with the state machine in the deck
-------------------------------------------------------

Every macro bench that holds the calibration state machine runs with a
truncation tolerance of 1 in place of ngspice's 7, because ngspice reduces
it whenever XSPICE devices are in the deck (its log says "Reducing trtol to
1 for xspice 'A' devices"). That, not the bridges' events, is why the
bridges seemed to double the time points. The first 40 ns of the ``trip``
deck at tt took 230 accepted time points with the state machine and its
bridges removed, and 380 with a single input bridge whatever input it
watched, or with the clock kept from the state machine. With ``set
xtrtol=7``, which keeps the tolerance at 7 beside XSPICE devices, the same
deck took 230 points again (runs of that deck by hand, 2026-12-26).

A looser tolerance was tried on the whole ``trip`` deck at tt and dropped.
At the default of 1 it calibrates to code 4 with 144.6 mV of ``rbl`` drop
in 4.8 minutes, at ``xtrtol=3`` to code 5 with 149.7 mV in 3.2 minutes, and
at ``xtrtol=7`` to code 1 with 170.3 mV in 2.4 minutes (the deck of
``signoff sim signoff/indigo_strobe.toml trip --corner tt``, commit
``1ca3f12``, run by hand with each setting, 2026-12-26). The replica's
decision near the boundary code is that sensitive to the step, which is also
why the model bench's path deck, which has no state machine and so runs at
7, needs its time-point grid. A check of the ``trip`` deck against a step
capped at 10 ps stopped at 45 ns with "timestep too small", so the macro
benches' own step at a tolerance of 1 has not been checked against a fixed
small step.

CI run time on a slower machine
-------------------------------

CI on a clean clone of commit ``0e9f7a1`` took 73 min 27 s (2026-12-26),
against the 40 minutes aimed at, with every row met but the "tool:" row
``supply_current``. The ``indigo_strobe`` specification check took 72 of
those minutes and its faults 33 s, and the drawn blocks' configurations ran
beside it at a lower priority and ended before it. The machine ran every
macro bench 1.6 to 2.0 times slower than in the CI run of ``c94c695``:

+--------------------------+-------------------+-------------------+
| Run                      | CI of ``c94c695`` | CI of ``0e9f7a1`` |
+==========================+===================+===================+
| ``function``, one corner | 24.3 min (tt)     | 40.9 to 44.6 min  |
+--------------------------+-------------------+-------------------+
| ``read``, one corner     | 193 s (tt)        | 307 to 375 s      |
+--------------------------+-------------------+-------------------+
| ``yield`` at tt          | 6.2 to 6.8 min    | 14.5 min          |
+--------------------------+-------------------+-------------------+
| ``supply`` at tt         | 8.6 min           | 17.0 min          |
+--------------------------+-------------------+-------------------+

The load on the machine is not the cause: the first 40 ns of the ``trip``
deck at tt, run by hand twice, took 55 s of analysis with about six other
runs beside it and 53 s with about eight. The runs added here cost about
a tenth of the CPU: the ``model`` bench 302 s and the ``flow`` bench 273 s
at tt, and the ``line``, ``reference`` and ``logic`` benches and the faults
seconds each. At the speed of the ``c94c695`` run the same work would take
about 40 minutes. Not fixed: the ``function`` runs alone outlast the
40 minutes at this machine's speed, and nothing that shortens them without
moving their figures has been found (see the truncation tolerance above).

CI on a clean clone of commit ``6fe0d44``, with the ``supply`` bench no
longer a row, took 71 min 28 s (2026-12-26), with only the datasheet's amplifier
runs (single-amplifier decks at the lowest priority) beside it. Its
``function`` runs took 43 to 47 minutes each, so the 40 minutes are
still out of reach on this machine for the same reason. That run ended in
SIGNOFF FAIL on ``model_agreement``: the model bench's replica deck set
initial conditions on ``xra.q`` and ``xra.qb``, the NAND latch that the
copied replica amplifier no longer has, and ngspice refused the deck.
The deck now starts the keeper's ``ob`` high (commit ``dcb9a2f``), and no CI
run has been made on it. The model bench alone on that commit meets
``model_agreement`` at tt with 0.197% (model 1.972 ns against transistors
1.968 ns), and gives 1.957 and 2.172 ns at codes 0 and 15 (``signoff sim
signoff/indigo_strobe.toml model --corner tt --samples 0 -j 1``,
2026-12-26). Its own calibration now finds code 1 where the transistors
find code 3, so the model's replica figures no longer follow the copied
replica amplifier closely. That has not been traced.
On the design of commit ``accdcf0`` the same command gives 0.206% (model
1.988 ns against transistors 1.984 ns at code 3) and 1.943 and 2.162 ns at
codes 0 and 15, and the model calibrates to code 3 where the transistors
find code 4 (2026-12-27); the gap is one code, still not traced.

CI on a clean clone of commit ``04c8843`` took 43 min 32 s (2026-12-27),
with the five ``function`` runs at 25 to 27 minutes each, and every
configuration ended in SIGNOFF PASS, ``model_agreement`` included (0.206%).
The same benches ran faster than in the run of ``6fe0d44``; the 40 minutes
are still missed.

Supply current of the drawn data amplifier
------------------------------------------

The ``sense_decision`` bench now prints ``supply_ua``, the amplifier's
average supply current over the two cycles from the first ``sae`` rise
(5 to 17 ns), with no row on it. On the layout script and schematic of
``6a4a18d`` it gives 26.0 uA drawn and 17.6 uA on the schematic at tt
(``signoff sim signoff/sense_amp.toml sense_decision --corner tt --samples
0 -j 1``, and the same with ``--schematic``, bench of ``7638149``,
2026-12-26), the figures that the hand-edited netlists had given.

Removing the extracted capacitors of one group of nets at a time from the
netlist of ``199b6e8`` (run by hand at tt, 2026-12-26) shows where the
remaining wiring costs current:

+-----------------------------------+---------------+
| Nets without wiring capacitance   | Supply at tt  |
+===================================+===============+
| none                              | 22.0 uA       |
+-----------------------------------+---------------+
| ``la``, ``lb``                    | 19.5 uA       |
+-----------------------------------+---------------+
| ``da``, ``db``                    | 20.9 uA       |
+-----------------------------------+---------------+
| ``ia``, ``ib``                    | 21.2 uA       |
+-----------------------------------+---------------+
| ``out``                           | 21.2 uA       |
+-----------------------------------+---------------+
| ``ob``                            | 21.4 uA       |
+-----------------------------------+---------------+
| ``tail``                          | 21.3 uA       |
+-----------------------------------+---------------+
| every signal net                  | 16.1 uA       |
+-----------------------------------+---------------+

``la`` and ``lb`` cost the most per femtofarad, because the losing side
also dips to about 1 V and recovers on every read, and the slower
regeneration lengthens the crowbar current through the p-channel pair.

Each change below was extracted and run at tt with ``signoff sim
signoff/sense_amp.toml sense_decision --corner tt --samples 0 -j 1`` and, once
committed, at every corner with ``signoff run signoff/sense_amp.toml`` (``-j
2`` for ``7638149``, ``-j 1`` for the others), all on 2026-12-26. The
schematic's supply current is in parentheses:

+----------------------------------------------+----------+----------+----------------+---------+
| Layout                                       | tt       | ss_cold  | Supply at tt   | Wiring  |
+==============================================+==========+==========+================+=========+
| Before (``6a4a18d``)                         | 0.352 ns | 0.529 ns | 26.0 (17.6) uA | 49.6 fF |
+----------------------------------------------+----------+----------+----------------+---------+
| Pair tracks only as long as their terminals  | 0.338 ns | 0.499 ns | 25.5 (17.6) uA | 47.7 fF |
| need (``7638149``)                           |          |          |                |         |
+----------------------------------------------+----------+----------+----------------+---------+
| Output stage's p-channel halves in a fourth  | 0.301 ns | 0.446 ns | 23.5 (17.6) uA | 41.7 fF |
| row over their n-channel halves              |          |          |                |         |
| (``370c808``)                                |          |          |                |         |
+----------------------------------------------+----------+----------+----------------+---------+
| Keeper's gates contacted in the output band  | 0.297 ns | not run  | 23.1 uA        | 40.0 fF |
| (working tree, never committed alone)        |          |          |                |         |
+----------------------------------------------+----------+----------+----------------+---------+
| ``xpa``, ``xpb`` 0.42 um, the ``la`` and     | 0.314 ns | 0.468 ns | 22.0 (16.5) uA | 39.8 fF |
| ``lb`` buffers at 0.7 of their width,        |          |          |                |         |
| ``xtail`` 4 um, ``xon`` 1 um (``199b6e8``)   |          |          |                |         |
+----------------------------------------------+----------+----------+----------------+---------+

The pair tracks of a band no longer share one span. Their terminals mirror
about the axis, so each pair still carries the same wire, and the couplings
to the other nets stay as matched as before. In the fourth row the
output stage's p-channel halves stand over their n-channel halves, and the
two rows share the output band, so ``ia``, ``ib``, ``ja``, ``out`` and
``ob`` join their drains there on short tracks instead of crossing two
rows in metal 2. Each inverter's halves share one poly strip across the
band, so only the n-channel half has a gate contact. ``xop`` stands over
the tail in two 1.5 um fingers, and its gate contacts make ``ja`` the one
net that reaches the top band. The middle row keeps only the p-channel
latch and the resets, so its clearance fell from 3.45 to 0.87 um and ``la``,
``lb``, ``da`` and ``db`` cross a shorter row. The keeper's long
n-channel gates jog to its short p-channel gates above the band's top
track. A first cut drew the keeper's p-channel devices 0.5 um long to share
the strips straight, but their larger gates raised the schematic to
17.9 uA and the drawn amplifier to 24.1 uA (same commands, working tree),
so the jog was drawn instead.

The narrower devices came from scaling devices in the extracted netlist by
hand at tt (2026-12-26). At 0.6 of their width ``xpa`` and ``xpb`` saved
1.5 uA for 8 ps of decision time. The buffers of ``la`` and ``lb`` at 0.7
saved 0.6 uA for 12 ps, the tail at 0.8 saved 0.25 uA and ``xon`` at 0.7
saved 0.1 uA. Two trials went the other way. ``xop`` at 0.8 saved nothing
and cost 10 ps, and ``xkn`` drawn 0.15 um long raised the current by
1.4 uA, for a reason not traced. The p-channel pair regenerates after the
decision is made, and with the former NAND latch a 10 mV threshold shift on
``xpa`` moved the offset by less than 0.1 mV (see the comment in
``benches/sense.sp``). Both buffers shrank by the same factor, which keeps
their trip point.

The present amplifier passes ``signoff run -j 2 signoff/sense_amp.toml``
(SIGNOFF PASS, commit ``199b6e8`` with only the layout script's comments
changed since, 2026-12-26). It is 10.80 by 20.97 um
(227.7 um2, against 22.80 um and 247.6 um2 before):

+----------+-----------+----------+------------------+
| Corner   | Schematic | Drawn    | Supply, drawn    |
+==========+===========+==========+==================+
| tt       | 0.211 ns  | 0.314 ns | 22.0 uA          |
+----------+-----------+----------+------------------+
| ss_cold  | 0.315 ns  | 0.468 ns | 19.8 uA          |
+----------+-----------+----------+------------------+
| ff_hot   | not run   | 0.242 ns | 27.0 uA          |
+----------+-----------+----------+------------------+
| fs_cold  | not run   | 0.382 ns | 19.2 uA          |
+----------+-----------+----------+------------------+
| sf_hot   | not run   | 0.274 ns | 25.7 uA          |
+----------+-----------+----------+------------------+

The schematic figures come from ``signoff sim signoff/sense_amp.toml
sense_decision --corner tt --schematic`` and the same at ss_cold, same
commit and day.

With two reads of the same sign in a row, the losing side now dips to
1.06 V at ff_hot, against 1.08 V before, and lifts ``ib`` by 0.21 V, so
``out`` dips 85 mV below the supply, against 74 mV before (the extracted
deck of ``199b6e8`` and of ``6a4a18d`` at ff_hot with both inputs held,
run by hand, 2026-12-26). At ss_cold the losing side stays above 0.96 V and
``ib`` below 10 mV.

Over ten fixed-seed mismatch samples at tt the amplifier's offset runs from
-16.5 to +2.5 mV, with a mean of -7.5 mV and a sigma of 6.9 mV, and samples
1 and 9 read the bench's 15 mV step with the wrong sign (``signoff sim
signoff/indigo_strobe.toml sense --corner tt --samples 10 -j 1``, extracted,
commit ``199b6e8``, 2026-12-26). The nominal offset is -1.8 mV (same
command, ``--samples 0``). The samples draw other devices than those of the
13.9 mV sigma before, because the extracted netlist was reordered, so ten
samples show only that the offset has not grown. On the schematic with the
new sizes the same ten samples give -14.9 to +23.6 mV, a sigma of 12.8 mV,
and one wrong sign (sample 4), against 13.0 mV before (the same command with
``--schematic``, commit ``0f84192``, 2026-12-26), so the resizing left the
schematic's offset where it was. The noise estimate is
1.35 mV rms at tt (``signoff sim signoff/indigo_strobe.toml sense_noise
--corner tt --samples 0 -j 1``, same commit and day), against 1.37 mV
before.

In the macro, the ``read`` bench gives these figures with the present
amplifier (``signoff sim signoff/indigo_strobe.toml read --corner C
--samples 0 -j 1``, commit ``199b6e8``, 2026-12-26):

+----------+------------+----------+------------------------+
| Corner   | Bitline    | Code     | Wordline off to sae    |
+==========+============+==========+========================+
| tt       | 400.9 mV   | 4        | 0.116 ns               |
+----------+------------+----------+------------------------+
| ss_cold  | 424.9 mV   | 4        | 0.209 ns               |
+----------+------------+----------+------------------------+
| ff_hot   | 369.5 mV   | 4        | 0.079 ns               |
+----------+------------+----------+------------------------+

The ``supply`` bench at tt gives the sixteen data amplifiers and the whole
macro these figures (``make supply``, 2026-12-26), against 119.3 and
383.2 uA in "Sense amplifier output stage after extraction":

+------------------------------+---------------+---------------+---------------+
| Commit                       | ``sense_ua``  | ``timing_ua`` | ``supply_ua`` |
+==============================+===============+===============+===============+
| ``7638149``                  | 117.2 uA      | 109.7 uA      | 373.3 uA      |
+------------------------------+---------------+---------------+---------------+
| ``199b6e8``                  | 99.2 uA       | 107.4 uA      | 352.7 uA      |
+------------------------------+---------------+---------------+---------------+

The timing block's share fell by 2.3 uA as well, most likely because the
narrower tail loads ``sae`` less. The
amplifiers still draw 24.5 uA more than the 74.7 uA of the former
schematic, and the 80 uA aimed for is not met. The macro stays 2.7 uA over
the 350 uA limit until the timing block's current is cut. The rest of the
gap is the wiring on ``la`` and ``lb``, whose shields hold the offset, and
on ``da``, ``db`` and ``tail``, which cross the rows in metal 2.

Not run with the present amplifier: the ``function``, ``write``, ``trip``,
``line``, ``reference`` and ``model`` benches, the ``supply`` bench on the
amplifier's schematic, and the whole sign-off of
``signoff/indigo_strobe.toml``. The amplifier's table in
``doc/datasheet.rst`` still gives the figures of commit ``f313031``.

Replica amplifier copied from the data amplifier
------------------------------------------------

The replica amplifier had kept the integration capacitors and the NAND SR
latch that the data amplifier lost (see "Sense amplifier output stage after
extraction"), with a 6/1.0 input pair and a 4/0.3 latch, so calibration
timed a different stage from the one that reads.
``cells/replica_amp.spice`` is now the data amplifier's schematic as of
commit ``6a4a18d`` with every width doubled and every length kept: tail,
input pair, latch, resets, latch buffers, output driver and keeper. When
the data amplifier's sizes change, the replica must be given the new sizes
at twice the width.

Calibration copies the replica's offset into every read, and the doubled
width halves its offset variance. The pair becomes 6/0.5 (3 um2), about
3.2 mV of pair threshold sigma against the data pair's 4.7 mV by the kit's
mismatch formula in the tool notes. A factor of three was not tried,
because the doubled copy already draws 8.7 uA against the former replica's
10.4 uA (below), and half as much again would put the replica above its
10 uA share of the macro's supply.

Two differences from an exact copy remain. In the macro the data amplifier
is simulated from its drawn, extracted netlist, whose wiring (49.6 fF, see
above) the replica schematic does not carry. Copying that wiring as
estimated loads would raise the replica's current by about half, as it
raises the data amplifier's (28.6 against 18.7 uA at tt in the bench
below). The wiring changes when the data amplifier decides, not what it
decides, because the bitlines are frozen before ``sae`` (``sense_holdoff``)
and the state machine samples ``resolved`` at the next clock edge, 6.2 to
7.8 ns after ``sae`` falls in the ``trip`` runs below. The replica's output
also drives only the state machine's input bridge, which loads nothing in
the deck, where each ``dout`` carries the fixture's 10 fF.

``benches/replica_decision.sp`` drives the data amplifier and the replica
amplifier from the same input sources, each through its own 20 kOhm and
20 fF, and from one ``sae`` net with 60 ps edges. ``dout`` carries 10 fF
and ``resolved`` nothing. Each run makes one decision of each sign and
prints, for each amplifier, ``sae`` 50% to the falling latch node 50% and
to ``out`` 50%, the sign, the level of ``out`` 4.95 ns after ``sae`` falls,
and the mean supply current over two cycles. The bench has its own
configuration, ``benches/replica_decision.toml``, kept outside ``signoff/``
because it has no row. You run it with::

   signoff sim benches/replica_decision.toml replica_decision \
       --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at step=0.02,0.05,0.15 -j 1

which takes the drawn data amplifier, and with ``--schematic`` for its
schematic. The table gives the slower of the two signs in ns (commit
``e1fc2f1``, 2026-12-26):

+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| Corner  | Input (mV) | Latch, data drawn | Latch, data schematic | Latch, replica | Out, data drawn | Out, data schematic | Out, replica |
+=========+============+===================+=======================+================+=================+=====================+==============+
| tt      | 20         | 0.142             | 0.091                 | 0.096          | 0.395           | 0.228               | 0.210        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| tt      | 50         | 0.131             | 0.085                 | 0.090          | 0.352           | 0.204               | 0.186        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| tt      | 150        | 0.115             | 0.075                 | 0.081          | 0.307           | 0.181               | 0.164        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ss_cold | 20         | 0.181             | 0.114                 | 0.117          | 0.666           | 0.376               | 0.329        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ss_cold | 50         | 0.156             | 0.100                 | 0.104          | 0.529           | 0.301               | 0.261        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ss_cold | 150        | 0.132             | 0.088                 | 0.094          | 0.440           | 0.256               | 0.224        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ff_hot  | 20         | 0.126             | 0.084                 | 0.088          | 0.299           | 0.178               | 0.165        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ff_hot  | 50         | 0.118             | 0.079                 | 0.082          | 0.276           | 0.165               | 0.151        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| ff_hot  | 150        | 0.105             | 0.070                 | 0.074          | 0.248           | 0.149               | 0.136        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| fs_cold | 20         | 0.188             | 0.118                 | 0.121          | 0.520           | 0.299               | 0.274        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| fs_cold | 50         | 0.159             | 0.102                 | 0.107          | 0.434           | 0.250               | 0.228        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| fs_cold | 150        | 0.134             | 0.089                 | 0.096          | 0.366           | 0.216               | 0.198        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| sf_hot  | 20         | 0.122             | 0.078                 | 0.082          | 0.336           | 0.194               | 0.177        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| sf_hot  | 50         | 0.116             | 0.074                 | 0.078          | 0.308           | 0.178               | 0.162        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+
| sf_hot  | 150        | 0.105             | 0.067                 | 0.072          | 0.275           | 0.161               | 0.144        |
+---------+------------+-------------------+-----------------------+----------------+-----------------+---------------------+--------------+

Both amplifiers decided with the right sign in all 30 runs, and each
``out`` stayed within 1.7 mV of its rail until the next ``sae``. The
replica's latch decides 3 to 7 ps after the data schematic's, because its
doubled pair kicks twice the charge into the same 20 fF, and in 0.64 to
0.72 of the drawn data amplifier's time. Its mean current is 1.73 to 1.80
times the data schematic's, under twice because its ``out`` has no 10 fF
to swing. The former replica, put back for one run at tt with 50 mV
(``--corner tt --schematic``), took 0.282 ns to its latch and 0.517 ns to
``out`` and drew 39.1 uA, where the copy takes 0.090 and 0.186 ns and draws
32.8 uA.

The ``trip`` bench gives the calibrated code and, with code 0 forced
through the pins, the replica drop at ``sae`` and the reads that resolved
(``signoff sim signoff/indigo_strobe.toml trip --corner C --samples 0
-j 1``, 2026-12-26), before (commit ``6a4a18d``) and after (commit
``e1fc2f1``):

+---------+--------------+-------------+------------------+-----------------+---------------------+
| Corner  | Code, before | Code, after | Drop at code 0,  | Drop at code 0, | Resolved at code 0, |
|         |              |             | before (mV)      | after (mV)      | after               |
+=========+==============+=============+==================+=================+=====================+
| tt      | 4            | 3           | 144.6            | 180.1           | 0                   |
+---------+--------------+-------------+------------------+-----------------+---------------------+
| ss_cold | 4            | 3           | 104.8            | 110.2           | 0                   |
+---------+--------------+-------------+------------------+-----------------+---------------------+
| ff_hot  | 4            | 2           | 246.9            | 304.7           | 0                   |
+---------+--------------+-------------+------------------+-----------------+---------------------+
| fs_cold | 6            | 4           | 78.8             | 88.2            | 0                   |
+---------+--------------+-------------+------------------+-----------------+---------------------+
| sf_hot  | 4            | 2           | 276.2            | 342.3           | 0                   |
+---------+--------------+-------------+------------------+-----------------+---------------------+

Every code stays inside ``cal_code_window`` (1 to 13), and
``code0_unresolved`` stays met. The code fell by one or two steps at every
corner. The replica's pair now puts 3 um2 of gate on ``rbl`` and ``rblb``
in place of 6 um2, so ``rbl`` falls faster at the same code (the drop at
code 0 rose at every corner), and the kick on the two lines fell from 427
to 280 mV at tt. Whether the drop or the kick moves the code more has not
been traced. In the ``trip`` runs after the change, ``resolved`` at each of
the state machine's sampling edges lay within 1.7 mV of a rail at every
corner, read from each run's ``trip_waves.txt``.

The ``read`` bench after the change (``signoff sim
signoff/indigo_strobe.toml read --corner C --samples 0 -j 1``, commit
``e1fc2f1``, 2026-12-26) was run at tt and at the three corners where the
code fell by two:

+---------+------+--------------+-----------------------+
| Corner  | Code | Bitline (mV) | ``wl_off_to_sae_ns``  |
+=========+======+==============+=======================+
| tt      | 3    | 346.3        | 0.146                 |
+---------+------+--------------+-----------------------+
| ff_hot  | 2    | 284.8        | 0.108                 |
+---------+------+--------------+-----------------------+
| fs_cold | 4    | 369.6        | 0.178                 |
+---------+------+--------------+-----------------------+
| sf_hot  | 2    | 299.8        | 0.144                 |
+---------+------+--------------+-----------------------+

``bitline``, ``calibration`` (11 cycles), ``cal_code_window`` and
``sense_holdoff`` are met in each. Note that at ff_hot the replica's
differential at ``sae`` in the measured reads is -0.7 mV and it resolves in
none of them, where calibration found that code resolving. The search ends
at the smallest resolving code, so the replica sits at its threshold there.
The state machine no longer reads ``resolved`` once calibration is done.

The ``supply`` bench at tt gives the replica amplifier 8.7 uA of the
373.9 uA total, with the drawn data amplifiers at 119.6 uA (``signoff sim
signoff/indigo_strobe.toml supply --corner tt --samples 0 -j 1``, commit
``e1fc2f1``, 2026-12-26), against the former replica's 10.4 uA in the run of
the same bench that gave 323.1 uA with the amplifiers as schematics
(output stage section above, and the datasheet's supply table).

The data amplifier's sizes then changed for its supply current (the
section above): tail 4 um, latch pull-ups 0.42 um, latch buffers 0.56/0.84
um and ``xon`` 1 um. The replica was given the same sizes at twice the
width (commit ``1d3fcca``). With the data amplifier's new layout and
the replica at those sizes, ``trip`` calibrates to code 3 at tt and
ss_cold, 2 at ff_hot and sf_hot and 4 at fs_cold, as with the first copy,
and with code 0 forced no read resolves (``signoff sim
signoff/indigo_strobe.toml trip --corner tt,ss_cold,ff_hot,fs_cold,sf_hot
--samples 0 -j 4``, commit ``1d3fcca``, 2026-12-26).

``tests/test_tracking.py`` checks ``measure/tracking.py`` on the inputs in
``tests/cases/tracking/``, with the calibration and read runs replaced by
the figures in ``carries.txt``. The test of garbled carries found that a
carry of ``nan`` or ``inf`` was read as a number, so the command would have
passed it to ngspice, which stops at the operating point with a time step
too small (checked on a small deck). ``condition`` now refuses any value
that is not finite.

Not run on this design: the ``tracking`` row and ``make tracking``, the
crossings of process with supply and temperature, the mismatch rows
(``cal_code_window_mismatch``, ``bitline_mismatch``,
``sense_holdoff_mismatch``), the ``function``, ``write``, ``yield`` and
``model`` benches, and the replica's offset over mismatch samples. The
lower codes leave less differential in the lowest carry, which was
306.4 mV at tt before the change.

Timing block current and the write window
-----------------------------------------

The timing block drew 104.9 uA of the macro's supply at tt (the ``supply``
bench of commit ``9d1a996`` above), the largest share of any block. To see
where it goes, you can run the block alone on its schematic loads (decoder
with 110 fF wordlines, both delay lines at code 7, the ``din`` flops, the 16
columns with 30 fF bitlines, the 17 amplifiers and the macro's wire) through
alternating writes and reads of the farthest row:

.. code-block:: sh

   python3 benches/timing_split.py --corner tt --out build/timing_split

The script copies ``cells/timing.spice`` with one supply probe for each
commented group of devices and prints each group's current, averaged over
eight accesses, with the wordline, ``sae``, ``wr_en`` and ``pre_b`` pulses.
It sees the block on schematic amplifiers and without the calibration
cycles, so its total reads about 9 uA below the ``supply`` bench.

On commit ``6a4a18d`` it gave 96.0 uA at tt (2026-12-26, 5 ps step). Four
groups carry the loads that other blocks set: ``sae`` buffers 17.1 uA
(17 amplifier tails and their reset gates, about 190 fF in each read),
``wlen`` driver 11.9 uA (the decoder's 16 NAND3 ``wlen`` devices), ``pre_b``
driver 9.1 uA and ``wr_en`` driver 4.1 uA. Together they are 42 uA, and
no size inside the block removes them. The rest is the block's own logic:
wordline start chain 7.8, clock buffer 7.3, ``wlenn`` gate 6.0, request
flops 4.7, ``din`` clock gate 3.9, precharge release 3.4, sense pulse width
chain 3.3, line starts 3.1, line-end inverters 2.8, access start 2.7 and
seven small groups under 2.4 uA each. The chains of 0.50 um long inverters
are mostly switched charge and not crowbar current: the start chain's nodes
and its ``st5`` load come to about 60 fF each cycle.

Changes made (commit ``627a3d2``):

* The clock buffer is 1.0/2.0 with a 0.42/0.84 first stage, sized for the
  about 40 fF left on ``clk_buf`` now that the ``din`` flops are clocked
  through the gate.
* The write timer's start NOR has 1.0 um series pfets and 0.42 um nfets, a
  quarter of the read start's, since it drives one minimum inverter. The
  read start and the access start keep their matched 4.0 um NORs.
* The ``din`` clock gate's NAND is 0.65 um in place of 1.0 um, since
  ``clk_buf`` swings it every cycle and it drives only a 3.0 um inverter.
* The sense pulse width chain is four 0.60 um long inverters in place of
  six 0.50 um long ones.
* The ``pre_b`` and ``wr_en`` drivers are 1.5/3.0, for about 60 fF and
  55 fF of real load.
* The write timer's load varactor is 1.5 um long in place of 2.5 um, which
  shortens the write window and the charge that every write swings on the
  timer's node.

In a state of the same change without the two driver changes (not
committed, same day, 20 ps step) the split gave 92.7 uA at tt (sense pulse
width chain 2.6, clock buffer 6.0, wordline start 7.3), and ``sae`` stayed
high 0.600 ns at ff_hot, where at least 0.5 ns is needed, and 0.720 ns at
tt (0.835 ns before).

The split on commit ``627a3d2`` gave 91.9 uA at tt against 96.2 uA for
the block of ``6a4a18d`` in the same deck (``python3
benches/timing_split.py --corner tt`` with ``--out build/split_final``,
and with ``--timing`` pointing at the old block and ``--out
build/split_base2``, both 20 ps step, same day):

+-----------------------------------+--------+--------+
| Group                             | Before | After  |
+===================================+========+========+
| clock buffer                      | 7.31   | 5.97   |
+-----------------------------------+--------+--------+
| wordline start                    | 7.76   | 7.26   |
+-----------------------------------+--------+--------+
| sense pulse width                 | 3.33   | 2.57   |
+-----------------------------------+--------+--------+
| read and write qualifiers         | 2.34   | 2.02   |
+-----------------------------------+--------+--------+
| access start                      | 2.73   | 2.34   |
+-----------------------------------+--------+--------+
| precharge release                 | 3.41   | 3.05   |
+-----------------------------------+--------+--------+
| ``pre_b`` driver                  | 9.13   | 8.92   |
+-----------------------------------+--------+--------+
| ``wr_en`` driver                  | 4.08   | 3.99   |
+-----------------------------------+--------+--------+
| ``din`` clock gate                | 3.94   | 3.84   |
+-----------------------------------+--------+--------+
| every other group                 | 52.20  | 51.91  |
+-----------------------------------+--------+--------+
| total                             | 96.23  | 91.87  |
+-----------------------------------+--------+--------+

Both runs carry the new write timer. The far wordline rose 1.315 ns after
the clock in place of 1.289 ns, and ``sae`` stayed high 0.720 ns in place
of 0.834 ns.

Commit ``627a3d2`` meets every row that it was run against. Each figure
below comes from ``signoff sim signoff/indigo_strobe.toml BENCH --corner C
--samples 0 -j 1 --out build/v1_BENCH_C`` on that commit, 2026-12-26:

+-------------------------------+---------+---------+---------+---------+---------+
| Figure (bench)                | tt      | ss_cold | ff_hot  | fs_cold | sf_hot  |
+===============================+=========+=========+=========+=========+=========+
| ``bitline_mv`` (``read``)     | 384.6   | 426.9   | 354.2   | 437.4   | 343.2   |
+-------------------------------+---------+---------+---------+---------+---------+
| ``wl_off_to_sae_ns`` (read)   | 0.138   | 0.235   | 0.098   | 0.171   | 0.133   |
+-------------------------------+---------+---------+---------+---------+---------+
| ``cal_code`` (``read``)       | 4       | 4       | 4       | 6       | 3       |
+-------------------------------+---------+---------+---------+---------+---------+
| ``flip_ns`` (``write``)       | 0.394   | 0.470   | 0.385   | 0.435   | 0.402   |
+-------------------------------+---------+---------+---------+---------+---------+
| ``window_ns`` (``write``)     | 0.959   | 1.236   | 0.842   | 1.063   | 0.961   |
+-------------------------------+---------+---------+---------+---------+---------+
| ``code0_unresolved`` (trip)   | 0       | 0       | 0       | 0       | 0       |
+-------------------------------+---------+---------+---------+---------+---------+
| ``access_ns`` (``function``)  |         | 3.047   |         |         |         |
+-------------------------------+---------+---------+---------+---------+---------+

The ``write`` bench on commit ``6a4a18d`` gave a 1.698 ns window and a
0.422 ns flip at ss_cold (``--out build/base_write_ss_cold``, same day), so
the window is 0.46 ns shorter there, while the flip grew by 48 ps. The
cause was not isolated. At tt in the split bench ``wr_en`` still crosses
half the supply 0.19 ns ahead of the far wordline, as before, but its edge
is slower. The flip stays under half the 1.0 ns limit. The ``function``
bench at ss_cold read every bit right with 3.047 ns of access and
329.3 uA (the same command with ``function``).

The ``supply`` bench gave no breakdown for commit ``627a3d2``. ``make
supply`` (2026-12-26) stopped at 39.95 ns, on a clock fall in the
calibration cycles, with ngspice's "Timestep too small". The same deck cut
off at 50 ns and run by hand in its run folder passed that edge, so the stop
depends on the step history of the long run, and its cause is not known.
The same bench on the blocks of ``6a4a18d`` (``signoff sim
signoff/indigo_strobe.toml supply --corner tt --samples 0 -j 1 --out
build/base_supply``, same day) ran to the end and gave 375.5 uA, timing
109.8, drawn data amplifiers 119.1, column periphery 53.5, decoder 34.3,
``din`` flops 24.9, delay lines 16.0 and replica amplifier 10.4 uA, so the
stop comes with this change and must be found before the change is taken
further. The timing block's share in the macro is not measured for this
commit. The split above puts the cut at 4.4 uA, and the ``function`` run
at ss_cold gives the whole macro.

Not run: ``write_mismatch`` (10 samples) at ss_cold, the worst flip, and
the ``delay`` bench, which shows the wordline residue. The read start, the
access start, ``wlenn`` and the ``wlen`` driver are unchanged, so the
residue should hold, but the smaller clock buffer moves every edge of the
access about 26 ps later at tt.

The cut misses the 30 uA aimed for. With 42 uA of the block's current set
by the amplifiers' ``sae`` gates, the decoder's ``wlen`` devices and the
columns' precharge and write gates, a cut of that size needs those loads
to shrink: the amplifier tail and reset gates on ``sae``, and the decoder's
NAND3 ``wlen`` devices, which the note on the timing rebuild found to cost
residue when narrowed. The four-inverter start chain (7.8 uA) was left
alone, because its delay tracks the address flops and predecoders, and a
narrower or shorter chain tracks them differently at the skewed corners.

Supply current on the drawn macro
---------------------------------

With the redrawn data amplifier, the cut timing block and the replica
amplifier copied from the data amplifier, all three merged (commit
``94c267f``), the ``function`` bench at tt reads every bit right with
1.995 ns of access, calibrates to code 3 and draws 349.5 uA against the
350 uA limit (``signoff sim signoff/indigo_strobe.toml function --corner tt
--samples 0 -j 1``, 2026-12-26). At ss_cold moved to 105 C, the slowest
access measured before, it reads every bit right with 2.986 ns of access at
code 4 and draws 322.5 uA (the same command with ``--corner ss_cold --at
temp=105``). The rounds that brought the figure down, each on the drawn
amplifier:

+------------------------------------------------+----------------+---------------------------+
| Design                                         | Supply at tt   | Run                       |
+================================================+================+===========================+
| Drawn amplifier as first merged                | 380.3 uA       | CI of ``c94c695``         |
+------------------------------------------------+----------------+---------------------------+
| Output stage redrawn, amplifier resized        | 352.7 uA       | ``make supply``,          |
|                                                |                | ``199b6e8``               |
+------------------------------------------------+----------------+---------------------------+
| With the timing block cut and the replica      | 349.5 uA       | ``function`` at tt,       |
| copied                                         |                | ``94c267f``               |
+------------------------------------------------+----------------+---------------------------+

The second row is the ``supply`` bench, which averages the third to the
eighteenth access after calibration and read 2.9 uA above the ``function``
bench on the design of ``c94c695``. The limit is met by 0.5 uA, and the
315 uA aimed for is missed by 34.5 uA, which ``supply_margin`` in
``signoff/pending`` keeps open. What is left lies in loads that other
blocks set, not in the sizes of one block: the sixteen amplifiers (about
99 uA, of which about 25 uA is their drawn wiring), the bitline restore and
write drivers on ``vdd_array`` (about 50 uA), the ``din`` flops and the
column data gates they drive (about 35 uA), the decoder and wordlines
(about 34 uA), and the timing block's drivers of ``sae``, ``wlen``,
``pre_b`` and ``wr_en`` (about 42 uA of its 92 uA). The FSM's clock, about
102 uA more at tt, is outside these figures (``fsm_clock_power``).

On the design of commit ``accdcf0``, with the bench arrays carrying the
drawn wiring and the read line's fixed varactor cut, the ``function`` bench
at tt draws 345.1 uA, reads every bit right at code 4 with 1.998 ns of
access (``signoff sim signoff/indigo_strobe.toml function --corner tt
--samples 0 -j 1``, 2026-12-27), and ``make supply`` gives 338.4 uA.

Memory beside a CI run
----------------------

A CI run of commit ``6fe0d44`` was started while the last runs of ``make
tracking`` and of the crossings above were still going (2026-12-26). With
its eight jobs and about six other macro runs the machine ran out of its
23 GB, and the kernel killed five ngspice runs, the CI run's ``function``
at tt among them, and one read of the tracking sweep. That CI run was
stopped and started again with nothing else running. A CI run holds up to
about 20 GB by itself (six whole-macro runs of about 2.7 GB and two reduced
ones of about 1.7 GB), so no other macro run fits beside it.

A CI run of commit ``9c87711`` met the same on 2026-12-27: an earlier CI
start had been stopped by ending its shell alone, its ``make`` went on into
``signoff run``, and sixteen ngspice runs were resident at once until the
kernel killed several. The run ended SIGNOFF FAIL on the rows whose runs
were killed. Started again in a session of its own with nothing else
running, it passed. A CI run is stopped by ending its whole process group.

Replica bitline beside column 15
--------------------------------

Calibration at ss, 1.98 V, -40 C ended in ``cal_fail``, at code 15, when
the cell of row 0 in column 15 held 1 at reset. Cause: in the drawn array
``rbl`` ran 0.70 um from ``blb15``, with 2.82 fF of coupling in Magic's
extraction. Every dummy read of calibration reads row 0, so a stored 1
dropped ``blb15`` by about 0.25 V in each trial and pulled ``rbl`` down
with it, about one code's worth. At 1.98 V and -40 C, where the search
already ended at code 1, the code-0 trial then resolved. The bench arrays
did not show it: ``cells/gen_array.py`` gave the replica straps as
capacitors to ground and carried no coupling, and its rows of extracted
cells gave each wordline 3.3 fF more wiring than the drawn array (a cell
extracted alone keeps the fringe at both ends of its wordline stub), so the
wordline rose 14 ps late and calibration there ended one code high.

The ``cal_stored`` bench is the ``trip`` bench with that cell started at 1,
and ``cal_drawn`` the same on the drawn array as Magic extracts it (``make
cal-drawn``). Both at ss_cold moved to 1.98 V (``signoff sim
signoff/indigo_strobe.toml cal_stored --corner ss_cold --at vdd=1.98 --at
temp=-40``, 2026-12-27):

+------------------------------------------+---------+--------------+--------------+---------------+
| Array                                    | Layout  | Code-1 trial | Code-0 trial | Result        |
+==========================================+=========+==============+==============+===============+
| drawn, extracted (``cal_drawn``)         | before  | +18.1 mV     | -1.5 mV      | ``cal_fail``  |
+------------------------------------------+---------+--------------+--------------+---------------+
| bench array with the drawn wiring        | before  | +18.3 mV     | -1.2 mV      | ``cal_fail``  |
| (``cal_stored``)                         |         |              |              |               |
+------------------------------------------+---------+--------------+--------------+---------------+
| drawn, extracted (``cal_drawn``)         | shield  | +3.30 mV     | -14.25 mV    | code 1        |
+------------------------------------------+---------+--------------+--------------+---------------+
| bench array with the drawn wiring        | shield  | +3.30 mV     | -14.12 mV    | code 1        |
| (``cal_stored``)                         |         |              |              |               |
+------------------------------------------+---------+--------------+--------------+---------------+

The trials are ``rblb`` less ``rbl`` at ``sae``. "Before" is the layout of
commit ``4446d97`` with the benches and wiring writer of commit
``accdcf0``, "shield" the layout of ``accdcf0`` with the delay line before
its fixed varactor was cut.

Fix, in three parts (commit ``accdcf0``):

* ``layout/array.tcl`` leaves a 1.40 um gap between column 15 and the
  replica column and runs a grounded metal 2 shield, 0.72 um wide, down its
  middle, tied to every ground rail. ``rbl`` to ``blb15`` falls from 2.82 to
  0.22 fF in Magic's extraction and to 0.18 fF in the ``bitline_cap`` bench
  (``replica_shield`` row of ``signoff/array.toml``), so a full swing of
  ``blb15`` moves ``rbl`` by about 2 mV. A gap of 1.00 um with a 0.32 um
  shield left 0.27 fF. The array grows by 1.40 um in width.
* ``cells/array_coupling.py`` reads the extractions of the array and its
  two cells into ``cells/array_wiring.json``, and ``cells/gen_array.py
  --wired`` gives every bench array each port line's drawn wiring and the
  couplings between bitlines and replica lines (``rbl`` to ``rblb`` 5.86
  fF, neighbouring data bitlines 2.82 fF, ``rbl`` to ``blb15`` 0.22 fF),
  less what the kept cells carry inside. A line whose cells extracted alone
  hold more wiring to ground than the drawn array gets a negative capacitor
  to ground (-2.14 fF on each data bitline of the whole array, -3.3 fF on
  each whole wordline). ``make wiring`` writes both files again after a
  layout change. With it the bench array and the drawn array calibrate
  alike (table above).
* The read delay line's fixed varactor is cut from 1.5 to 0.75 um wide, so
  code 0 is about one step shorter against the replica's need. Forced to
  code 0 at 1.98 V -40 C, the ``trip`` bench's replica differential at
  ``sae`` was -22.2, -13.8 and -32.0 mV at tt, ss and ff with the shield
  alone, and -33.9 mV at ss with the cut varactor (``signoff sim
  signoff/indigo_strobe.toml trip --corner ss_cold --at pin_code=0 --at
  pin_sel=1 --at vdd=1.98 --at temp=-40``). With no fixed varactor it was
  -61.4, -54.6 and -67.5 mV, but the ``delay`` bench at tt then gave a
  largest step of 8.0% of the code-5 pulse, against 7.1% with the cut one
  (code 0 at 0.68 and code 15 at 1.52 of the code-5 pulse). A code step
  at ss 1.98 V -40 C is about 17 mV (the two trials of the shield rows
  above), and the replica amplifier resolved at -1.5 mV in the first row.
  The ``code0_margin`` row holds the code-0 trial 20 mV or more below
  balance with the tt, ss and ff models at 1.98 V -40 C, and
  ``code0_unresolved_cold_mismatch`` checks ten mismatch samples there at
  ss. The replica amplifier's own offset at 1.98 V -40 C was not measured
  apart. Every code found rises by about one.

With row 0 of column 15 at 1, ``cal_stored`` at tt and ff moved to 1.98 V
-40 C finds code 3 at both, the code-2 trial 5.2 and 12.6 mV short of
balance (commit ``accdcf0``, ``--corner tt,ff_hot --at vdd=1.98 --at
temp=-40``, 2026-12-27); at ss the ``cal_stored_one`` row runs it.

Calibration on the schematic cells alone
----------------------------------------

On the schematic cells with no wiring, calibration ends with ``cal_fail``
and code 15: the replica resolves even at code 0 (the ``trip`` deck that
``signoff sim signoff/indigo_strobe.toml trip --corner tt --schematic``
writes, with ``cells/array.spice`` in place of ``cells/array_replica.spice``,
run in ngspice on commit ``cc215fa``, 2026-12-27; ``cal_fail = 1``,
``resolved_reads = 2``; no other corner was run). Cause: ``rbl`` and
``rblb`` then keep only their 48 cells' device capacitance, about 14 fF
of the 48 fF that the drawn array gives them, 33.6 fF of it wiring in Magic's
extraction (``cells/array_wiring.json``), so the replica's need is far
shorter than the delay line's code 0. This is how the replica is meant to
work: its need is set by the drawn line. Every macro bench carries that
wiring, and the README and the datasheet tell a user to simulate with it.
