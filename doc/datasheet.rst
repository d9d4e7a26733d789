.. The generated blocks below are written by make datasheet through doc/datasheet_tables.py.

Indigo-Strobe 16 x 16 SRAM macro
================================

Indigo-Strobe is a single-port static RAM of 16 words by 16 bits on the
SKY130 process, built from the PDK's 1.8 V transistors (``nfet_01v8`` and
``pfet_01v8``). It is meant as a small scratchpad placed beside a processor
or accelerator core, which accesses it once per clock cycle. It runs from
1.62 to 1.98 V and from -40 to 105 C, and its read access is specified at
4.0 ns or less over that whole range.

The macro sets its own sense-enable timing. After reset it makes a few dummy
reads of a replica column, searches for the shortest read delay at which the
replica amplifier resolves, and uses that delay for every read afterwards.
The sense amplifiers therefore fire as early as the silicon allows, on the
die and at the supply and temperature where it was reset.

Architecture
------------

A rising ``clk`` edge with ``ce`` high starts one access. The address flops
feed two 2-to-4 NAND predecoders and 16 NAND3 gates, whose drivers raise one
of 16 wordlines across 16 data columns and one replica column. Each data
column has a precharge-equalize circuit and a write driver on ``vdd_array``,
and a StrongARM sense amplifier whose output stage holds ``dout`` between
reads.

The read wordline pulse is timed by a delay line whose stages are starved by
copies of the bitcell's read stack, so its delay follows the cell current
over supply and temperature. A 4-bit code adds up to 15 varactor units to
the starved node and so lengthens the pulse. When the line ends, the
wordline falls, and the sense enable ``sae`` is timed to rise only after the
far wordline has fallen below a tenth of the supply, so the amplifiers
decide on a settled bitline difference. Writes use a second, fixed delay line.

The replica column holds 16 replica cells and 32 load cells, and both of its
lines carry the load of all 48. ``rbl`` is precharged to ``vdd_array`` and discharged by the
replica cell of the selected row, while ``rblb`` is precharged to ``vref``
and only loaded. The replica amplifier, a copy of the data amplifier at
twice its widths, compares the two at ``sae``. The calibration state
machine reads its decision as ``resolved``.

The bitcell, the replica cell, the array, the column and the data amplifier
are drawn. Their sizes are given below. The decoder, the timing block, the
delay lines, the replica amplifier and the state machine are not drawn yet,
so there is no layout, LEF or Liberty view of the whole macro.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
   * - Bitcell and replica cell
     - 5.40 x 2.82
   * - Array with replica column
     - about 106.1 x 46.4
   * - Column (precharge and write driver)
     - 5.40 wide
   * - Data amplifier
     - 10.80 x 22.9

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - A rising edge samples ``ce``, ``we``, ``a0`` to ``a3`` and ``din0``
       to ``din15`` and starts one access.
   * - ``ce``
     - input
     - Access enable, active high.
   * - ``we``
     - input
     - High for a write, low for a read.
   * - ``a0`` to ``a3``
     - input
     - Word address, ``a0`` the least significant bit.
   * - ``din0`` to ``din15``
     - input
     - Write data.
   * - ``dout0`` to ``dout15``
     - output
     - Read data, held until the next read. Each output is specified into
       10 fF.
   * - ``rst_n``
     - input
     - Active-low reset. Calibration starts when it is released.
   * - ``cal_done``
     - output
     - High once calibration has finished. Accesses are ignored while it is
       low.
   * - ``cal_fail``
     - output
     - High when calibration found no usable code. Code 15 is then in use.
   * - ``cal_code0`` to ``cal_code3``
     - output
     - The delay code chosen by calibration, or 15 after a failure.
   * - ``code0`` to ``code3``
     - input
     - Delay code used in place of the calibrated one while ``code_sel`` is
       high.
   * - ``code_sel``
     - input
     - High selects ``code0`` to ``code3`` once ``cal_done`` is high. Tie it
       low for normal use.
   * - ``vref``
     - analog input
     - Replica reference, 150 mV below ``vdd_array``.
   * - ``vdd``
     - supply
     - Periphery supply.
   * - ``vdd_array``
     - supply
     - Array and bitline supply, at the same voltage as ``vdd``.
   * - ``vss``
     - supply
     - Ground.

