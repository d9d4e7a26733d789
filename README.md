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
   |   [column x16: precharge-equalize, write driver] [dff x16: din]   [timing: replica precharge]
   |   [sense_amp x16: StrongARM, SR latch, dout driver] <-sae-- [replica_amp] --> resolved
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
same 48 cells, so the amplifiers' kick is common mode. It has four times the
data amplifier's input pair area, because calibration copies its offset into
every read.

## Results

Every figure in the table below comes from one run: `.ci/run` on a clean clone of commit
`f20ddfb`, which ran `signoff run signoff/indigo_strobe.toml` on the
schematic (no block is laid out yet, so nothing is extracted), on
2026-12-25; the run's `spec/values.csv` holds each value. The verdict was
SIGNOFF OPEN, every open item being in `signoff/pending`, and CI took
74 min 30 s. Corners: tt; ss_cold (ss, 1.62 V, -40 C); ff_hot (ff, 1.98 V,
105 C); fs_cold (fs, 1.62 V, -40 C); sf_hot (sf, 1.98 V, 105 C).

| Row (bench) | Limit | tt | ss_cold | ff_hot | fs_cold | sf_hot | Status |
|---|---|---|---|---|---|---|---|
| `function_typical` (function), wrong bits | 0 | 0 | | | | | met |
| `function` (function), wrong bits | 0 | 0 | 0 | 0 | 0 | 0 | met |
| `access` (function), ns | <= 4.0 | 2.183 | 3.21 | 1.792 | 2.55 | 2.053 | met |
| `calibration` (read), cycles | <= 64 | 11 | 11 | 11 | 11 | 11 | met |
| `bitline` (read), mV | >= 120 | 205.6 | 517.9 | 328.4 | 253.5 | 347.5 | met |
| `bitline_mismatch` (read, 10 samples), mV | >= 120 | worst 48.07 (48.07 to 472) | | | | | **missed**, pending |
| `read_snm` (snm at 1.62 V), mV | >= 150 | 469.18 | 479.56 | 443.50 | 500.75 | 413.01 | met |
| `read_snm_mismatch` (snm at 1.62 V, 30 samples), mV | >= 150 | worst 419.39 | | | | | met |
| `write` (write), ns | <= 1.0 | 0.2921 | 0.3516 | 0.2918 | 0.3134 | 0.3047 | met |
| `write_mismatch` (write, 10 samples), ns | <= 1.0 | worst 0.3032 | | | | | met |
| `supply_current` (function), uA | <= 350 | 347.9 | | | | | met |
| `standby_leakage` (leakage, stretch), uA | <= 2 | | | 0.04543 | | | met |
| `read_failure` (yield) | <= 1e-5 | no value | | | | | **not measured**, pending |
| `read_failure_interval` (yield) | <= 2 | no value | | | | | **not measured**, pending |
| `read_failure_worst` (yield, stretch) | <= 1e-6 | no value | no value | no value | no value | no value | not measured |

The `yield` bench gave no value at any corner: at tt, ff_hot, fs_cold and
sf_hot the estimator found no failing point on its shells out to 20 sigma
(542 ngspice analyses each) and stopped, since an undecided estimate is not
a pass; at ss_cold it stopped while finding the amplifier's offset
sensitivities, the amplifier deciding low at every differential it tried.
The model, logic, reset and flow rows have no bench yet and are pending.

Design benches, not rows of the specification (schematic, `signoff sim
signoff/indigo_strobe.toml trip --corner CORNER --samples 0`, 2026-12-25):
the replica resolves at code 7 at tt with a 276 mV `rbl` drop at
sense-enable, and at code 5 at ss_cold with 332 mV, against the 140 to
160 mV aimed for (`doc/design_notes.rst`).

## Running it

You need ngspice 45 with `d_cosim` and `vlnggen`, Verilator, Icarus Verilog,
GNU make, Python 3 with numpy, scipy and pytest, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff
run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

These two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | Installs the Python packages, builds the FSM library, and runs the whole macro at tt (reset, calibration, checkerboard and inverse) and prints its figures |
| `make ci` | Installs the Python packages, builds the FSM library, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`; `.ci/run` installs the system packages and calls it |

`signoff sim signoff/indigo_strobe.toml BENCH --corner CORNER` runs one bench
at one corner. `make stimuli` regenerates the array netlists and the bench
stimuli from their scripts. `make layout` draws every block under `layout/`
in Magic into `build/layout/`; `make typical` and `make signoff` do it
first, since the drawn blocks are judged and simulated from that GDS.

## Files

| Path | Contents |
|---|---|
| `cells/*.spice` | Leaf blocks, hand-written; `array.spice` and `array_replica.spice` are written by `cells/gen_array.py`; `sram16x16.spice` is the hand-written top level |
| `layout/` | Magic scripts of the drawn blocks, their shared drawing procedures in `layout/include/`, and a picture of each layout |
| `rtl/` | Calibration FSM and its `d_cosim` wrapper |
| `benches/` | ngspice decks; `*_stimulus.inc` are written by `benches/gen_stimulus.py` from `benches/sequences.py` |
| `measure/` | The measurements the macro benches make from their waveforms |
| `estimator/` | Read-failure estimator (the `yield` bench) |
| `layout/` | Magic scripts of the drawn blocks, their shared cell drawing in `layout/include/`, and a picture of each |
| `signoff/` | Sign-off configuration, the locked limits and corners, and `pending` |
| `doc/` | Design review table and design notes |
| `tests/` | Tests run by CI; inputs written by the project are in `tests/cases/` |
