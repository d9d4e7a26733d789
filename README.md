# Indigo-Strobe

Indigo-Strobe is a 16-word by 16-bit single-port SRAM hard macro on SKY130
that calibrates its own sense-enable timing at power-up. A replica bitline, a
replica StrongARM amplifier and a SystemVerilog state machine pick the
smallest code of a current-starved delay line at which the replica resolves,
and every read then fires its sense amplifiers at that code. It is meant as a
tightly coupled scratchpad beside a small processor or accelerator core. Its
main figure is a read access of 4.0 ns or less at the worst corner after
extraction, from 1.62 to 1.98 V and -40 to 105 C.

Every circuit is hand-written SPICE on the PDK's `nfet_01v8` and `pfet_01v8`
devices, one block a file under `cells/`. The calibration state machine is
`rtl/cal_fsm.sv`, simulated inside ngspice through `d_cosim` with Verilator.

## Block diagram

```
 clk --> [timing: clock buffer, ce/we flops, start chain] --wlen--> [decoder: address flops, 2:4 predecoders, 16 NAND3 + drivers]
   |            |  pre_b, wr_en, start_rd, start_wr                  | wl[15:0]
   |            v                                                    v
   |   [array: 16 x 16 bitcells] ............................ [replica column: 16 replica cells + 32 load cells]
   |      bl/blb x16                                            rbl            rblb (dummy, precharged to vref)
   |   [column x16: precharge-equalize, write driver] [dff x16: din, on clk_din]   [timing: replica precharge]
   |   [sense_amp x16: StrongARM, buffers, held dout driver] <-sae-- [replica_amp] --> resolved
   |
   +--start_rd--> [delay_line: read, code_eff] --fire_r--> [timing: ends wlen; hold-off, sae pulse and buffers]
   +--start_wr--> [write_delay] ----------------fire_w--> [timing: ends wlen; releases precharge]
                        ^ code_eff[3:0]
                 [cal_fsm (SystemVerilog): binary search, code select, busy] <-- resolved, code[3:0], code_sel, rst_n
```

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` | in | A rising edge samples `ce`, `we`, `addr` and `din` and starts one access |
| `ce` | in | Access enable, active high |
| `we` | in | 1 writes `din`, 0 reads |
| `a0`..`a3` | in | Word address |
| `din0`..`din15` | in | Write data |
| `dout0`..`dout15` | out | Read data, held until the next read; each drives 10 fF |
| `rst_n` | in | Active low; calibration starts on its release |
| `code0`..`code3` | in | Sense delay code used after calibration while `code_sel` is 1 |
| `code_sel` | in | 1 takes the delay code from `code` once calibration is done, 0 the calibrated code |
| `cal_done`, `cal_fail`, `cal_code0`..`cal_code3` | out | Calibration finished, calibration unusable, the code in use from calibration |
| `vref` | in, analog | Replica reference, 150 mV below the array supply |
| `vdd`, `vdd_array`, `vss` | supply | Periphery supply, array and bitline supply (equal), ground |

Release `rst_n` away from a rising `clk` edge, and give the macro at least one
rising `clk` edge while `rst_n` is low. Calibration takes 11 cycles; user
accesses are ignored until `cal_done` rises. A failed calibration leaves
code 15 in use, and `code_sel` acts only after `cal_done`.

## Sense timing

The read delay line times the wordline pulse alone. The access start that
raises `wlen` also starts the line, and the line's output ends `wlen` through
one pull-up of the same NAND, so the wordline rises and falls through the
same `wlen` driver, decoder NAND3 and wordline driver, whose rise and fall are
matched. The pulse at the far cell is then the line's delay plus 10 to
35 ps at tt. The line discharges one node through eight copies of the cell's read
stack and senses it with a balanced inverter near half the supply, so its
delay follows the cell current over supply and temperature. The code adds
up to 15 varactor units to that node. Writes time their wordline with
`write_delay`, a fixed copy of the same stage, started by the same edge.

`sae` fires after the far wordline has fallen below a tenth of the supply, so
the amplifiers decide on a frozen differential. The replica amplifier
compares `rbl` with `rblb`, which is precharged to `vref` and loaded by the
same 48 cells, so the amplifiers' kick is common mode. It is the data
amplifier's schematic with every width doubled and every length kept, so
calibration times the stage that reads, with half the offset variance that
calibration copies into every read.

## Results

Every figure in the first table comes from one run: `.ci/run` on a clean
clone of commit `04c8843`, on 2026-12-27, which ran `signoff run` on every
configuration in `signoff/`. `doc/results_table.py` wrote the table from
that run's `build/signoff/indigo_strobe` folder, and
`doc/datasheet_tables.py` and `doc/datasheet_plots.py`, as `make datasheet`
calls them, wrote the datasheet's tables and plots from the same folder,
with the amplifier runs and `make supply` run on the design of commit
`accdcf0`. "Extracted" marks
every macro bench: the bitcell, the replica cell, the column and the data
amplifier are simulated from their layouts, extracted with capacitance
only, in the macro benches, the read SNM bench and the estimator, and the
bench arrays carry the drawn array's wiring and coupling. Calibration needs
the drawn wiring of `rbl` and `rblb`, so simulate the macro with the drawn
array's wiring, as every macro bench does: on the schematic cells alone,
with no wiring, the replica resolves even at code 0 and calibration ends
with `cal_fail` and code 15 in use, the longest pulse (the `trip`
bench at tt with `--schematic` and the unwired `cells/array.spice`, on
commit `cc215fa`, 2026-12-27; no other corner was run). The replica amplifier
and the rest of the periphery are schematics, and `signoff` itself labels
these figures "schematic", since the top level is not extracted. The model
rows compare the real-number model, built from the model bench's own block
simulations, with one transistor read; the logic rows run the RTL around the
model in Icarus, and the flow rows come from the FSM's routed layout.
`supply_current` is judged on the same netlists as every other macro row,
with the drawn data amplifiers extracted. Every configuration ended in
SIGNOFF PASS, and the four planted faults of `indigo_strobe` were each
caught. The model meets `model_agreement`, but it calibrates to code 3 at
tt where the transistors find code 4 (`model_calibration_code` in
`signoff/pending`). CI took 43 min 32 s, against the 40 minutes allowed
(`ci_run_time` in `signoff/pending`). The rows `code0_margin`,
`code0_unresolved_cold_mismatch` and `cal_stored_one` run at 1.98 V and
-40 C, where the code found is lowest.
Corners: tt; ss_cold (ss, 1.62 V, -40 C); ff_hot (ff, 1.98 V, 105 C);
fs_cold (fs, 1.62 V, -40 C); sf_hot (sf, 1.98 V, 105 C).

| Row (bench) | Limit | Netlist | tt | ss_cold | ff_hot | fs_cold | sf_hot | Status |
|---|---|---|---|---|---|---|---|---|
| `function_typical` (function, wrong bits) | 0 | extracted | 0 |  |  |  |  | met |
| `function` (function, wrong bits) | 0 | extracted | 0 | 0 | 0 | 0 | 0 | met |
| `access` (function, ns) | <= 4.0 | extracted | 1.998 | 2.97 | 1.577 | 2.437 | 1.786 | met |
| `calibration` (read, cycles) | <= 64 | extracted | 11 | 11 | 11 | 11 | 11 | met |
| `bitline` (read, mV) | >= 120 | extracted | 368 | 411.7 | 325.6 | 386.8 | 306.4 | met |
| `bitline_mismatch` (read, 10 samples, mV) | >= 120 | extracted | 335 to 408.1 |  |  |  |  | met |
| `read_snm` (snm at 1.62 V, mV) | >= 150 | extracted | 469.2 | 479.6 | 443.5 | 500.8 | 413 | met |
| `read_snm_mismatch` (snm at 1.62 V, 30 samples, mV) | >= 150 | extracted | 440.9 to 475.4 |  |  |  |  | met |
| `write` (write, ns) | <= 1.0 | extracted | 0.3801 | 0.457 | 0.3758 | 0.4196 | 0.3944 | met |
| `write_mismatch` (write, 10 samples, ns) | <= 1.0 | extracted | 0.3676 to 0.3947 |  |  |  |  | met |
| `supply_current` (function, uA) | <= 350 | extracted | 345.1 |  |  |  |  | **missed** with the FSM's 102 uA (about 447); met without it |
| `standby_leakage` (leakage, stretch, uA) | <= 2 | extracted |  |  | 0.03169 |  |  | met |
| `code0_unresolved` (trip at code 0, resolved reads) | 0 | extracted | 0 | 0 | 0 | 0 | 0 | met |
| `code0_margin` (trip at code 0, 1.98 V -40 C, mV) | <= -20 | extracted | -40.98 | -33.89 | -49.35 |  |  | met |
| `code0_unresolved_cold_mismatch` (trip at code 0, 1.98 V -40 C, 10 samples, resolved reads) | 0 | extracted |  | 0 to 0 |  |  |  | met |
| `cal_stored_one` (cal_stored at 1.98 V -40 C, cal_fail) | 0 | extracted |  | 0 |  |  |  | met |
| `cal_code_window` (read, code) | 1 to 13 | extracted | 4 | 4 | 4 | 5 | 3 | met |
| `cal_code_window_mismatch` (read, 10 samples, code) | 1 to 13 | extracted | 3 to 5 |  |  |  |  | met |
| `sense_holdoff` (read, ns) | >= 0 | extracted | 0.1258 | 0.2174 | 0.08632 | 0.1606 | 0.1186 | met |
| `sense_holdoff_mismatch` (read, 10 samples, ns) | >= 0 | extracted | 0.1132 to 0.1337 |  |  |  |  | met |
| `tracking` (tracking, mV) | >= 120 | extracted |  |  | 274.9 | 273 |  | met |
| `read_failure` (yield) | <= 1e-5 | extracted | 4.8874e-353 |  |  |  |  | met |
| `read_failure_interval` (yield) | <= 2 | extracted | 1.296 |  |  |  |  | met |
| `read_failure_worst` (yield, stretch) | <= 1e-6 | extracted | 4.8874e-353 | 8.3705e-383 | 7.6633e-338 | 7.3995e-410 | 2.8459e-302 | met |
| `model_agreement` (model, %) | <= 10 | model against extracted | 0.2058 |  |  |  |  | met |
| `model_access_code0` (model, stretch, ns) | reported | model | 1.943 |  |  |  |  | reported |
| `model_access_code15` (model, stretch, ns) | reported | model | 2.162 |  |  |  |  | reported |
| `logic_bench` (logic, failures) | 0 | RTL and model | 0 |  |  |  |  | met |
| `logic_reset` (logic, unknown outputs) | 0 | RTL and model | 0 |  |  |  |  | met |
| `flow_route` (flow, violations) | 0 | routed layout | 0 |  |  |  |  | met |
| `flow_setup_slow` (flow, ns) | >= 0 | routed layout | 0.7198 |  |  |  |  | met |
| `flow_hold_slow` (flow, ns) | >= 0 | routed layout | 0.17 |  |  |  |  | met |
| `flow_setup_fast` (flow, ns) | >= 0 | routed layout | 3.331 |  |  |  |  | met |
| `flow_hold_fast` (flow, ns) | >= 0 | routed layout | 0.1699 |  |  |  |  | met |
| `line_monotonic` (line, %) | >= 1 | schematic | 5.067 | 3.529 | 5.885 | 4.587 | 5.693 | met |
| `line_monotonic_mismatch` (line, 10 samples, %) | >= 1 | schematic | 5.006 to 5.147 |  |  |  |  | met |
| `reference_restore` (reference, mV) | -10 to 10 | extracted | -0.326 | -0.73 | -0.209 | -0.342 | -0.245 | met |


The estimator's design point lies at 40.1 sigma at tt (36.9 to 43.1 over
the corners), and it stops at a relative error of 0.25 or less, here after
the 200-sample minimum at every corner. It prints the probability from its
logarithm, since below about 1e-308 a double-precision number underflows;
`signoff` then reads the figure as 0. A design point beyond about 6 sigma
extrapolates the kit's Gaussian mismatch model far past where it was
fitted: read such a figure as "no read failure from threshold mismatch
within the model", not as a failure rate to trust to its exponent.
`supply_current` is missed with the state machine counted. The rest of the
macro draws 345.1 uA at tt on the drawn macro, within 350 uA by 4.9 uA, and
the state machine's clock, which runs on after calibration, adds about
102 uA, about 447 uA in all (`fsm_clock_power` in `signoff/pending`). The
state machine is digital in simulation, so the row's bench cannot see its
current and `signoff` passes the row on the rest of the macro alone.
`supply_margin` keeps the 315 uA aimed for open.

In the CI run of commit `04c8843` the model calibrated to code 3 at tt,
where the transistors found code 4. At code 3 its access of 1.988 ns lies
0.21% from the transistor read's 1.984 ns; clock to wordline, pulse and
wordline fall to `sae` each lie within 2 ps of the transistor read's own,
and the amplifier and output within 8 ps. With the code forced, the model's
access is 1.943 ns at code 0 and 2.162 ns at code 15, and its read at code
0 still resolves, because the data bitline then holds about 310 mV against
a need of four offset sigmas, 39 mV. `make
model-sweep` calibrates the model at codes 1 to 9 over every process,
supply and temperature point, with 420.9 to 461.8 mV of differential and at
most 3.051 ns of access, and `make model-montecarlo` gives a lowest sample
of 394.6 mV over 1000 at tt (both on the bench code of commit `1dcdd08`,
2026-12-26, tabled in `doc/design_notes.rst`). The own
rows `line_monotonic` and `reference_restore` hold the read line's code
steps and the replica reference on benches of their own blocks, which the
planted circuit faults are aimed at.

The supply current breaks down by block as follows (`make supply` on the
design of commit `accdcf0`, 2026-12-27). The `supply` bench averages the 3rd
to the 18th access of the `function` sequence, writes and reads alternating
at 100 MHz, through a 0 V probe on each block's supply, with the data
amplifiers drawn and extracted, so its total differs slightly from the
`supply_current` row's, which averages the inverse pattern's accesses.
Neither includes the state machine's clock current (above).

| Block | uA |
|---|---|
| `timing`: clock buffer, flops, `din` clock gate, start chain, `wlen`, `pre_b`, `wr_en` and `sae` drivers | 103.4 |
| `sense_amp` x16, drawn | 98.7 |
| `column` x16, on `vdd_array` (precharge and write) | 49.7 |
| `decoder` with its wordlines | 33.6 |
| `dff` x16 (`din`), clocked in write cycles only | 24.8 |
| `delay_line` and `write_delay` | 13.7 |
| `replica_amp` | 8.1 |
| replica precharge in `timing`, on `vdd_array` | 3.0 |
| `array` cells, on `vdd_array` | 3.4 |
| total | 338.4 |

Design benches, not rows of the specification: in place, the read line's
far-cell pulse at code 0 is 0.66 to 0.72 of the code-5 pulse and at code 15
1.47 to 1.57 over the five corners, with the largest step 6.0 to 7.7%
(`signoff sim signoff/indigo_strobe.toml delay`, commit `accdcf0`,
2026-12-27; `delay_range` in `signoff/pending`). Every code found at a supply
and temperature extreme and carried to the others keeps 273.0 mV or more of
bitline differential at every process corner (`make tracking` on the design
of commit `accdcf0`, 2026-12-27, all 60 carries), and each block's shortest
bench meets its limits at the four crossings of process with supply and
temperature, where `function` at ss 1.62 V 105 C reads every bit right with
3.010 ns of access (the macro benches on the same design, the drawn cells'
own benches on that of commit `94c267f`). Both are tabled in
`doc/design_notes.rst`.

The drawn blocks, with their drawn checks in the same CI run:

| Block | Size (um) | DRC | LVS | Own row |
|---|---|---|---|---|
| `bitcell` | 5.40 x 2.82 | clean | match | read SNM at 1.62 V, met |
| `replica_cell` | 5.40 x 2.82 | clean | match | `blb` leakage, met |
| `array` | about 106.1 x 46.4 | clean | match | `rbl` against `rblb` capacitance, met; `rbl` to `blb15` across the shield, 0.18 to 0.22 fF against 0.3, met |
| `column` | 5.40 wide | clean | match | bitline restore, met |
| `sense_amp` | 10.80 x 20.97 | clean | match | decision at 50 mV, met (0.28 to 0.53 ns) |

## Running it

You need ngspice 45 with `d_cosim` and `vlnggen`, Verilator, Icarus Verilog,
Magic, GNU make, GNU time and patch, Python 3 with numpy, scipy, pytest and
PyYAML, the sky130A PDK under `$PDK_ROOT`, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the project's
sign-off command. matplotlib is needed only to draw the datasheet's plots. Only a `signoff
run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