``vref`` sets the bitline drop at which the replica resolves. It only
precharges ``rblb`` (about 47 fF) in each cycle. In every testbench it is
driven from a source 150 mV below ``vdd_array`` through 2 kOhm with 2 pF of
decoupling, and you should provide at least that. Its tolerance and its
current have not been measured.

Operation
---------

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Hold ``rst_n`` low while ``clk`` gives at least one rising edge, then
release it away from a rising edge of ``clk``. The clock must keep running
through calibration. The state machine then runs a trial read at code 15,
and if the replica resolves there it searches codes 0 to 15 in four more
trials, two clock cycles each. The smallest resolving code is used for every
read from then on. ``cal_done`` rises 11 cycles after the release. Until it
does, ``ce`` and ``we`` are ignored and the dummy reads may change ``dout``,
so the first read after ``cal_done`` is the first whose data you can use.

Calibration fails in two cases, and ``cal_fail`` and ``cal_done`` then rise
together with code 15 in use. In the first, the replica does not resolve at
code 15, which ends calibration 3 cycles after the release. In the second,
the search ends at code 0, which a working replica does not reach, so a
replica that resolves at every code is reported instead of trusted. Code 0
leaves the replica short of resolving at every corner and at 1.98 V and
-40 C, where the code found is lowest, by 20 mV or more of ``rblb`` less
``rbl`` with the tt, ss and ff models, and stays unresolved in each of ten
mismatch samples at ss there (rows ``code0_unresolved``, ``code0_margin`` and
``code0_unresolved_cold_mismatch``). A 1 in row 0 of column 15, next to
the replica column, does not make calibration fail at 1.98 V and -40 C (row
``cal_stored_one`` at ss, and the same bench at tt and ff in the design
notes). With ``cal_fail`` high the macro still reads and writes at code 15,
the longest pulse, but no figure in this datasheet applies.

The code is held until the next reset. A code found at one supply and
temperature corner must serve at every other one, and the ``tracking`` row
below reads the macro at 1.62 V and 105 C with the code found at 1.98 V and
-40 C, the carry that loses the most bitline difference. Calibration runs
again at every reset.

Reads and writes
~~~~~~~~~~~~~~~~

Every access takes one clock cycle. At the rising edge of ``clk``, ``ce``
high and ``we`` low start a read of the word at ``a0`` to ``a3``. ``dout``
changes within the access time given below and then holds until the next
read, through writes and idle cycles. ``ce`` and ``we`` high write
``din0`` to ``din15`` into the addressed word, and ``dout`` keeps the last
read data. With ``ce`` low the cycle is idle.

Overriding the delay code
~~~~~~~~~~~~~~~~~~~~~~~~~

Once ``cal_done`` is high, ``code_sel`` high makes every read use the code
on ``code0`` to ``code3`` in place of the calibrated one. While calibration
runs, the search sets the code whatever ``code_sel`` holds, so a reset
released with ``code_sel`` high still calibrates. The override is meant for
characterisation. ``code0`` to ``code3`` and ``code_sel`` reach the delay
line without a register, so change them only between accesses, at least one
clock cycle before the read that must use them.

Code 0 gives 0.66 to 0.72 and code 15 gives 1.47 to 1.57 times the read
wordline pulse of code 5 over the five corners. The largest step between
neighbouring codes is 6.0 to 7.7% of the code-5 pulse, and the pulse rises
with the code at every corner (``signoff sim signoff/indigo_strobe.toml
delay --corner tt,ss_cold,ff_hot,fs_cold,sf_hot``, commit ``accdcf0``,
2026-12-27).

Corners
-------

The figures in this datasheet are given at the five corners below, which
pair process, supply and temperature, or at those of them that a row names. In the SKY130 models ``fs`` has slow
n-channel and fast p-channel devices, and ``sf`` the reverse.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Use
   * - tt
     - typical
     - 1.80
     - 25
     - typical figures
   * - ss_cold
     - slow, high wire resistance and capacitance
     - 1.62
     - -40
     - slowest access
   * - ff_hot
     - fast, low wire resistance and capacitance
     - 1.98
     - 105
     - leakage
   * - fs_cold
     - slow n, fast p
     - 1.62
     - -40
     - hardest write
   * - sf_hot
     - fast n, slow p
     - 1.98
     - 105
     - least read stability

