# Read-failure estimator

The estimator gives the probability that one read of an Indigo-Strobe bitcell fails. A read fails when the bitline differential at sense-enable is below four times the sense amplifier's offset sigma. The variables are the threshold shifts of the read cell's four access and pull-down devices, each in units of its own threshold sigma.

## Running it

You run the estimator as a signoff command bench from the project root:

    python3 -m estimator

It reads `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR` and `SIGNOFF_VDD` from signoff, and drives one ngspice process through a pipe. Every deck it writes and the whole ngspice dialogue (`ngspice.log`) are left in `SIGNOFF_DIR`. Progress goes to standard error, and figures go to standard output as `name = number` lines.

| Figure | Meaning |
|---|---|
| `pfail` | Estimated read-failure probability |
| `interval_ratio` | 95% interval of the estimate, as the larger of upper/estimate and estimate/lower |
| `simulations` | ngspice analyses run, calibration and checks included |
| `wl_to_sae_ns` | Wordline 50% to sense-enable, from the calibration deck |
| `wl_width_ns` | Read wordline pulse width at 50%, from the calibration deck; the read cell's wordline pulse has this width |
| `cal_code` | Delay code found by calibration |
| `offset_sigma_mv` | Amplifier offset sigma, the root sum of squares of each device's one-sigma contribution |
| `offset_nominal_mv` | Amplifier offset with no threshold shift, printed for information |
| `bitline_nominal_mv` | Differential at sense-enable with no threshold shift |
| `design_point_sigma` | Distance of the minimum-norm failure point |
| `vth_sigma_mv_*`, `vth_sigma_run_mv_*` | Threshold sigma of each device geometry from the mismatch formula and from the kit's statistical models |

The command exits non-zero, and prints no `pfail`, when any step fails. This covers a missing cell or calibration deck, an ngspice error or unreadable measurement, a threshold sigma that differs from the statistical run by more than 25%, no failure within 20 sigma, and a sample limit reached before the relative error is met.

## Steps

1. The trip bench's deck, `benches/trip.sp`, is run after the header and the netlist in the same ngspice process, with `$ROOT` resolved and its waves written to `SIGNOFF_DIR`. It resets the macro with the replica-only array, calibrates, writes word 0 and reads it. `measure/trip.py` then gives `wl_to_sae_ns` (wordline 50% to sense-enable 50% in the measured read), `cal_code` and the measured read's wordline.
2. Each device's threshold sigma is taken from the kit's mismatch expression for its w and l. It is checked against constant-current thresholds (100 nA times w/l, drain at the supply) of 48 copies of each geometry at each of seeds 1, 2 and 3, with the kit's mismatch switched on.
3. The amplifier is preset by one decision and then decides a test differential, and its offset is found by bisection to 50 uV. The offset is found again with each device shifted by one sigma, from a bracket of 200 uV about the nominal offset that widens as far as needed, because most devices move it by less than 50 uV.
4. The read cell stores a 0 on its bl side, and the 15 load cells store the opposite value, so their leakage works against the read. The wordline replays the calibration deck's measured read through 50 Ohm, with only the points that keep it within 1 mV of the recording, because each point of the PWL source restarts the time step. The differential is taken at wordline 50% plus `wl_to_sae_ns`. Threshold shifts are added to the delvto that the corner already gives each device, with `alter`.
5. Shells at 2, 4, 6, 8 and 10 sigma, then each half as far again, are searched along 24 directions, out to the radius at which the access device's threshold shift reaches the supply. The failing directions of the first failing shell are bisected to the boundary, and the nearest point is refined by linearised steps until it moves less than 0.02 sigma.
6. Samples are drawn with seed 1 in batches of 50 and reweighted by the likelihood ratio. Half come from unit normals about the design points. For a design point beyond 6 sigma, at radius beta, the other half come from a Laplace density of rate beta along its direction, centred on the boundary, with unit normals across it. Far out the failing tail decays as exp(-beta t), so unit normals alone would need about 20 samples per sigma of radius, some 800 at 40 sigma, where the Laplace half stops at the 200-sample minimum. Sampling stops once there are at least 200 samples and 20 failures and the relative error is 0.25 or less. It fails at 2,000 samples.

The run fails when the read cell's storage node is more than 10% of the supply from its rail before the wordline rises.

## Development runs

`--wl-to-sae-ns` skips calibration and uses the given delay, so you can run the rest without the calibration run. Such a run says so on standard error. It must not be used in the bench command.

## Tests

    python3 -m pytest -s tests/test_estimator.py

The tests check the search and sampling on analytic limit functions with known answers, the reply parser on garbled ngspice output in `tests/cases/`, the device lookup, the threshold-sigma expression and the offset calculation against a linear stand-in. They run no ngspice.
