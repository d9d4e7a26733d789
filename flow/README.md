# Calibration FSM flow

`rtl/cal_fsm.sv` is taken through the stock OpenROAD flow (ORFS under
`$FLOW_HOME`) on sky130hd by `python3 -m flow`, which signoff runs as the
`flow` bench. You can run it by hand from the project's root. It works in
`$SIGNOFF_DIR`, or in `build/flow` when that is not set, and empties the
flow's folders there first. It runs synthesis, floorplan, placement, clock
tree, global and detailed routing, then the finish stage's extraction and
reports. No GDS is streamed and no DRC or LVS is run.

## Corners

The flow times and repairs two corners in one session (`CORNERS = slow fast`).

| Corner | Liberty | Reason |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | Gates in this kit are slower cold than hot at low supply, and no ss view lists 1.62 V |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | Fastest view near the 1.98 V top supply, for hold |

## Constraints

`flow/cal_fsm.sdc` times the FSM at the macro's 10 ns clock with a 5%
derate, early and late, on cells and nets. Inputs are driven by a
`sky130_fd_sc_hd__buf_2` and outputs are loaded with 10 fF.

| Ports | Max delay (ns) | Min delay (ns) | Source or sink |
|---|---|---|---|
| `resolved` (in) | 4.0 | 1.0 | Replica amplifier, which decides within the 4.0 ns read access |
| `rst_n`, `code_sel`, `code` (in) | 3.0 | 0.2 | The user's flops on the same clock |
| every output | 3.0 | 0.0 | Delay line, the timing block's flops, the user's logic |

Clock uncertainty is 0.10 ns for setup and 0.05 ns for hold. Recovery and
removal of the asynchronous reset are counted with setup and hold.

## Figures

| Figure | Report |
|---|---|
| `route_violations` | `detailedroute__route__drc_errors` plus `detailedroute__antenna__violating__nets` in `logs/.../5_2_route.json`, checked against the entries of `reports/.../5_route_drc.rpt` |
| `setup_slack_slow_ns` and the other three slacks | `reports/.../6_corner_slack.rpt`, written after extraction by `flow/corner_slack.tcl`, the worst path group of each check and corner |
| `power_slow_uw`, `power_fast_uw` | Total of each corner in the `report_power` section of `reports/.../6_finish.rpt`, at OpenSTA's default switching activity |

A missing report, section or figure fails the run.

## Results

`signoff sim signoff/indigo_strobe.toml flow --corner tt` on commit
`5eeed01` (2026-12-26) took 5 min 5 s, with 4.4 minutes of CPU in the
flow's tools, most of it in the router's pin access, which global and
detailed routing each run.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 0.7198 | 3.331 |
| Hold slack (ns) | 0.1700 | 0.1699 |
| Power at default activity (uW) | 182 | 272 |

Detailed routing ended with no DRC violation and no antenna violation. The
slowest path runs from `resolved` through the search's midpoint adder to
`trial_code`.