Each figure is marked with the netlist it was simulated on. "Extracted"
means that the bitcell, the replica cell, the column and the data amplifier
are simulated from their layouts, extracted with capacitance only, while the
decoder, timing block, delay lines and replica amplifier are schematics and
the state machine runs as compiled SystemVerilog. "Schematic" means
schematics only and "model" the real-number model of the macro. Every macro
bench also carries the drawn array's wiring and coupling, and calibration
needs the drawn wiring of ``rbl`` and ``rblb``: simulate the macro with it.
On the schematic cells alone, with no wiring, the replica resolves even at
code 0 and calibration ends with ``cal_fail`` and code 15 in use, the
longest pulse (the ``trip`` bench at tt on schematics and the unwired
``cells/array.spice``, commit ``cc215fa``, 2026-12-27; no other corner was
run).

Timing
------

Access time is measured from ``clk`` at 50% to the slowest ``dout`` at 50%
into 10 fF, over every timed read of a checkerboard and its inverse, after
calibration. The write figure is the time from the wordline at 50% to the
crossing of the written cell's storage nodes, in the farthest cell. Writes
and reads alternate at 100 MHz.

.. begin generated block timing: written by doc/datasheet_tables.py, do not edit down to its end line

Figures from ``signoff run signoff/indigo_strobe.toml`` on commit ``04c8843``, 2026-12-27, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Access (ns)
     - Write flip (ns)
     - Calibration (cycles)
     - Calibrated code
     - Wordline off to sae (ns)
   * - tt
     - tt, 1.8 V, 25 C
     - 1.998
     - 0.3801
     - 11
     - 4
     - 0.1258
   * - ss_cold
     - ss, 1.62 V, -40 C
     - 2.97
     - 0.457
     - 11
     - 4
     - 0.2174
   * - ff_hot
     - ff, 1.98 V, 105 C
     - 1.577
     - 0.3758
     - 11
     - 4
     - 0.08632
   * - fs_cold
     - fs, 1.62 V, -40 C
     - 2.437
     - 0.4196
     - 11
     - 5
     - 0.1606
   * - sf_hot
     - sf, 1.98 V, 105 C
     - 1.786
     - 0.3944
     - 11
     - 3
     - 0.1186

.. end generated block timing

Every testbench clocks the macro at 100 MHz with a 50% duty cycle and edges
of 100 ps through 300 Ohm, and changes the other inputs half a period before
the edge that samples them, with 100 ps edges through 1 kOhm. These are the
only conditions tested. Not yet measured:

- setup and hold times of ``ce``, ``we``, ``a0`` to ``a3``, ``din0`` to
  ``din15``, ``rst_n``, ``code0`` to ``code3`` and ``code_sel`` against
  ``clk``,
- the minimum ``clk`` high and low times, and the highest clock frequency,
- the output hold time of ``dout`` after ``clk``,
- input capacitances, and the current drawn from ``vref``.

Until they are, keep to the tested conditions: every input stable from
5 ns before to 5 ns after the edge that samples it, and a clock period of
10 ns or longer at 50% duty.

Sense amplifier offset and noise
--------------------------------

The data amplifier's offset decides how much bitline difference a read
needs. Its input-referred noise is an estimate from ``.noise`` at one bias
point, because ngspice has no periodic noise analysis and its devices are
silent in transient. The bias point is the amplifier while it integrates:
``sae`` high, both inputs at the precharge level, and the input pair's
drains held 0.5 V below the supply, where the latch's n-channel devices
start to conduct, so the pair works in saturation. The noise is the pair's
differential drain current referred to the input through its
transconductance, over a band that ends at 1/(2 x 0.35 ns), the drawn
amplifier's decision time at tt. Read it as an estimate of the noise a
decision sees, about a tenth of the offset, not as a measured figure.

.. begin generated block amplifier: written by doc/datasheet_tables.py, do not edit down to its end line

