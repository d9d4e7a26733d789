# Calibration logic bench

`python3 -m logic` compiles `logic/logic_tb.sv` and `logic/reset_tb.sv` with
`model/sram16x16_model.sv` and `rtl/cal_fsm.sv` in Icarus (`iverilog
-g2012`), in `$SIGNOFF_DIR` or `build/logic`. It runs the logic bench once
at each corner's model figures from `tests/cases/model_params`, and the
reset test at tt, then prints `failures` (failing cases over all corners)
and `unknown_outputs`. signoff runs it as the `logic` bench. `--rtl` takes
another FSM source and `--parameters` another folder of figure files.

The bench computes the smallest code at which the replica resolves from the
parameter file itself (`replica_slew_mv_per_ns * pulse_ns_N -
reference_gap_mv` above `replica_offset_mv`), apart from the model.

| Case | What is checked |
|---|---|
| `calibration` | The search finds the smallest resolving code, tries code 15 first and settles within 64 cycles of reset release |
| `code_sel_during_calibration` | Pin codes that change every cycle with `code_sel` high leave the dummy reads' codes and the result unchanged |
| `code_sel_after_calibration` | After `cal_done`, `code_sel` high gives each pin code to the read line, and low gives back the calibrated code |
| `write_read` | Every word written and read back, in both polarities |
| `reset_mid_calibration` | Reset after each of cycles 1 to 10 of the search, then the same code again |
| `reset_mid_access` | Reset 1.5 ns into a read and into a write, then the same code again and working accesses |
| `access_during_calibration` | Writes held on the pins during calibration do not reach the array |
| `no_resolving_code` | A replica shifted by +1000 mV raises `cal_fail` and leaves code 15 in use |
| `search_ends_at_0` | A replica shifted by -1000 mV raises `cal_fail` with code 15 |
| `search_every_threshold` | The replica offset is set so that each code from 0 to 15, and none, is the smallest to resolve |

The tests in `tests/test_logic.py` plant two FSM bugs from `tests/cases`:
`cal_fsm_last_failing_code.patch` fails six cases at every corner, and
`cal_fsm_code_without_reset.patch` gives one unknown output.

`signoff sim signoff/indigo_strobe.toml logic --corner tt` on commit
`0f1b395` (2026-12-26) gave `failures = 0` and `unknown_outputs = 0` in
2.4 s. The model figures calibrate to code 4 at tt, 3 at ss_cold and ff_hot,
6 at fs_cold and 2 at sf_hot, each in 11 cycles.
