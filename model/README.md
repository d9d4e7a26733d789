# Real-number model

`sram16x16_model.sv` is an event-driven model of the macro's digital pins.
It contains the calibration state machine itself (`rtl/cal_fsm.sv`,
unchanged), a 16-word memory, and a read path that follows the block
figures of one corner. You use it wherever a transistor run is too long:
logic benches, calibration sweeps and Monte Carlo.

## Read path

At each clock edge that takes a read, the model picks the far-cell wordline
pulse `pulse_ns_N` of the code in use, N being `code_eff` of the state
machine, and works out the read from it:

| Quantity | Equation |
|---|---|
| Data bitline differential | `bitline_slew_mv_per_ns` x pulse |
| Replica differential (`rblb` less `rbl`) | `replica_slew_mv_per_ns` x pulse - `reference_gap_mv` |
| Replica resolves | replica differential > `replica_offset_mv` + `REPLICA_SHIFT_MV` |
| Read resolves | data differential >= `offset_multiple` x `offset_sigma_mv` |
| Sense enable | `clk_to_wordline_ns` + pulse + `wordline_off_to_sae_ns` |
| Access | sense enable + `decision_ns` + `decision_tau_ns` x ln(`decision_reference_mv` / differential) + `output_ns` |

`resolved` lands `replica_decision_ns` after sense enable, and `dout` at the
access time. A read that does not resolve drives `dout` unknown. Writes
take `din` when the write's wordline rises. Write timing is not modelled,
because the `write` bench holds it on transistors.

## Ports and parameters

The ports are the macro's digital pins: `clk`, `ce`, `we`, `addr[3:0]`,
`din[15:0]`, `dout[15:0]`, `rst_n`, `code[3:0]`, `code_sel`, `cal_done`,
`cal_fail` and `cal_code[3:0]`.

| Parameter | Default | Use |
|---|---|---|
| `PARAMETERS` | `"model_parameters.txt"` | File of block figures, read at time 0 |
| `REPLICA_SHIFT_MV` | 0.0 | Added to the replica offset: +1000 gives a replica that never resolves, -1000 one that always does |

Icarus 13 cannot pass one string parameter on to another. Give
`PARAMETERS` a literal in the instance, or use `defparam`, or leave the
default and run `vvp` in the folder that holds the file.

## Parameter file

Each line is a figure's name and one number. Lines that start with `#`
are comments. A missing, repeated or garbled figure stops the run with
`$fatal`. `tests/cases/model_params/` holds the files of the five corners,
written by `make model-params`.

| Figure | Unit | Measured as |
|---|---|---|
| `clk_to_wordline_ns` | ns | `clk` 50% to the wordline's 50% rise, path deck |
| `pulse_ns_0` to `pulse_ns_15` | ns | Wordline pulse at 50% with each code: the line deck's own delays mapped onto the path deck's pulses at codes 2 and 7 |
| `wordline_off_to_sae_ns` | ns | Wordline 50% fall to `sae` 50% rise, path deck |
| `bitline_slew_mv_per_ns` | mV/ns | Frozen data bitline differential, bits 0 and 15, the worse one, over the pulse; fitted through the origin at codes 2 and 7 |
| `replica_slew_mv_per_ns` | mV/ns | `rbl` drop from the clock edge to the frozen moment, over the pulse, fitted likewise |
| `reference_gap_mv` | mV | `rbl` at the clock edge less `rblb` at the frozen moment |
| `offset_sigma_mv` | mV | Data amplifier offset sigma, the root sum of squares of each device's one-sigma share |
| `offset_multiple` | | 4, as in the read-failure criterion |
| `replica_offset_mv` | mV | `rblb` less `rbl` at which the replica amplifier turns |
| `decision_ns`, `decision_tau_ns` | ns | Data amplifier, `sae` 50% to its latch at half the supply, fitted at 50 to 800 mV; the slower output edge |
| `decision_reference_mv` | mV | 100, the differential at which `decision_ns` is given |
| `replica_decision_ns` | ns | Replica amplifier, `sae` 50% to `resolved` 50%, 20 mV past its offset |
| `output_ns` | ns | Data amplifier latch at half the supply to `dout` 50% into 10 fF |

## The model bench

`python3 -m model` runs as the `model` bench of `signoff/indigo_strobe.toml`
at one corner. It simulates the blocks through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` in its own decks under `model/decks/`, in one ngspice
process:

| Deck | Circuit | Gives |
|---|---|---|
| `path.sp` | The macro's read path without the state machine: timing, decoder, both delay lines, row 0 and the replica column, every column and amplifier; reads at codes 2 and 7 | Clock to wordline, pulse, wordline to `sae`, `sae` edge, bitline and `rbl` figures |
| `line.sp` | The read delay line between copies of its start gate and its load, at every code | The line's delay at each code |
| `amplifier.sp` | Two data amplifiers on floating bitlines, one for each output edge | Decision and output times |
| `offset.sp` | One data amplifier | Nominal offset by bisection, and each device's share by linear response |
| `replica.sp` | The replica amplifier on `rbl` and `rblb` | Its offset and decision time |

It writes `model_parameters.txt` in `$SIGNOFF_DIR`, builds the model and
`sram16x16_model_tb.sv` with Icarus from source, and runs them: reset,
calibration, then word 0 written and read at the calibrated code and at
every code forced through `code_sel`. It then runs the whole macro on
transistors (`benches/model_read.sp`, the trip bench's reduced array):
calibration, then word 0 written and read at the model's calibrated code
forced through the code pins, timed from `clk` 50% to the slowest `dout`
50% into 10 fF. It prints every figure as `name = number`, among them
`access_error_pct`, `access_code0_ns`, `access_code15_ns`, `code0_resolves`,
`model_cal_code`, `transistor_cal_code` and the transistor read's own
terms (`transistor_clk_to_wordline_ns` and so on), and exits non-zero when
any simulation or measurement fails.

The bitlines are read where they are frozen, at the later of the wordline's
fall below a tenth of the supply and `sae`'s rise to a tenth, where the
amplifiers' tails start to pull them. By `sae` 50% the kickback has already
taken part of the differential.

Every read in the path deck and the measured transistor read has a time
point at least every 25 ps from its clock edge until after the amplifiers
have fired, through a grid source whose corners are breakpoints. With a free
time step the pulse came out up to 100 ps wrong (`doc/design_notes.rst`).

| Command | Runs |
|---|---|
| `signoff sim signoff/indigo_strobe.toml model --corner tt` | The bench at one corner |
| `make model-params` | The blocks at the five corners, into `tests/cases/model_params/` |
| `make model-sweep` | The blocks and the model's calibration at every process, 1.62 to 1.98 V and -40 to 105 C, into `model/model_sweep.csv` |
| `make model-montecarlo` | Mismatch sensitivities at tt and 1000 fixed-seed samples through the model, into `model/model_montecarlo.csv` |

The Monte Carlo draws each device's threshold shift, in units of its own
sigma, for the data cell's and the replica cell's read devices, both
amplifiers and every device of the read line. Each shift moves a figure
through a sensitivity found by one simulation per device: the read
currents scale the slews, the amplifiers' shares move their offsets, and
the line's shares move the pulse at every code.