Figures from ``signoff sim signoff/indigo_strobe.toml sense sense_noise --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0`` and ``signoff sim signoff/indigo_strobe.toml sense --corner tt --samples 10`` on commit ``accdcf0``, 2026-12-27. The amplifier is extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, nominal (mV)
     - Noise, 1 kHz to 1.41 GHz (mV rms)
     - Noise density at 100 MHz (nV/rtHz)
     - Pair transconductance (mS)
   * - tt
     - -1.8
     - 1.35
     - 13.6
     - 0.698
   * - ss_cold
     - 1.1
     - 1.17
     - 11.9
     - 0.761
   * - ff_hot
     - -2.3
     - 1.59
     - 15.8
     - 0.615
   * - fs_cold
     - -1.3
     - 1.14
     - 11.7
     - 0.788
   * - sf_hot
     - -2.3
     - 1.63
     - 16.1
     - 0.59

Over 10 mismatch samples at tt the offset runs from -16.5 to 2.5 mV, with a mean of -7.5 mV and a sigma of 6.9 mV; 2 of the samples read a 15 mV step with the wrong sign.

.. end generated block amplifier

Read-failure probability
------------------------

A read fails when the bitline difference at ``sae`` is below four times the
data amplifier's offset sigma. The estimator shifts the thresholds of the
selected cell's access and pull-down devices, with the sense timing that
calibration gives at that corner, finds the nearest failing point and
samples around it. Its design point lies far beyond where the PDK's Gaussian
mismatch model was fitted, so read a probability this small as "no read
failure from threshold mismatch within the model", not as a rate whose
exponent you can trust.

.. begin generated block yield: written by doc/datasheet_tables.py, do not edit down to its end line

Figures from ``signoff run signoff/indigo_strobe.toml`` on commit ``04c8843``, 2026-12-27, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design point (sigma)
     - Read-failure probability
     - Interval ratio
     - Amplifier offset sigma (mV)
     - Nominal bitline differential (mV)
     - Simulations
   * - tt
     - 40.2
     - 4.8874e-353
     - 1.30
     - 13.0
     - 334.8
     - 710
   * - ss_cold
     - 41.8
     - 8.3705e-383
     - 1.30
     - 11.5
     - 341.7
     - 751
   * - ff_hot
     - 39.3
     - 7.6633e-338
     - 1.27
     - 14.5
     - 338.3
     - 733
   * - fs_cold
     - 43.3
     - 7.3995e-410
     - 1.28
     - 11.4
     - 319.3
     - 790
   * - sf_hot
     - 37.1
     - 2.8459e-302
     - 1.27
     - 14.7
     - 327.2
     - 719

.. end generated block yield

Supply current and leakage
--------------------------

Supply current is the average from both supplies over alternating writes and
reads of the checkerboard at 100 MHz, at tt, on the macro with its drawn
data amplifiers extracted. The calibration state machine is digital in
simulation, so its power is not included; with it counted the macro misses
``supply_current``, as the tables below mark (see Limitations). Standby
leakage is the ``vdd_array`` current with the macro idle after a
checkerboard write, at ff_hot, taken from a settled transient.

.. begin generated block supply: written by doc/datasheet_tables.py, do not edit down to its end line

Figures from ``signoff run signoff/indigo_strobe.toml`` on commit ``04c8843``, 2026-12-27, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - Netlist
     - uA
     - Status
   * - ``supply_current``
     - tt
     - <= 350 uA
     - extracted
     - 345.1
     - missed with the FSM's 102 uA (about 447); met without it
   * - ``standby_leakage``
     - ff_hot
     - <= 2 uA
     - extracted
     - 0.03169
     - met on the schematic

The supply current by block, from the supply bench at tt on the extracted macro (make supply, commit ``accdcf0``, 2026-12-27). It averages the third to the eighteenth access after calibration, where the supply_current row averages the inverse pattern's accesses, so the two totals differ slightly:

.. list-table::
   :header-rows: 1
   :widths: 40 8

   * - Block
     - uA
   * - Clock buffer, request flops, din clock gate, wordline, precharge, write and sense enables
     - 103.4
   * - Data amplifiers (16)
     - 98.7
   * - Precharge and write drivers (16), on vdd_array
     - 49.7
   * - Row decoder and wordlines
     - 33.6
   * - din flops (16)
     - 24.8
   * - Read and write delay lines
     - 13.7
   * - Replica amplifier
     - 8.1
   * - Replica precharge, on vdd_array
     - 3.0
   * - Bitcells, on vdd_array
     - 3.4
   * - Outside the probed blocks
     - -0.0
   * - Total
     - 338.4