These two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | Installs the Python packages, builds the FSM library, and runs the whole macro at tt (reset, calibration, checkerboard and inverse) and prints its figures |
| `make ci` | Installs the Python packages, builds the FSM library, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`; `.ci/run` installs the system packages and calls it |

`signoff sim signoff/indigo_strobe.toml BENCH --corner CORNER` runs one bench
at one corner; the `delay`, `supply`, `need` and `sense_noise` benches are
design benches that no row uses. The top level, `cells/sram16x16.spice`,
loads the state machine from `$ROOT/build/cosim/cal_fsm_cosim.so`, which
`make cosim` builds. `signoff` replaces `$ROOT` with the project's root, and
a deck of your own must do the same: ngspice leaves `$ROOT` as it is,
reports that it cannot open the shared library and runs on with every state
machine output low, so `cal_done` never rises and the macro never
calibrates (seen on a deck of the state machine alone, 2026-12-27).
`make stimuli` regenerates the array
netlists and the bench stimuli from their scripts. `python3
benches/timing_split.py --corner CORNER` runs the timing block alone on its
schematic loads and prints its supply current by device group, with the
wordline, `sae`, `wr_en` and `pre_b` pulses of a write and a read; it calls
ngspice directly and takes about 6 minutes. `make layout` draws every
block under `layout/` in Magic into `build/layout/`; `make typical` and
`make signoff` do it first, since the drawn blocks are judged and simulated
from that GDS.

These targets run what is too long for CI and record it:

| Command | What it does |
|---|---|
| `make supply` | Breaks the macro's supply current at tt down by block, on the drawn macro, into `build/supply` |
| `make wiring` | Extracts the drawn array and its two cells, writes their wiring figures into `cells/array_wiring.json` with `cells/array_coupling.py`, and writes the bench arrays again |
| `make cal-drawn` | Calibrates on the drawn array as Magic extracts it, at ss 1.98 V -40 C with row 0 of column 15 holding 1, into `build/cal_drawn` |
| `make tracking` | Carries the calibrated code between every pair of supply and temperature extremes at each process corner, on transistors |
| `make model-sweep` | Simulates the blocks at every process corner, 1.62 to 1.98 V and -40 to 105 C, and calibrates the model at each point, into `model/model_sweep.csv` |
| `make model-montecarlo` | Draws 1000 fixed-seed mismatch samples through the model at tt, into `model/model_montecarlo.csv` |
| `make model-params` | Writes the model's figures at the five corners into `tests/cases/model_params/`, for the logic bench |
| `make amplifier-runs` | Runs the data amplifier's offset and noise benches for the datasheet |
| `make plot-setup`, `make datasheet RUN=... COMMIT=... DATE=...` | Install matplotlib, then write the datasheet's tables and plots from a sign-off run's folder |

## Files

| Path | Contents |
|---|---|
| `cells/*.spice` | Leaf blocks, hand-written; `sram16x16.spice` is the hand-written top level. The array netlists are written by `cells/gen_array.py`: `array.spice` is the LVS schematic, `array_wired.spice` adds the drawn array's wiring and coupling (`cells/array_wiring.json`, written by `cells/array_coupling.py` from the extractions) for the whole-macro benches, and `array_critical.spice` and `array_replica.spice` are the reduced arrays, with the same wiring, of the `read`, `write`, `trip` and `cal_stored` benches |
| `layout/` | Magic scripts of the drawn blocks, their shared drawing procedures in `layout/include/`, and a picture of each layout |
| `rtl/` | Calibration FSM and its `d_cosim` wrapper |
| `model/` | Real-number SystemVerilog model of the macro, its testbench, the `model` bench that simulates the blocks and compares the model with a transistor read, its block decks, and the sweep and Monte Carlo results |
| `logic/` | Logic bench and reset test of the calibration FSM around the model, and the command that runs them in Icarus |
| `flow/` | Configuration, constraints and command that take the FSM through the OpenROAD flow on sky130hd |
| `benches/` | ngspice decks; `*_stimulus.inc` are written by `benches/gen_stimulus.py` from `benches/sequences.py`, and `supply_macro.inc`, the macro with a current probe on each block, by `benches/gen_probed_macro.py` |
| `measure/` | The measurements the macro benches make from their waveforms |
| `estimator/` | Read-failure estimator (the `yield` bench) |
| `signoff/` | Sign-off configuration, the locked limits and corners, and `pending` |
| `doc/` | Datasheet with its plots in `doc/plots/`, design review table and design notes; `results_table.py` writes the Results table, and `datasheet_tables.py` and `datasheet_plots.py` the datasheet's tables and plots, from a run's `build/signoff/indigo_strobe` folder |
| `tests/` | Tests run by CI; inputs written by the project are in `tests/cases/`, among them the planted faults' patches |