.. end generated block supply

Specification at every corner
-----------------------------

Every row of the specification, with the macro's own rows on its sense
timing, at every corner where it applies. Rows with samples give the range
over that many fixed-seed mismatch samples at tt. A stretch row is a goal
beyond the specification and gates nothing. "Open" marks a row that is not
met or not yet measured and is recorded as an open item, and "missed" a row
that is not met.

.. begin generated block spec: written by doc/datasheet_tables.py, do not edit down to its end line

Figures from ``signoff run signoff/indigo_strobe.toml`` on commit ``04c8843``, 2026-12-27, which ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 16 7 5 10 7 7 7 7 7 6

   * - Row
     - Limit
     - Unit
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - sf_hot
     - Status
   * - ``function_typical``
     - <= 0
     - bits
     - extracted
     - 0
     -
     -
     -
     -
     - met
   * - ``function``
     - <= 0
     - bits
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``access``
     - <= 4
     - ns
     - extracted
     - 1.998
     - 2.97
     - 1.577
     - 2.437
     - 1.786
     - met
   * - ``bitline``
     - >= 120
     - mV
     - extracted
     - 368
     - 411.7
     - 325.6
     - 386.8
     - 306.4
     - met
   * - ``bitline_mismatch`` (10 samples)
     - >= 120
     - mV
     - extracted
     - 335 to 408.1
     -
     -
     -
     -
     - met
   * - ``read_snm``
     - >= 150
     - mV
     - extracted
     - 469.2
     - 479.6
     - 443.5
     - 500.8
     - 413
     - met
   * - ``read_snm_mismatch`` (30 samples)
     - >= 150
     - mV
     - extracted
     - 440.9 to 475.4
     -
     -
     -
     -
     - met
   * - ``write``
     - <= 1
     - ns
     - extracted
     - 0.3801
     - 0.457
     - 0.3758
     - 0.4196
     - 0.3944
     - met
   * - ``write_mismatch`` (10 samples)
     - <= 1
     - ns
     - extracted
     - 0.3676 to 0.3947
     -
     -
     -
     -
     - met
   * - ``calibration``
     - <= 64
     - cycles
     - extracted
     - 11
     - 11
     - 11
     - 11
     - 11
     - met
   * - ``read_failure``
     - <= 1e-05
     -
     - extracted
     - 4.8874e-353
     -
     -
     -
     -
     - met
   * - ``read_failure_interval``
     - <= 2
     -
     - extracted
     - 1.296
     -
     -
     -
     -
     - met
   * - ``read_failure_worst`` (stretch)
     - <= 1e-06
     -
     - extracted
     - 4.8874e-353
     - 8.3705e-383
     - 7.6633e-338
     - 7.3995e-410
     - 2.8459e-302
     - met on the schematic
   * - ``supply_current``
     - <= 350
     - uA
     - extracted
     - 345.1
     -
     -
     -
     -
     - missed with the FSM's 102 uA (about 447); met without it
   * - ``standby_leakage`` (stretch)
     - <= 2
     - uA
     - extracted
     -
     -
     - 0.03169
     -
     -
     - met on the schematic
   * - ``model_agreement``
     - <= 10
     - %
     - model against extracted
     - 0.2058
     -
     -
     -
     -
     - met
   * - ``model_access_code0`` (stretch)
     - reported
     - ns
     - model
     - 1.943
     -
     -
     -
     -
     - measured on the schematic
   * - ``model_access_code15`` (stretch)
     - reported
     - ns
     - model
     - 2.162
     -
     -
     -
     -
     - measured on the schematic
   * - ``logic_bench``
     - <= 0
     -
     - model
     - 0
     -
     -
     -
     -
     - met
   * - ``logic_reset``
     - <= 0
     -
     - RTL
     - 0
     -
     -
     -
     -
     - met
   * - ``flow_route``
     - <= 0
     -
     - routed layout
     - 0
     -
     -
     -
     -
     - met
   * - ``flow_setup_slow``
     - >= 0
     - ns
     - routed layout
     - 0.7198
     -
     -
     -
     -
     - met
   * - ``flow_hold_slow``
     - >= 0
     - ns
     - routed layout
     - 0.17
     -
     -
     -
     -
     - met
   * - ``flow_setup_fast``
     - >= 0
     - ns
     - routed layout
     - 3.331
     -
     -
     -
     -
     - met
   * - ``flow_hold_fast``
     - >= 0
     - ns
     - routed layout
     - 0.1699
     -
     -
     -
     -
     - met
   * - ``tracking``
     - >= 120
     - mV
     - extracted
     -
     -
     - 274.9
     - 273
     -
     - met
   * - ``code0_unresolved``
     - <= 0
     -
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - ``cal_code_window``
     - 1 to 13
     -
     - extracted
     - 4
     - 4
     - 4
     - 5
     - 3
     - met
   * - ``cal_code_window_mismatch`` (10 samples)
     - 1 to 13
     -
     - extracted
     - 3 to 5
     -
     -
     -
     -
     - met
   * - ``cal_stored_one``
     - <= 0
     -
     - extracted
     -
     - 0
     -
     -
     -
     - met
   * - ``code0_margin``
     - <= -20
     - mV
     - extracted
     - -40.98
     - -33.89
     - -49.35
     -
     -
     - met
   * - ``code0_unresolved_cold_mismatch`` (10 samples)
     - <= 0
     -
     - extracted
     -
     - 0 to 0
     -
     -
     -
     - met
   * - ``line_monotonic``
     - >= 1
     - %
     - schematic
     - 5.067
     - 3.529
     - 5.885
     - 4.587
     - 5.693
     - met
   * - ``line_monotonic_mismatch`` (10 samples)
     - >= 1
     - %
     - schematic
     - 5.006 to 5.147
     -
     -
     -
     -
     - met
   * - ``reference_restore``
     - -10 to 10
     - mV
     - extracted
     - -0.326
     - -0.73
     - -0.209
     - -0.342
     - -0.245
     - met
   * - ``sense_holdoff``
     - >= 0
     - ns
     - extracted
     - 0.1258
     - 0.2174
     - 0.08632
     - 0.1606
     - 0.1186
     - met
   * - ``sense_holdoff_mismatch`` (10 samples)
     - >= 0
     - ns
     - extracted
     - 0.1132 to 0.1337
     -
     -
     -
     -
     - met

.. end generated block spec

Plots
-----

.. figure:: plots/code_sweep.png

   Bitline difference at ``sae`` and access time against the delay code at
   each corner, from the real-number model. The square marks the code that
   calibration finds there.

.. figure:: plots/calibrated_code.png

   The code that calibration finds over supply and temperature, from the
   real-number model. Each process keeps its corner's wire resistance and
   capacitance.

.. figure:: plots/butterfly_sf_hot.png

   Read butterfly of the extracted bitcell at sf_hot and 1.62 V, with both
   bitlines and the wordline at the supply.

.. figure:: plots/estimator.png

   The read-failure estimator's design point and probability at each corner.

.. figure:: plots/core_layout.png

   The drawn array: 16 rows of 16 data columns, with the replica column and
   its load columns at the right.

Limitations
-----------

- The macro has no layout, LEF or Liberty view as a whole, so it cannot be
  placed yet. Only the array, the column and the data amplifier are drawn.
- ``supply_current`` is missed with the calibration state machine counted.
  The rest of the macro draws 345.1 uA at tt, within the 350 uA of the
  specification by about 5 uA and above the 315 uA that the design aimed
  for (``supply_current`` above). The state machine's clock keeps running
  after ``cal_done``, and its flops and clock tree draw about 102 uA more at
  tt with every input held (``report_power`` with the typical library, in
  an OpenROAD session on the routed block of the ``flow`` bench, commit
  ``5eeed01``, 2026-12-26), about 447 uA in all. The
  clock gate that would stop it after calibration is not built.
- The delay line spans less than the range of 0.7 or less to 1.6 or more
  times the nominal pulse that was aimed for. Calibration still finds a
  code inside 1 to 13 (``cal_code_window`` above).
- The data amplifier's offset sigma is above the 8 mV aimed for. The bitline
  difference at a read leaves a wide margin to it (``bitline`` and
  ``read_failure`` above).
- ``rst_n`` reaches the state machine without a synchroniser, so it must
  be released away from a rising ``clk`` edge.
- Setup, hold, minimum clock high and low times and the other items listed
  under Timing are not yet measured.
